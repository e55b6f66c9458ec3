* Start-up on a supply ramp

.param bit0=1 bit1=1 ts=20p pins_set=1
.include fixture.inc

vvt vtune_src 0 dc 0.2

.control
set num_threads=1
save v(tp) v(tn) v(vdd) v(en)

* read the corner's supply
op
let vfinal = v(vdd)
set vtop = $&vfinal

* ramp the supplies and en together over 1 us
alter @vdd[pwl] = [ 0 0 1u $vtop ]
alter @vdiv[pwl] = [ 0 0 1u $vtop ]
alter @ven[pwl] = [ 0 0 1u $vtop ]
tran 20p 1.2u 0 20p

* find the first 0.8 Vppd and the swing held at the end
let vd = v(tp) - v(tn)
let vda = abs(vd)
meas tran t_up when vda=0.4 rise=1
meas tran vdd_at_start find v(vdd) when vda=0.4 rise=1
meas tran swing pp vd from=1.19u to=1.2u
let ramp_startup_ns = t_up * 1e9
echo "ramp_startup_ns = $&ramp_startup_ns"
echo "ramp_vdd_at_start_v = $&vdd_at_start"
echo "ramp_swing_vppd = $&swing"
.endc
.end
