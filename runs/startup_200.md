# Start-up, 200 mismatch samples at 1.62 V

Written by `make record` (scripts/startup_record.py) from the run below, failures too. Each sample runs the whole startup bench on the extracted core. Every sample's figures are in runs/startup_200.csv.

```
signoff sim runs/records.toml startup --corner ss_n40C_1v62,ss_085C_1v62 --samples 200 --out build/record/startup
exit status 0
wall time 3462 s
```

## ss_085C_1v62

200 samples, 200 finished, 0 failed to run.

| Figure | Least | Mean | Sigma | Greatest | Worst sample | Bound | Samples outside |
|---|---|---|---|---|---|---|---|
| startup_ns | 68.87 | 71.73 | 1.16 | 74.92 | 89 (74.92) | at most 200 (startup_time) | 0 |
| swing_vppd | 1.214 | 1.225 | 0.00335 | 1.233 | 136 (1.214) | at least 0.8 (swing), at least 0.8 (startup_mismatch) | 0 |
| out_vppd | 1.1 | 1.11 | 0.00334 | 1.119 | 136 (1.1) | at least 0.5 (lo_drive) | 0 |
| div_tail_vds_v | 0.4538 | 0.4669 | 0.00458 | 0.4793 | 71 (0.4538) | at least 0.2 (goal) | 0 |
| stress_v | 1.7 | 1.702 | 0.000767 | 1.704 | 4 (1.704) | at most 1.95 (goal) | 0 |
| freq_settle_ns | 120 | 123 | 1.03 | 125.4 | 197 (125.4) | at most 150 (goal) | 0 |
| band_settle_ns | 12.17 | 14.5 | 1.07 | 17.18 | 124 (17.18) | at most 80 (goal) | 0 |
| band_swing_vppd | 1.009 | 1.031 | 0.00674 | 1.047 | 136 (1.009) | at least 0.8 (goal) | 0 |

## ss_n40C_1v62

200 samples, 200 finished, 0 failed to run.

| Figure | Least | Mean | Sigma | Greatest | Worst sample | Bound | Samples outside |
|---|---|---|---|---|---|---|---|
| startup_ns | 69.82 | 72.57 | 1.18 | 75.84 | 89 (75.84) | at most 200 (startup_time) | 0 |
| swing_vppd | 1.362 | 1.375 | 0.00404 | 1.385 | 136 (1.362) | at least 0.8 (swing), at least 0.8 (startup_mismatch) | 0 |
| out_vppd | 1.256 | 1.267 | 0.00403 | 1.278 | 136 (1.256) | at least 0.5 (lo_drive) | 0 |
| div_tail_vds_v | 0.4094 | 0.4232 | 0.00478 | 0.4357 | 71 (0.4094) | at least 0.2 (goal) | 0 |
| stress_v | 1.716 | 1.719 | 0.00097 | 1.721 | 88 (1.721) | at most 1.95 (goal) | 0 |
| freq_settle_ns | 107.3 | 110.2 | 0.845 | 113 | 37 (113) | at most 150 (goal) | 0 |
| band_settle_ns | 8.75 | 11.98 | 1.29 | 15.55 | 176 (15.55) | at most 80 (goal) | 0 |
| band_swing_vppd | 1.524 | 1.545 | 0.00697 | 1.561 | 84 (1.524) | at least 0.8 (goal) | 0 |


The sign-off tool's summary of the same run:

```
startup ss_n40C_1v62: t_up=7.2549e-08..3.2498e-07, swing=1.3749..2.1248, out_swing=1.2666..1.8255, tail_min=0.42468..0.46167, s_start=1.663..1.6893, s_pair=0.92459..1.1017, s_var=1.1399..1.719, s_switch=0.023569..0.98967, s_logic=0.81008..0.91652, s_buffer=1.1784..1.3032, s_excess=-100..0.050512, t_cross=7.2872e-08..4.5115e-07, s_fall=1.6464, f_pair=0.92468, f_var=1.6464, f_switch=0.023553, f_logic=1.0728, f_buffer=1.1763, swing_window=1.545..2.1209, startup_ns=73.335, swing_vppd=1.3749, out_vppd=1.2666, div_tail_vds_v=0.42468, freq_settle_ns=110.34, band_settle_ns=13.311, band_swing_vppd=1.545, stress_pair_v=1.1017, stress_varactor_v=1.719, stress_switch_v=0.98967, stress_logic_v=0.91651 and 4 more
startup ss_085C_1v62: t_up=7.0638e-08..3.2456e-07, swing=1.2247..1.9806, out_swing=1.1101..1.6857, tail_min=0.46813..0.49626, s_start=1.6611..1.6638, s_pair=0.88573..1.055, s_var=1.0885..1.7022, s_switch=0.030969..1.2178, s_logic=0.8139..0.98151, s_buffer=1.1834..1.3352, s_excess=-100..0.040269, t_cross=7.0746e-08..4.511e-07, s_fall=1.6096, f_pair=0.88588, f_var=1.6096, f_switch=0.030854, f_logic=1.2241, f_buffer=1.1826, swing_window=1.0234..1.9803, startup_ns=72.505, swing_vppd=1.2247, out_vppd=1.1101, div_tail_vds_v=0.46813, freq_settle_ns=123.68, band_settle_ns=15.822, band_swing_vppd=1.0234, stress_pair_v=1.055, stress_varactor_v=1.7022, stress_switch_v=1.2178, stress_logic_v=0.98151 and 4 more
startup ss_n40C_1v62 mismatch: t_up=6.9514e-08..3.2786e-07(sigma 1.09e-07), swing=1.3624..2.1345(sigma 0.335), out_swing=1.2557..1.8606(sigma 0.255), tail_min=0.40939..0.47493(sigma 0.0191), s_start=1.6629..1.6928(sigma 0.0113), s_pair=0.92316..1.1056(sigma 0.0783), s_var=1.1315..1.7213(sigma 0.266), s_switch=0.023311..1.1302(sigma 0.416), s_logic=0.80326..0.94294(sigma 0.0401), s_buffer=1.1734..1.3125(sigma 0.0547), s_excess=-100..0.050981(sigma 47.2), t_cross=6.9637e-08..4.5136e-07(sigma 1.11e-07), s_fall=1.6429..1.6493(sigma 0.00111), f_pair=0.92329..0.9271(sigma 0.000782), f_var=1.6429..1.6493(sigma 0.00111), f_switch=0.023173..0.023779(sigma 0.000109), f_logic=1.0707..1.0746(sigma 0.000707), f_buffer=1.0374..1.1831(sigma 0.0425), swing_window=1.5237..2.1307(sigma 0.241), startup_ns=69.819..75.838(sigma 1.19), swing_vppd=1.3624..1.3849(sigma 0.00405), out_vppd=1.2557..1.2778(sigma 0.00404), div_tail_vds_v=0.40939..0.43571(sigma 0.0048), freq_settle_ns=107.28..112.97(sigma 0.847), band_settle_ns=8.7501..15.551(sigma 1.29), band_swing_vppd=1.5237..1.561(sigma 0.00698), stress_pair_v=1.0974..1.1056(sigma 0.00164), stress_varactor_v=1.7158..1.7213(sigma 0.000972), stress_switch_v=0.89655..1.1302(sigma 0.0457), stress_logic_v=0.91085..0.94294(sigma 0.00819) and 4 more
startup ss_085C_1v62 mismatch: t_up=6.7925e-08..3.2692e-07(sigma 1.09e-07), swing=1.2144..1.9887(sigma 0.336), out_swing=1.1004..1.7082(sigma 0.26), tail_min=0.45385..0.50888(sigma 0.0148), s_start=1.6609..1.667(sigma 0.00118), s_pair=0.88428..1.0585(sigma 0.0754), s_var=1.0823..1.7039(sigma 0.266), s_switch=0.030628..1.2229(sigma 0.545), s_logic=0.80727..1.0073(sigma 0.0616), s_buffer=1.1779..1.342(sigma 0.0677), s_excess=-100..0.046538(sigma 47.2), t_cross=6.8052e-08..4.5136e-07(sigma 1.11e-07), s_fall=1.608..1.6124(sigma 0.000876), f_pair=0.88437..0.8883(sigma 0.000759), f_var=1.608..1.6124(sigma 0.000876), f_switch=0.030576..0.031234(sigma 0.000131), f_logic=1.222..1.2259(sigma 0.000696), f_buffer=1.0783..1.19(sigma 0.0352), swing_window=1.0093..1.9885(sigma 0.294), startup_ns=68.867..74.921(sigma 1.16), swing_vppd=1.2144..1.2334(sigma 0.00336), out_vppd=1.1004..1.1193(sigma 0.00334), div_tail_vds_v=0.45385..0.47928(sigma 0.00459), freq_settle_ns=119.98..125.38(sigma 1.03), band_settle_ns=12.171..17.175(sigma 1.07), band_swing_vppd=1.0092..1.047(sigma 0.00676), stress_pair_v=1.0508..1.0585(sigma 0.00142), stress_varactor_v=1.7001..1.7039(sigma 0.000768), stress_switch_v=1.1899..1.2229(sigma 0.00869), stress_logic_v=0.94258..1.0073(sigma 0.0167) and 4 more
row startup_time, met on the schematic: 73.3355 ns (at most 200) at ss_n40C_1v62; 2 values from 72.505 to 73.335
row swing, met on the schematic: 1.22468 Vppd (at least 0.8) at ss_085C_1v62; 2 values from 1.2247 to 1.3749
row lo_drive_tt, met on the schematic: 1.11011 Vppd (at least 0.5) at ss_085C_1v62; 2 values from 1.1101 to 1.2666
row lo_drive, met on the schematic: 1.11011 Vppd (at least 0.5) at ss_085C_1v62; 2 values from 1.1101 to 1.2666
row startup_mismatch, met on the schematic: 1.21438 Vppd (at least 0.8) at ss_085C_1v62 sample 136; 400 values from 1.2144 to 1.3849
Not a sign-off. Schematic of cml_div_load, ind_tank, tank_rails, out_buf; runs in build/record/startup/spec
exit status 0
wall time 3462 s
```
