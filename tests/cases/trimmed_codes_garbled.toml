# codes table with a range code that does not fit three bits and a text code
[tt]
tc  = 0
rng = 9
fc  = 71

[ss]
tc  = 0
rng = 4
fc  = "65"

[ff]
tc  = 0
rng = 0
