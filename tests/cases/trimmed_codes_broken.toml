[tt]
tc = 0
rng = 2
fc = 71
[ss
