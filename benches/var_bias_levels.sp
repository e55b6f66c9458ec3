* Varactor bias levels

* supply
vsup vdd 0 {vdd}

* enable pin
* en is high until 200 ns, then low for long enough that the taps discharge to vss
* and only leakage is left.
ven en_src 0 pwl(0 0 1n 0 1.1n {vlogic} 200n {vlogic} 200.1n 0)
ren en_src en 1k

* device under test
xbias en vb1 vb2 vb3 vboff vdd 0 var_bias

.control
set num_threads=1
save v(vb1) v(vb2) v(vb3) v(vboff) i(vsup)
tran 1n 2u

* measure the taps once settled
meas tran vb1_v avg v(vb1) from=150n to=195n
meas tran vb2_v avg v(vb2) from=150n to=195n
meas tran vb3_v avg v(vb3) from=150n to=195n
meas tran vboff_v avg v(vboff) from=150n to=195n
meas tran supply_on avg i(vsup) from=150n to=195n

* measure the idle current with en low
meas tran supply_off avg i(vsup) from=1.8u to=2u

* report
let i_bias_ua = -supply_on * 1e6
let i_off_na = -supply_off * 1e9
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "vb3_v = $&vb3_v"
echo "vboff_v = $&vboff_v"
echo "i_bias_ua = $&i_bias_ua"
echo "i_off_na = $&i_off_na"
.endc

.end
