# Tuning sweep test corners

[[corner]]
name = "tt_027C_1v80"
vdd = 1.8

[[corner]]
name = "low_1v62"
vdd = 1.62
