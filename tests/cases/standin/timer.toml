# Stand-in case: a configuration with one own row and one fault
include = "limits.toml"
name    = "timer"

[[spec]]
name   = "slope"
figure = "unit.slope"
min    = -0.08
max    = 0.08

[[fault]]
name  = "cap_unit"
patch = "cap_unit.patch"
fails = "spec:first_tick"
