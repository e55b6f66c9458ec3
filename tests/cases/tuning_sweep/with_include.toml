# Tuning sweep test corners through an include
include = "tests/cases/tuning_sweep/corners.toml"

[[corner]]
name = "x_high_1v98"
vdd = 1.98
