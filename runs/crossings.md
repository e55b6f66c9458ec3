# Crossings of the ranges

Written by `make crossings` from the run below; every line of its output is kept, failures too.

```
signoff sim runs/records.toml varactor_cv var_bias_levels band_unit_cq out_buf_drive gm_margin startup tuning --corner x_ss_lowrc_n40C_1v62,x_ff_highrc_085C_1v62,x_ff_lowrc_085C_1v62,x_tt_027C_1v62,x_tt_027C_1v98 --samples 0
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the union of the four bands | at most 2.38 | 2.3673 | GHz | x_ss_lowrc_n40C_1v62 | 2.1589 | 2.3673 | met on the schematic |
| Highest frequency of the union of the four bands | at least 2.5 | 2.512 | GHz | x_ff_highrc_085C_1v62 | 2.512 | 2.7243 | met on the schematic |
| Least overlap of adjacent bands, as a share of the wider band | at least 20 | 34.559 | % | x_ff_highrc_085C_1v62 | 34.559 | 51.709 | met on the schematic |
| Least overlap of adjacent bands (stretch) | at least 30 | 34.559 | % | x_ff_highrc_085C_1v62 | 34.559 | 51.709 | met on the schematic (stretch) |
| Largest KVCO over the whole Vtune range in every band | at most 250 | 176.21 | MHz/V | x_ss_lowrc_n40C_1v62 | 132.43 | 176.21 | met on the schematic |
| Least KVCO over the whole Vtune range in every band | at least 0 | 21.419 | MHz/V | x_ss_lowrc_n40C_1v62 | 21.419 | 56.41 | met on the schematic |
| Time from enable to 0.8 Vppd tank swing, bands 00 and 11 | at most 200 | 70.816 | ns | x_ff_highrc_085C_1v62 | 44.262 | 70.816 | met on the schematic |
| Differential tank swing held at 200 ns after enable, bands 00 and 11 | at least 0.8 | 1.4374 | Vppd | x_ff_highrc_085C_1v62 | 1.4374 | 2.3144 | met on the schematic |
| Buffered swing at the divider's input pair, typical corner | at least 0.5 | 1.2799 | Vppd | x_ff_highrc_085C_1v62 | 1.2799 | 2.1273 | met on the schematic |
| Buffered swing at the divider's input pair | at least 0.5 | 1.2799 | Vppd | x_ff_highrc_085C_1v62 | 1.2799 | 2.1273 | met on the schematic |
| Largest steady thin-oxide stress of any device without a vdd terminal | at most 1.95 | 2.2813 | V | x_tt_027C_1v98 | 1.7136 | 2.2813 | missed on the schematic |
| Steady stress less the stress while the swing grows and after en falls | at least 0 | 0.03916 | V | x_ff_highrc_085C_1v62 | 0.03916 | 0.06581 | met on the schematic |
| Least drain-source voltage of the divider's tail device | at least 0.2 | 0.40806 | V | x_ss_lowrc_n40C_1v62 | 0.40806 | 0.71278 | met on the schematic |
| Time from en to a frequency within 0.1% of its final value | at most 150 | 110.91 | ns | x_ff_highrc_085C_1v62 | 95.299 | 110.91 | met on the schematic |
| Time from a band change to a frequency within 0.1% of its final value | at most 80 | 27.356 | ns | x_ss_lowrc_n40C_1v62 | 6.0903 | 27.356 | met on the schematic |
| Least tank swing through a band change | at least 0.8 | 1.5446 | Vppd | x_ff_highrc_085C_1v62 | 1.5446 | 2.4318 | met on the schematic |
| Least slope at both ends of every band, so that the monotonic row is not decided by noise | at least 20 | 21.419 | MHz/V | x_ss_lowrc_n40C_1v62 | 21.419 | 56.41 | met on the schematic |

```
tuning x_ss_lowrc_n40C_1v62: kvco_min_00_mhz_v=68.929, kvco_max_00_mhz_v=176.21, kvco_min_01_mhz_v=48.093, kvco_max_01_mhz_v=161.03, kvco_min_10_mhz_v=30.627, kvco_max_10_mhz_v=145.29, kvco_min_11_mhz_v=21.419, kvco_max_11_mhz_v=130.38, f_low_ghz=2.3673, f_high_ghz=2.7243, overlap_pct=49.161, kvco_max_mhz_v=176.21, kvco_min_mhz_v=21.419
tuning x_ff_highrc_085C_1v62: kvco_min_00_mhz_v=62.645, kvco_max_00_mhz_v=128.75, kvco_min_01_mhz_v=55.984, kvco_max_01_mhz_v=128.05, kvco_min_10_mhz_v=48.081, kvco_max_10_mhz_v=132.82, kvco_min_11_mhz_v=40.72, kvco_max_11_mhz_v=138.22, f_low_ghz=2.1589, f_high_ghz=2.512, overlap_pct=34.559, kvco_max_mhz_v=138.22, kvco_min_mhz_v=40.72
tuning x_ff_lowrc_085C_1v62: kvco_min_00_mhz_v=78.325, kvco_max_00_mhz_v=164.1, kvco_min_01_mhz_v=72.246, kvco_max_01_mhz_v=150.66, kvco_min_10_mhz_v=64.323, kvco_max_10_mhz_v=137.74, kvco_min_11_mhz_v=56.41, kvco_max_11_mhz_v=129.43, f_low_ghz=2.3375, f_high_ghz=2.686, overlap_pct=51.709, kvco_max_mhz_v=164.1, kvco_min_mhz_v=56.41
tuning x_tt_027C_1v62: kvco_min_00_mhz_v=61.891, kvco_max_00_mhz_v=153.79, kvco_min_01_mhz_v=43.874, kvco_max_01_mhz_v=135.52, kvco_min_10_mhz_v=36.8, kvco_max_10_mhz_v=120.16, kvco_min_11_mhz_v=30.985, kvco_max_11_mhz_v=122.38, f_low_ghz=2.2639, f_high_ghz=2.6203, overlap_pct=41.838, kvco_max_mhz_v=153.79, kvco_min_mhz_v=30.985
tuning x_tt_027C_1v98: kvco_min_00_mhz_v=43.892, kvco_max_00_mhz_v=132.43, kvco_min_01_mhz_v=38.335, kvco_max_01_mhz_v=124.05, kvco_min_10_mhz_v=33.36, kvco_max_10_mhz_v=117.05, kvco_min_11_mhz_v=29.158, kvco_max_11_mhz_v=112.03, f_low_ghz=2.2438, f_high_ghz=2.6076, overlap_pct=50.325, kvco_max_mhz_v=132.43, kvco_min_mhz_v=29.158
startup x_ss_lowrc_n40C_1v62: t_up=4.7108e-08..2.9901e-07, swing=2.2584..2.787, out_swing=2.0393..2.4549, tail_min=0.40806..0.45367, s_start=1.6703..1.818, s_pair=1.1707..1.4179, s_var=1.1851..1.8575, s_switch=0.029663..1.099, s_logic=0.80459..0.95354, s_buffer=1.3135..1.5348, s_excess=-100..0.039523, tail_avg=3.2795..3.3628, tail_rms=3.3895..3.652, core_vdd=0.21641..0.21758, t_cross=4.7419e-08..4.5107e-07, s_fall=1.758, f_pair=1.1697, f_var=1.758, f_switch=0.029673, f_logic=1.0651, f_buffer=1.3101, swing_window=2.375..2.7879, startup_ns=46.992, swing_vppd=2.2584, out_vppd=2.0393, div_tail_vds_v=0.40806, freq_settle_ns=95.299, band_settle_ns=27.356, band_swing_vppd=2.375, stress_pair_v=1.4179 and 10 more
startup x_ff_highrc_085C_1v62: t_up=6.997e-08..3.2266e-07, swing=1.4374..2.0012, out_swing=1.2799..1.7299, tail_min=0.6084..0.61073, s_start=1.6634..1.6744, s_pair=0.85712..1.0509, s_var=1.0874..1.7136, s_switch=0.025348..1.1955, s_logic=0.81799..1.0126, s_buffer=1.2821..1.4178, s_excess=-100..0.053981, tail_avg=2.5413..2.5855, tail_rms=2.7262..2.9625, core_vdd=0.15524..0.15549, t_cross=7.0304e-08..4.5091e-07, s_fall=1.6342, f_pair=0.85734, f_var=1.6342, f_switch=0.025307, f_logic=1.2608, f_buffer=1.2825, swing_window=1.5446..2.0057, startup_ns=70.816, swing_vppd=1.4374, out_vppd=1.2799, div_tail_vds_v=0.6084, freq_settle_ns=110.91, band_settle_ns=10.542, band_swing_vppd=1.5446, stress_pair_v=1.0509 and 10 more
startup x_ff_lowrc_085C_1v62: t_up=4.4312e-08..2.9631e-07, swing=2.1045..2.6079, out_swing=1.8751..2.1924, tail_min=0.55495..0.57843, s_start=1.6717..1.8005, s_pair=1.1054..1.3366, s_var=1.1334..1.8526, s_switch=0.03248..1.367, s_logic=0.81168..0.95766, s_buffer=1.4243..1.556, s_excess=-100..0.027251, tail_avg=3.2094..3.3037, tail_rms=3.2602..3.411, core_vdd=0.20328..0.20355, t_cross=4.4626e-08..4.5127e-07, s_fall=1.7648, f_pair=1.1044, f_var=1.7648, f_switch=0.032397, f_logic=1.2718, f_buffer=1.4222, swing_window=2.157..2.6083, startup_ns=44.262, swing_vppd=2.1045, out_vppd=1.8751, div_tail_vds_v=0.55495, freq_settle_ns=100.14, band_settle_ns=6.674, band_swing_vppd=2.157, stress_pair_v=1.3366 and 10 more
startup x_tt_027C_1v62: t_up=5.6422e-08..3.0838e-07, swing=1.7952..2.3393, out_swing=1.6108..2.0465, tail_min=0.5184..0.54405, s_start=1.6671..1.7395, s_pair=0.97388..1.2034, s_var=1.1295..1.7821, s_switch=0.028222..1.2804, s_logic=0.81267..0.96137, s_buffer=1.2673..1.4577, s_excess=-100..0.049091, tail_avg=2.891..2.9101, tail_rms=2.9898..3.2433, core_vdd=0.18093..0.18113, t_cross=5.6547e-08..4.5104e-07, s_fall=1.6731, f_pair=0.97339, f_var=1.6731, f_switch=0.028186, f_logic=1.1657, f_buffer=1.2639, swing_window=1.8785..2.3395, startup_ns=56.335, swing_vppd=1.7952, out_vppd=1.6108, div_tail_vds_v=0.5184, freq_settle_ns=109.61, band_settle_ns=6.9895, band_swing_vppd=1.8785, stress_pair_v=1.2034 and 10 more
startup x_tt_027C_1v98: t_up=4.9652e-08..3.0142e-07, swing=2.3144..2.9013, out_swing=2.1273..2.5264, tail_min=0.71278..0.75145, s_start=2.0328..2.2155, s_pair=1.2094..1.4819, s_var=1.3647..2.2813, s_switch=0.032773..1.6334, s_logic=0.99435..1.1652, s_buffer=1.7554..1.9197, s_excess=-100..0.039065, tail_avg=3.7551..3.8615, tail_rms=3.8687..3.9849, core_vdd=0.22206..0.22228, t_cross=4.9981e-08..4.5091e-07, s_fall=2.1682, f_pair=1.2077, f_var=2.1682, f_switch=0.032731, f_logic=1.5065, f_buffer=1.7508, swing_window=2.4318..2.9023, startup_ns=49.557, swing_vppd=2.3144, out_vppd=2.1273, div_tail_vds_v=0.71278, freq_settle_ns=95.946, band_settle_ns=6.0903, band_swing_vppd=2.4318, stress_pair_v=1.4819 and 10 more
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
band_unit_cq x_ss_lowrc_n40C_1v62: bank_idle_na=0.069568, c_on_ff=65.099, c_off_ff=7.0644, dc_ff=58.034, q_on=43.994, q_off=6.6476, c_bank_00_ff=21.193, c_bank_01_ff=79.227, c_bank_10_ff=137.26, c_bank_11_ff=195.3, dc_bit0_ff=58.034, dc_bit1_ff=116.07, q_bit0=139.16, q_bit1=139.16, off_a_max=1.5378, off_b_max=1.536, off_ds_max=1.0663, on_ga_max=1.6342, on_gb_max=1.634, off_stress_v=1.5378, on_stress_v=1.6342, set_at=2.1895e-08, clear_at=8.6152e-08, set_settle_ns=20.895, clear_settle_ns=25.152
band_unit_cq x_ff_highrc_085C_1v62: bank_idle_na=489.5, c_on_ff=85.148, c_off_ff=6.6739, dc_ff=78.474, q_on=27.947, q_off=8.9161, c_bank_00_ff=20.022, c_bank_01_ff=98.496, c_bank_10_ff=176.97, c_bank_11_ff=255.44, dc_bit0_ff=78.474, dc_bit1_ff=156.95, q_bit0=34.145, q_bit1=34.145, off_a_max=1.5537, off_b_max=1.555, off_ds_max=1.1009, on_ga_max=1.6424, on_gb_max=1.6422, off_stress_v=1.555, on_stress_v=1.6424, set_at=3.8842e-08, clear_at=9.5299e-08, set_settle_ns=37.842, clear_settle_ns=34.299
band_unit_cq x_ff_lowrc_085C_1v62: bank_idle_na=489.5, c_on_ff=65.081, c_off_ff=6.4421, dc_ff=58.639, q_on=36.588, q_off=6.7666, c_bank_00_ff=19.326, c_bank_01_ff=77.966, c_bank_10_ff=136.6, c_bank_11_ff=195.24, dc_bit0_ff=58.639, dc_bit1_ff=117.28, q_bit0=70.93, q_bit1=70.93, off_a_max=1.5425, off_b_max=1.5424, off_ds_max=1.0775, on_ga_max=1.6371, on_gb_max=1.6369, off_stress_v=1.5425, on_stress_v=1.6371, set_at=2.4318e-08, clear_at=8.1592e-08, set_settle_ns=23.318, clear_settle_ns=20.592
band_unit_cq x_tt_027C_1v62: bank_idle_na=3.1791, c_on_ff=74.748, c_off_ff=6.9171, dc_ff=67.831, q_on=33.689, q_off=7.8295, c_bank_00_ff=20.751, c_bank_01_ff=88.582, c_bank_10_ff=156.41, c_bank_11_ff=224.24, dc_bit0_ff=67.831, dc_bit1_ff=135.66, q_bit0=50.8, q_bit1=50.8, off_a_max=1.5461, off_b_max=1.5462, off_ds_max=1.0845, on_ga_max=1.6386, on_gb_max=1.6384, off_stress_v=1.5462, on_stress_v=1.6386, set_at=2.9492e-08, clear_at=8.7044e-08, set_settle_ns=28.492, clear_settle_ns=26.044
band_unit_cq x_tt_027C_1v98: bank_idle_na=7.2467, c_on_ff=74.764, c_off_ff=6.9171, dc_ff=67.847, q_on=37.95, q_off=7.8295, c_bank_00_ff=20.751, c_bank_01_ff=88.598, c_bank_10_ff=156.44, c_bank_11_ff=224.29, dc_bit0_ff=67.847, dc_bit1_ff=135.69, q_bit0=62.44, q_bit1=62.441, off_a_max=1.5461, off_b_max=1.5462, off_ds_max=1.0845, on_ga_max=1.9965, on_gb_max=1.9963, off_stress_v=1.5462, on_stress_v=1.9965, set_at=2.9403e-08, clear_at=8.7191e-08, set_settle_ns=28.403, clear_settle_ns=26.191
out_buf_drive x_ss_lowrc_n40C_1v62: in_max=0.70414, in_min=-0.70414, out_max=0.65099, out_min=-0.65099, gate_max=0.58983, gate_min=-0.58983, tail_min=0.37662, supply_on=-0.0011065, supply_off=-6.7381e-12, out_vppd=1.302, buf_gain=0.92452, div_in_vppd=1.1797, div_tail_vds_v=0.37662, buf_ma=1.1065, off_na=0.0067381
out_buf_drive x_ff_highrc_085C_1v62: in_max=0.70548, in_min=-0.70548, out_max=0.63029, out_min=-0.63029, gate_max=0.58138, gate_min=-0.58139, tail_min=0.55341, supply_on=-0.00089827, supply_off=-7.0953e-08, out_vppd=1.2606, buf_gain=0.89342, div_in_vppd=1.1628, div_tail_vds_v=0.55341, buf_ma=0.89827, off_na=70.953
out_buf_drive x_ff_lowrc_085C_1v62: in_max=0.70435, in_min=-0.70435, out_max=0.63333, out_min=-0.63333, gate_max=0.57095, gate_min=-0.57095, tail_min=0.53069, supply_on=-0.0011239, supply_off=-7.0989e-08, out_vppd=1.2667, buf_gain=0.89916, div_in_vppd=1.1419, div_tail_vds_v=0.53069, buf_ma=1.1239, off_na=70.99
out_buf_drive x_tt_027C_1v62: in_max=0.70489, in_min=-0.70489, out_max=0.64214, out_min=-0.64214, gate_max=0.5875, gate_min=-0.5875, tail_min=0.46553, supply_on=-0.00099171, supply_off=-3.0271e-10, out_vppd=1.2843, buf_gain=0.91098, div_in_vppd=1.175, div_tail_vds_v=0.46553, buf_ma=0.99171, off_na=0.30271
out_buf_drive x_tt_027C_1v98: in_max=1.3057, in_min=-1.3057, out_max=1.1821, out_min=-1.1821, gate_max=1.0876, gate_min=-1.0876, tail_min=0.70566, supply_on=-0.0014395, supply_off=-7.0656e-10, out_vppd=2.3643, buf_gain=0.90535, div_in_vppd=2.1752, div_tail_vds_v=0.70566, buf_ma=1.4395, off_na=0.70656
gm_margin x_ss_lowrc_n40C_1v62: f0=2.3281e+09..2.7009e+09, g_total=-0.0095014..-0.0090277, margin=4.4782..5.4779
gm_margin x_ff_highrc_085C_1v62: f0=2.1389e+09..2.5068e+09, g_total=-0.0059105..-0.0052339, margin=2.7917..3.6331
gm_margin x_ff_lowrc_085C_1v62: f0=2.3216e+09..2.7019e+09, g_total=-0.0075541..-0.0070386, margin=3.6128..4.4677
gm_margin x_tt_027C_1v62: f0=2.2299e+09..2.6023e+09, g_total=-0.0074848..-0.0069071, margin=3.5241..4.4672
gm_margin x_tt_027C_1v98: f0=2.2206e+09..2.607e+09, g_total=-0.0096789..-0.0090942, margin=4.1039..5.1269
row f_low, met on the schematic: 2.36734 GHz (at most 2.38) at x_ss_lowrc_n40C_1v62; 5 values from 2.1589 to 2.3673
row f_high, met on the schematic: 2.51196 GHz (at least 2.5) at x_ff_highrc_085C_1v62; 5 values from 2.512 to 2.7243
row overlap, met on the schematic: 34.559 % (at least 20) at x_ff_highrc_085C_1v62; 5 values from 34.559 to 51.709
row overlap_stretch, met on the schematic: 34.559 % (at least 30) at x_ff_highrc_085C_1v62; 5 values from 34.559 to 51.709
row kvco_max, met on the schematic: 176.209 MHz/V (at most 250) at x_ss_lowrc_n40C_1v62; 5 values from 132.43 to 176.21
row monotonic, met on the schematic: 21.419 MHz/V (at least 0) at x_ss_lowrc_n40C_1v62; 5 values from 21.419 to 56.41
row startup_time, met on the schematic: 70.816 ns (at most 200) at x_ff_highrc_085C_1v62; 5 values from 44.262 to 70.816
row swing, met on the schematic: 1.4374 Vppd (at least 0.8) at x_ff_highrc_085C_1v62; 5 values from 1.4374 to 2.3144
row lo_drive_tt, met on the schematic: 1.27993 Vppd (at least 0.5) at x_ff_highrc_085C_1v62; 5 values from 1.2799 to 2.1273
row lo_drive, met on the schematic: 1.27993 Vppd (at least 0.5) at x_ff_highrc_085C_1v62; 5 values from 1.2799 to 2.1273
row stress, missed on the schematic: 2.28131 V (at most 1.95) at x_tt_027C_1v98; 5 values from 1.7136 to 2.2813, 1 outside
row stress_start_margin, met on the schematic: 0.03916 V (at least 0) at x_ff_highrc_085C_1v62; 5 values from 0.03916 to 0.06581
row div_headroom, met on the schematic: 0.408064 V (at least 0.2) at x_ss_lowrc_n40C_1v62; 5 values from 0.40806 to 0.71278
row freq_settle, met on the schematic: 110.914 ns (at most 150) at x_ff_highrc_085C_1v62; 5 values from 95.299 to 110.91
row band_settle, met on the schematic: 27.3558 ns (at most 80) at x_ss_lowrc_n40C_1v62; 5 values from 6.0903 to 27.356
row band_swing, met on the schematic: 1.54464 Vppd (at least 0.8) at x_ff_highrc_085C_1v62; 5 values from 1.5446 to 2.4318
row end_slope, met on the schematic: 21.419 MHz/V (at least 20) at x_ss_lowrc_n40C_1v62; 5 values from 21.419 to 56.41
Not a sign-off. Schematic of var_bias, vco_varactor, band_unit, out_buf, cml_div_load and 3 more; runs in build/crossings/spec
exit status 1
```
