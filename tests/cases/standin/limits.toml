# Stand-in case: three corners, a crashed row and the rows after it
kind = "models"
kit  = "sky130"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name    = "typical"
figure  = "trim.error"
max     = 4
corners = ["tt"]
at      = {temp = 27, vdd = 1.8}

[[spec]]
name   = "drift"
figure = "trim.drift"
max    = 1500
out_of_reach = ["analysis as text"]

[[spec]]
name    = "drift_stretch"
figure  = "trim.drift"
max     = 700
stretch = true

[[spec]]
name   = "supply"
figure = "trim.supply"
max    = 12

[[spec]]
name   = "charge"
figure = "trim.charge"
min    = 300

[[spec]]
name   = "first_tick"
figure = "startup.first_tick"
max    = 2

[[spec]]
name   = "model"
figure = "model.error"
max    = 3
