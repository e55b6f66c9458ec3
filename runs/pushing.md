# Supply pushing

Written by `make record` from runs/tuning_sweep.csv (scripts/pushing.py): tt devices at 27 C, tuning curves at 1.62, 1.8 and 1.98 V on the extracted core. Each cell is df/dvdd in MHz/V from 1.62 to 1.8 V and from 1.8 to 1.98 V, with vlogic following vdd.

| Band | 0.3 V | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V |
|---|---|---|---|---|---|---|
| 00 | -109 / -87 | -144 / -114 | -169 / -142 | -177 / -156 | -177 / -164 | -163 / -168 |
| 01 | -99 / -80 | -130 / -104 | -147 / -128 | -151 / -137 | -151 / -144 | -134 / -147 |
| 10 | -85 / -70 | -112 / -93 | -123 / -112 | -129 / -119 | -132 / -128 | -112 / -130 |
| 11 | -70 / -60 | -93 / -80 | -104 / -96 | -116 / -106 | -120 / -117 | -99 / -118 |

steepest_pushing_mhz_v = 177.4  (band 00, vtune 1.1 V)
supply_noise_for_limit_nv_rthz = 25.2  (alone gives -110 dBc/Hz at 1 MHz)
ripple_spur_dbc = -21.0  (1 mV at 1 MHz)
