* Tuning curves of the four bands

* The pins stand at their levels from t = 0, so the varactor gates start at their taps.
* From an en edge, the gates' charge would pull vtune through its 10 kohm for about 300 ns.
.param bit0=0 bit1=0 ts=20p pins_set=1
.param vt_low=0.2 vt_high={vdd-0.2}
.include fixture.inc

* vtune: settle at the low end, ramp over 0.6 us, hold while the pin catches up
* The start-up's swing shifts the varactor gates' charge and pulls the pin through its
* 10 kohm, so it is given 250 ns to settle before the ramp.
vvt vtune_src 0 dc {vt_low} pwl(0 {vt_low} 250n {vt_low} 850n {vt_high} 1.1u {vt_high})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(vtune)

* band 00
tran 20p 1.1u 0 20p
wrdata tune_00.txt v(tp) v(tn) v(vtune)
destroy all

* band 01
alterparam bit0=1
alterparam bit1=0
reset
tran 20p 1.1u 0 20p
wrdata tune_01.txt v(tp) v(tn) v(vtune)
destroy all

* band 10
alterparam bit0=0
alterparam bit1=1
reset
tran 20p 1.1u 0 20p
wrdata tune_10.txt v(tp) v(tn) v(vtune)
destroy all

* band 11
alterparam bit0=1
alterparam bit1=1
reset
tran 20p 1.1u 0 20p
wrdata tune_11.txt v(tp) v(tn) v(vtune)
.endc
.end
