# Goal-figures test configuration
name = "demo"

[[goal]]
figure = "startup.div_tail_vds_v"
min = 0.2

[[goal]]
figure = "startup.stress_v"
max = 1.95

[[goal]]
figure = "stress_start_margin_v"
value = "startup.stress_v - startup.stress_start_v"
min = 0

[[goal]]
figure = "tuning.kvco_min_mhz_v"
min = 20

[[goal]]
figure = "unbounded_sum"
value = "startup.stress_v + tuning.kvco_min_mhz_v"
