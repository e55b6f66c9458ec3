# Supply pushing

Written by `make record` from runs/tuning_sweep.csv (scripts/pushing.py): tt devices at 27 C, tuning curves at 1.62, 1.8 and 1.98 V on the extracted core. Each cell is df/dvdd in MHz/V from 1.62 to 1.8 V and from 1.8 to 1.98 V, with vlogic following vdd.

| Band | 0.3 V | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V |
|---|---|---|---|---|---|---|
| 00 | -116 / -91 | -153 / -120 | -179 / -150 | -183 / -164 | -178 / -166 | -163 / -165 |
| 01 | -104 / -83 | -137 / -111 | -157 / -135 | -164 / -147 | -163 / -155 | -136 / -151 |
| 10 | -88 / -73 | -116 / -98 | -135 / -117 | -151 / -134 | -147 / -144 | -114 / -136 |
| 11 | -70 / -62 | -97 / -84 | -121 / -105 | -140 / -125 | -132 / -134 | -98 / -121 |

steepest_pushing_mhz_v = 183.4  (band 00, vtune 0.9 V)
supply_noise_for_limit_nv_rthz = 24.4  (alone gives -110 dBc/Hz at 1 MHz)
ripple_spur_dbc = -20.8  (1 mV at 1 MHz)
