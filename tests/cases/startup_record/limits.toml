# Startup record test bounds

[[spec]]
name = "startup_time"
figure = "startup.startup_ns"
max = 200

[[spec]]
name = "swing"
figure = "startup.swing_vppd"
min = 0.8

[[spec]]
name = "lo_drive_tt"
figure = "startup.out_vppd"
min = 0.9
corners = ["tt_027C_1v80"]

[[spec]]
name = "swing_stretch"
figure = "startup.swing_vppd"
min = 5
stretch = true

[[spec]]
name = "power"
figure = "power.power_mw"
max = 15

[[spec]]
name = "stress"
figure = "startup.stress_v"
max = 1.95
