# Tuning sweep test corners with a missing include
include = "tests/cases/tuning_sweep/nowhere.toml"
