# Crossings of the ranges

Written by `make crossings` from the run below; every line of its output is kept, failures too.

```
signoff sim runs/records.toml varactor_cv var_bias_levels band_unit_cq out_buf_drive gm_margin startup tuning --corner x_ss_lowrc_n40C_1v62,x_ff_highrc_085C_1v62,x_ff_lowrc_085C_1v62,x_tt_027C_1v62,x_tt_027C_1v98 --samples 0
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the union of the four bands | at most 2.38 | 2.3475 | GHz | x_ss_lowrc_n40C_1v62 | 2.1437 | 2.3475 | met on the schematic |
| Highest frequency of the union of the four bands | at least 2.5 | 2.5503 | GHz | x_ff_highrc_085C_1v62 | 2.5503 | 2.751 | met on the schematic |
| Least overlap of adjacent bands, as a share of the wider band | at least 20 | 29.037 | % | x_ff_highrc_085C_1v62 | 29.037 | 42.652 | met on the schematic |
| Least overlap of adjacent bands (stretch) | at least 30 | 29.037 | % | x_ff_highrc_085C_1v62 | 29.037 | 42.652 | missed on the schematic (stretch) |
| Largest KVCO over the whole Vtune range in every band | at most 250 | 190 | MHz/V | x_ss_lowrc_n40C_1v62 | 140.22 | 190 | met on the schematic |
| Least KVCO over the whole Vtune range in every band | at least 0 | 12.693 | MHz/V | x_ss_lowrc_n40C_1v62 | 12.693 | 40.484 | met on the schematic |
| Time from enable to 0.8 Vppd tank swing, bands 00 and 11 | at most 200 | 70.851 | ns | x_ff_highrc_085C_1v62 | 44.219 | 70.851 | met on the schematic |
| Differential tank swing held at 200 ns after enable, bands 00 and 11 | at least 0.8 | 1.352 | Vppd | x_ff_highrc_085C_1v62 | 1.352 | 2.2168 | met on the schematic |
| Buffered swing at the divider's input pair, typical corner | at least 0.5 | 1.2162 | Vppd | x_ff_highrc_085C_1v62 | 1.2162 | 2.0394 | met on the schematic |
| Buffered swing at the divider's input pair | at least 0.5 | 1.2162 | Vppd | x_ff_highrc_085C_1v62 | 1.2162 | 2.0394 | met on the schematic |

```
tuning x_ss_lowrc_n40C_1v62: kvco_min_00_mhz_v=65.356, kvco_max_00_mhz_v=190, kvco_min_01_mhz_v=35.222, kvco_max_01_mhz_v=171.02, kvco_min_10_mhz_v=18.783, kvco_max_10_mhz_v=150.55, kvco_min_11_mhz_v=12.693, kvco_max_11_mhz_v=132, f_low_ghz=2.3475, f_high_ghz=2.751, overlap_pct=40.095, kvco_max_mhz_v=190, kvco_min_mhz_v=12.693
tuning x_ff_highrc_085C_1v62: kvco_min_00_mhz_v=47.675, kvco_max_00_mhz_v=149.99, kvco_min_01_mhz_v=35.405, kvco_max_01_mhz_v=153.59, kvco_min_10_mhz_v=29.124, kvco_max_10_mhz_v=147.72, kvco_min_11_mhz_v=23.571, kvco_max_11_mhz_v=137.02, f_low_ghz=2.1437, f_high_ghz=2.5503, overlap_pct=29.037, kvco_max_mhz_v=153.59, kvco_min_mhz_v=23.571
tuning x_ff_lowrc_085C_1v62: kvco_min_00_mhz_v=89.789, kvco_max_00_mhz_v=174.86, kvco_min_01_mhz_v=69.259, kvco_max_01_mhz_v=156.04, kvco_min_10_mhz_v=51.902, kvco_max_10_mhz_v=141.3, kvco_min_11_mhz_v=40.484, kvco_max_11_mhz_v=138.09, f_low_ghz=2.3185, f_high_ghz=2.7113, overlap_pct=42.652, kvco_max_mhz_v=174.86, kvco_min_mhz_v=40.484
tuning x_tt_027C_1v62: kvco_min_00_mhz_v=50.699, kvco_max_00_mhz_v=170.83, kvco_min_01_mhz_v=31.953, kvco_max_01_mhz_v=147.03, kvco_min_10_mhz_v=23.321, kvco_max_10_mhz_v=143.69, kvco_min_11_mhz_v=17.28, kvco_max_11_mhz_v=145.38, f_low_ghz=2.2439, f_high_ghz=2.6496, overlap_pct=34.753, kvco_max_mhz_v=170.83, kvco_min_mhz_v=17.28
tuning x_tt_027C_1v98: kvco_min_00_mhz_v=54.826, kvco_max_00_mhz_v=140.22, kvco_min_01_mhz_v=38.465, kvco_max_01_mhz_v=125.49, kvco_min_10_mhz_v=26.099, kvco_max_10_mhz_v=123.02, kvco_min_11_mhz_v=19.579, kvco_max_11_mhz_v=119.51, f_low_ghz=2.2238, f_high_ghz=2.6312, overlap_pct=41.47, kvco_max_mhz_v=140.22, kvco_min_mhz_v=19.579
startup x_ss_lowrc_n40C_1v62: t_up=4.7175e-08..2.9872e-07, swing=2.1591..2.7895, out_swing=1.9597..2.4501, tail_min=0.40606..0.44699, s_start=1.6703..1.8138, s_pair=1.1268..1.4202, s_var=1.2061..1.852, s_switch=0.033202..1.135, s_logic=0.80428..0.92908, s_buffer=1.2889..1.5345, s_excess=-100..0.04149, t_cross=4.7297e-08..4.5133e-07, s_fall=1.7358, f_pair=1.1249, f_var=1.7358, f_switch=0.033182, f_logic=1.0772, f_buffer=1.2858, swing_window=2.26..2.7908, startup_ns=46.818, swing_vppd=2.1591, out_vppd=1.9597, div_tail_vds_v=0.40607, freq_settle_ns=99.352, band_settle_ns=31.571, band_swing_vppd=2.26, stress_pair_v=1.4202, stress_varactor_v=1.852, stress_switch_v=1.135, stress_logic_v=0.92909 and 4 more
startup x_ff_highrc_085C_1v62: t_up=6.9396e-08..3.2261e-07, swing=1.352..2.0173, out_swing=1.2162..1.7517, tail_min=0.56757..0.59501, s_start=1.6633..1.6843, s_pair=0.84299..1.0569, s_var=1.0681..1.7254, s_switch=0.027543..1.2246, s_logic=0.81634..0.95847, s_buffer=1.2995..1.434, s_excess=-100..0.040275, t_cross=6.9712e-08..4.5134e-07, s_fall=1.6519, f_pair=0.8432, f_var=1.6519, f_switch=0.027505, f_logic=1.2982, f_buffer=1.2377, swing_window=1.2691..2.0179, startup_ns=70.851, swing_vppd=1.352, out_vppd=1.2162, div_tail_vds_v=0.56757, freq_settle_ns=119.33, band_settle_ns=9.901, band_swing_vppd=1.2691, stress_pair_v=1.0569, stress_varactor_v=1.7254, stress_switch_v=1.2246, stress_logic_v=0.95847 and 4 more
startup x_ff_lowrc_085C_1v62: t_up=4.4054e-08..2.9625e-07, swing=2.0237..2.6285, out_swing=1.8076..2.2147, tail_min=0.55947..0.57251, s_start=1.6717..1.7953, s_pair=1.0714..1.3481, s_var=1.1578..1.8477, s_switch=0.03667..1.3779, s_logic=0.81157..1.0162, s_buffer=1.405..1.5533, s_excess=-100..0.026011, t_cross=4.4176e-08..4.5114e-07, s_fall=1.7466, f_pair=1.0696, f_var=1.7466, f_switch=0.036504, f_logic=1.3022, f_buffer=1.2874, swing_window=2.0057..2.6302, startup_ns=44.219, swing_vppd=2.0237, out_vppd=1.8076, div_tail_vds_v=0.55947, freq_settle_ns=103.86, band_settle_ns=8.9895, band_swing_vppd=2.0057, stress_pair_v=1.3481, stress_varactor_v=1.8477, stress_switch_v=1.3779, stress_logic_v=1.0162 and 4 more
startup x_tt_027C_1v62: t_up=5.5919e-08..3.0807e-07, swing=1.6982..2.35, out_swing=1.5361..2.0414, tail_min=0.51325..0.52267, s_start=1.6671..1.7416, s_pair=0.94463..1.2093, s_var=1.1486..1.7852, s_switch=0.031182..1.3052, s_logic=0.81206..0.98393, s_buffer=1.2687..1.4543, s_excess=-100..0.045192, t_cross=5.6041e-08..4.5131e-07, s_fall=1.6728, f_pair=0.94406, f_var=1.6728, f_switch=0.031072, f_logic=1.1919, f_buffer=1.2431, swing_window=1.619..2.3494, startup_ns=56.023, swing_vppd=1.6982, out_vppd=1.5361, div_tail_vds_v=0.51325, freq_settle_ns=116.18, band_settle_ns=10.469, band_swing_vppd=1.619, stress_pair_v=1.2093, stress_varactor_v=1.7852, stress_switch_v=1.3052, stress_logic_v=0.98393 and 4 more
startup x_tt_027C_1v98: t_up=4.933e-08..3.0137e-07, swing=2.2168..2.9204, out_swing=2.0394..2.5798, tail_min=0.72309..0.73755, s_start=2.0328..2.2073, s_pair=1.1671..1.4917, s_var=1.4185..2.2746, s_switch=0.036717..1.6266, s_logic=0.99381..1.1825, s_buffer=1.7363..1.9064, s_excess=-100..0.031168, t_cross=4.9454e-08..4.5126e-07, s_fall=2.1504, f_pair=1.1667, f_var=2.1504, f_switch=0.036605, f_logic=1.5337, f_buffer=1.7306, swing_window=2.277..2.9211, startup_ns=49.317, swing_vppd=2.2168, out_vppd=2.0394, div_tail_vds_v=0.72308, freq_settle_ns=103.06, band_settle_ns=8.1463, band_swing_vppd=2.277, stress_pair_v=1.4917, stress_varactor_v=2.2746, stress_switch_v=1.6266, stress_logic_v=1.1825 and 4 more
varactor_cv x_ss_lowrc_n40C_1v62: c_low_vt_ff=192.83, c_high_vt_ff=63.531, dc_ff=129.3, charge=1.1218e-12..3.3431e-12, drive=1.1475e-09, g3max=0.4822..1.6526, g1max=-0.32884..0.90539, cls_low_ff=190.03, cls_high_ff=63.766, dcls_ff=126.26, slope_ratio=1.5458, end_low_ratio=1.1801, end_high_ratio=0.018167, gate_stress_v=1.6526
varactor_cv x_ff_highrc_085C_1v62: c_low_vt_ff=208.35, c_high_vt_ff=65.845, dc_ff=142.5, charge=1.1773e-12..3.6191e-12, drive=1.1475e-09, g3max=0.50435..1.6857, g1max=-0.34429..0.89688, cls_low_ff=205.71, cls_high_ff=66.918, dcls_ff=138.79, slope_ratio=1.3616, end_low_ratio=0.84867, end_high_ratio=0.1593, gate_stress_v=1.6857
varactor_cv x_ff_lowrc_085C_1v62: c_low_vt_ff=199.25, c_high_vt_ff=64.635, dc_ff=134.62, charge=1.1538e-12..3.4641e-12, drive=1.1475e-09, g3max=0.49111..1.6643, g1max=-0.34796..0.89828, cls_low_ff=196.9, cls_high_ff=65.586, dcls_ff=131.32, slope_ratio=1.3667, end_low_ratio=0.8519, end_high_ratio=0.15109, gate_stress_v=1.6643
varactor_cv x_tt_027C_1v62: c_low_vt_ff=201.91, c_high_vt_ff=64.445, dc_ff=137.47, charge=1.1425e-12..3.4976e-12, drive=1.1475e-09, g3max=0.49564..1.6716, g1max=-0.33873..0.90023, cls_low_ff=198.81, cls_high_ff=64.941, dcls_ff=133.86, slope_ratio=1.4246, end_low_ratio=0.99761, end_high_ratio=0.070168, gate_stress_v=1.6716
varactor_cv x_tt_027C_1v98: c_low_vt_ff=213.14, c_high_vt_ff=62.191, dc_ff=150.95, charge=2.1059e-12..6.7714e-12, drive=2.1312e-09, g3max=0.77428..2.2762, g1max=-0.27298..1.3512, cls_low_ff=207.25, cls_high_ff=64.455, dcls_ff=142.79, slope_ratio=1.4266, end_low_ratio=0.7041, end_high_ratio=0.2717, gate_stress_v=2.2762
var_bias_levels x_ss_lowrc_n40C_1v62: vb1_v=0.84396..0.84396, vb2_v=1.2086..1.2086, vb3_v=1.5733, vboff_v=0.79822..0.79822, supply_on=-0.00021554, supply_off=-8.5485e-12, i_bias_ua=215.54, i_off_na=0.0085485
var_bias_levels x_ff_highrc_085C_1v62: vb1_v=0.85661..0.85661, vb2_v=1.2251..1.2251, vb3_v=1.5937..1.5937, vboff_v=0.81148..0.81148, supply_on=-0.0001526, supply_off=-3.0526e-07, i_bias_ua=152.6, i_off_na=305.26
var_bias_levels x_ff_lowrc_085C_1v62: vb1_v=0.85119..0.85119, vb2_v=1.2181..1.2181, vb3_v=1.5849..1.5849, vboff_v=0.80606..0.80606, supply_on=-0.00020209, supply_off=-3.0574e-07, i_bias_ua=202.09, i_off_na=305.74
var_bias_levels x_tt_027C_1v62: vb1_v=0.85142..0.85142, vb2_v=1.2184..1.2184, vb3_v=1.5854..1.5854, vboff_v=0.80597..0.80597, supply_on=-0.00017931, supply_off=-1.0957e-09, i_bias_ua=179.31, i_off_na=1.0957
var_bias_levels x_tt_027C_1v98: vb1_v=1.0451, vb2_v=1.4955..1.4955, vb3_v=1.946..1.946, vboff_v=0.9893, supply_on=-0.0002201, supply_off=-2.5846e-09, i_bias_ua=220.1, i_off_na=2.5846
band_unit_cq x_ss_lowrc_n40C_1v62: bank_idle_na=0.069568, c_on_ff=77.825, c_off_ff=7.1894, dc_ff=70.635, q_on=36.792, q_off=6.5273, c_bank_00_ff=21.568, c_bank_01_ff=92.203, c_bank_10_ff=162.84, c_bank_11_ff=233.47, dc_bit0_ff=70.635, dc_bit1_ff=141.27, q_bit0=69.671, q_bit1=69.671, off_a_max=1.5467, off_b_max=1.5461, off_ds_max=1.0852, on_ga_max=1.637, on_gb_max=1.6368, off_stress_v=1.5467, on_stress_v=1.637, set_at=2.4979e-08, clear_at=9.0176e-08, set_settle_ns=23.979, clear_settle_ns=29.176
band_unit_cq x_ff_highrc_085C_1v62: bank_idle_na=489.5, c_on_ff=101.38, c_off_ff=6.758, dc_ff=94.624, q_on=23.459, q_off=8.8028, c_bank_00_ff=20.274, c_bank_01_ff=114.9, c_bank_10_ff=209.52, c_bank_11_ff=304.15, dc_bit0_ff=94.624, dc_bit1_ff=189.25, q_bit0=26.625, q_bit1=26.625, off_a_max=1.5602, off_b_max=1.5621, off_ds_max=1.1149, on_ga_max=1.6467, on_gb_max=1.6465, off_stress_v=1.5621, on_stress_v=1.6467, set_at=4.4747e-08, clear_at=1.011e-07, set_settle_ns=43.747, clear_settle_ns=40.095
band_unit_cq x_ff_lowrc_085C_1v62: bank_idle_na=489.5, c_on_ff=77.796, c_off_ff=6.5459, dc_ff=71.25, q_on=30.598, q_off=6.6549, c_bank_00_ff=19.638, c_bank_01_ff=90.888, c_bank_10_ff=162.14, c_bank_11_ff=233.39, dc_bit0_ff=71.25, dc_bit1_ff=142.5, q_bit0=45.707, q_bit1=45.707, off_a_max=1.5507, off_b_max=1.5516, off_ds_max=1.0948, on_ga_max=1.6405, on_gb_max=1.6403, off_stress_v=1.5516, on_stress_v=1.6405, set_at=2.783e-08, clear_at=8.5028e-08, set_settle_ns=26.83, clear_settle_ns=24.028
band_unit_cq x_tt_027C_1v62: bank_idle_na=3.1791, c_on_ff=89.178, c_off_ff=7.0209, dc_ff=82.157, q_on=28.227, q_off=7.7106, c_bank_00_ff=21.063, c_bank_01_ff=103.22, c_bank_10_ff=185.38, c_bank_11_ff=267.53, dc_bit0_ff=82.157, dc_bit1_ff=164.31, q_bit0=36.535, q_bit1=36.535, off_a_max=1.5538, off_b_max=1.5547, off_ds_max=1.1007, on_ga_max=1.6422, on_gb_max=1.642, off_stress_v=1.5547, on_stress_v=1.6422, set_at=3.3834e-08, clear_at=9.1395e-08, set_settle_ns=32.834, clear_settle_ns=30.395
band_unit_cq x_tt_027C_1v98: bank_idle_na=7.2467, c_on_ff=89.205, c_off_ff=7.0209, dc_ff=82.184, q_on=31.797, q_off=7.7106, c_bank_00_ff=21.063, c_bank_01_ff=103.25, c_bank_10_ff=185.43, c_bank_11_ff=267.61, dc_bit0_ff=82.184, dc_bit1_ff=164.37, q_bit0=43.372, q_bit1=43.372, off_a_max=1.5538, off_b_max=1.5547, off_ds_max=1.1007, on_ga_max=1.9997, on_gb_max=1.9995, off_stress_v=1.5547, on_stress_v=1.9996, set_at=3.3707e-08, clear_at=9.1548e-08, set_settle_ns=32.707, clear_settle_ns=30.548
out_buf_drive x_ss_lowrc_n40C_1v62: in_max=0.70414, in_min=-0.70414, out_max=0.65099, out_min=-0.65099, gate_max=0.58983, gate_min=-0.58983, tail_min=0.37662, supply_on=-0.0011065, supply_off=-6.7381e-12, out_vppd=1.302, buf_gain=0.92452, div_in_vppd=1.1797, div_tail_vds_v=0.37662, buf_ma=1.1065, off_na=0.0067381
out_buf_drive x_ff_highrc_085C_1v62: in_max=0.70548, in_min=-0.70548, out_max=0.63029, out_min=-0.63029, gate_max=0.58138, gate_min=-0.58139, tail_min=0.55341, supply_on=-0.00089827, supply_off=-7.0953e-08, out_vppd=1.2606, buf_gain=0.89342, div_in_vppd=1.1628, div_tail_vds_v=0.55341, buf_ma=0.89827, off_na=70.953
out_buf_drive x_ff_lowrc_085C_1v62: in_max=0.70435, in_min=-0.70435, out_max=0.63333, out_min=-0.63333, gate_max=0.57095, gate_min=-0.57095, tail_min=0.53069, supply_on=-0.0011239, supply_off=-7.0989e-08, out_vppd=1.2667, buf_gain=0.89916, div_in_vppd=1.1419, div_tail_vds_v=0.53069, buf_ma=1.1239, off_na=70.99
out_buf_drive x_tt_027C_1v62: in_max=0.70489, in_min=-0.70489, out_max=0.64214, out_min=-0.64214, gate_max=0.5875, gate_min=-0.5875, tail_min=0.46553, supply_on=-0.00099171, supply_off=-3.0271e-10, out_vppd=1.2843, buf_gain=0.91098, div_in_vppd=1.175, div_tail_vds_v=0.46553, buf_ma=0.99171, off_na=0.30271
out_buf_drive x_tt_027C_1v98: in_max=1.3057, in_min=-1.3057, out_max=1.1821, out_min=-1.1821, gate_max=1.0876, gate_min=-1.0876, tail_min=0.70566, supply_on=-0.0014395, supply_off=-7.0656e-10, out_vppd=2.3643, buf_gain=0.90535, div_in_vppd=2.1752, div_tail_vds_v=0.70566, buf_ma=1.4395, off_na=0.70656
gm_margin x_ss_lowrc_n40C_1v62: f0=2.3083e+09..2.7313e+09, g_total=-0.0094905..-0.0089284, margin=4.3651..5.5383
gm_margin x_ff_highrc_085C_1v62: f0=2.1195e+09..2.5387e+09, g_total=-0.005952..-0.0051486, margin=2.7111..3.6986
gm_margin x_ff_lowrc_085C_1v62: f0=2.302e+09..2.7325e+09, g_total=-0.0075766..-0.0069654, margin=3.5238..4.5262
gm_margin x_tt_027C_1v62: f0=2.2103e+09..2.6337e+09, g_total=-0.0075054..-0.0068199, margin=3.4272..4.5332
gm_margin x_tt_027C_1v98: f0=2.2012e+09..2.6386e+09, g_total=-0.0096881..-0.0090002, margin=4.0023..5.1942
row f_low, met on the schematic: 2.34747 GHz (at most 2.38) at x_ss_lowrc_n40C_1v62; 5 values from 2.1437 to 2.3475
row f_high, met on the schematic: 2.55032 GHz (at least 2.5) at x_ff_highrc_085C_1v62; 5 values from 2.5503 to 2.751
row overlap, met on the schematic: 29.037 % (at least 20) at x_ff_highrc_085C_1v62; 5 values from 29.037 to 42.652
row overlap_stretch, missed on the schematic: 29.037 % (at least 30) at x_ff_highrc_085C_1v62; 5 values from 29.037 to 42.652, 1 outside
row kvco_max, met on the schematic: 189.999 MHz/V (at most 250) at x_ss_lowrc_n40C_1v62; 5 values from 140.22 to 190
row monotonic, met on the schematic: 12.693 MHz/V (at least 0) at x_ss_lowrc_n40C_1v62; 5 values from 12.693 to 40.484
row startup_time, met on the schematic: 70.8512 ns (at most 200) at x_ff_highrc_085C_1v62; 5 values from 44.219 to 70.851
row swing, met on the schematic: 1.35201 Vppd (at least 0.8) at x_ff_highrc_085C_1v62; 5 values from 1.352 to 2.2168
row lo_drive_tt, met on the schematic: 1.21624 Vppd (at least 0.5) at x_ff_highrc_085C_1v62; 5 values from 1.2162 to 2.0394
row lo_drive, met on the schematic: 1.21624 Vppd (at least 0.5) at x_ff_highrc_085C_1v62; 5 values from 1.2162 to 2.0394
Not a sign-off. Schematic of var_bias, vco_varactor, band_unit, out_buf, cml_div_load and 2 more; runs in build/crossings/spec
exit status 0
```
