# Supply ramp

Written by `make modes` from the run below, failures too. vdd, the divider's supply and en ramp from 0 to the corner's supply in 1 us, band 11, vtune 0.2 V.

```
signoff sim runs/records.toml supply_ramp --corner ss_n40C_1v62,ss_085C_1v62 --samples 0
```

```
supply_ramp ss_n40C_1v62: t_up=7.5237e-07, vdd_at_start=1.2188, swing=1.4746, ramp_startup_ns=752.37, ramp_vdd_at_start_v=1.2188, ramp_swing_vppd=1.4746
supply_ramp ss_085C_1v62: t_up=7.9607e-07, vdd_at_start=1.2896, swing=1.3079, ramp_startup_ns=796.07, ramp_vdd_at_start_v=1.2896, ramp_swing_vppd=1.3079
Not a sign-off. Schematic of cml_div_load, ind_tank, tank_rails, supply_rails, out_buf; runs in build/modes/spec
exit status 0
```
