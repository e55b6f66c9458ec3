* Band unit and bank capacitance and Q

.include ../cells/band_bank.spice

* supplies
vsup vdd 0 {vdd}
* stand-in for the var_bias tap
vboff vboff 0 1.0

* unit on and off
* The tank taps carry 0.6 V a side, the largest swing at the fast corner, from 121 ns on
* for the stress transient. The .ac sees only the {vdd} offset and the 1 V differential drive.
vtpon tpon 0 dc {vdd} ac 0.5 sin({vdd} 0.6 2.44g 121n)
vtnon tnon 0 dc {vdd} ac 0.5 180 sin({vdd} -0.6 2.44g 121n)
vgon gon 0 {vdd}
vbon bon 0 0
xon tpon tnon gon bon 0 band_unit

vtpoff tpoff 0 dc {vdd} ac 0.5 sin({vdd} 0.6 2.44g 121n)
vtnoff tnoff 0 dc {vdd} ac 0.5 180 sin({vdd} -0.6 2.44g 121n)
vgoff goff 0 0
xoff tpoff tnoff goff vboff 0 band_unit

* bank at the four codes
vtp00 tp00 0 dc {vdd} ac 0.5
vtn00 tn00 0 dc {vdd} ac 0.5 180
vs00a s00a 0 0
vs00b s00b 0 0
rs00a s00a p00a 1k
rs00b s00b p00b 1k
xb00 tp00 tn00 p00a p00b vboff vdd 0 band_bank

vtp01 tp01 0 dc {vdd} ac 0.5
vtn01 tn01 0 dc {vdd} ac 0.5 180
vs01a s01a 0 {vlogic}
vs01b s01b 0 0
rs01a s01a p01a 1k
rs01b s01b p01b 1k
xb01 tp01 tn01 p01a p01b vboff vdd 0 band_bank

vtp10 tp10 0 dc {vdd} ac 0.5
vtn10 tn10 0 dc {vdd} ac 0.5 180
vs10a s10a 0 0
vs10b s10b 0 {vlogic}
rs10a s10a p10a 1k
rs10b s10b p10b 1k
xb10 tp10 tn10 p10a p10b vboff vdd 0 band_bank

vtp11 tp11 0 dc {vdd} ac 0.5
vtn11 tn11 0 dc {vdd} ac 0.5 180
vs11a s11a 0 {vlogic}
vs11b s11b 0 {vlogic}
rs11a s11a p11a 1k
rs11b s11b p11b 1k
xb11 tp11 tn11 p11a p11b vboff vdd 0 band_bank

* bank switched from 00 to 11 and back
vstep sstep 0 pwl(0 0 1n 0 1.1n {vlogic} 61n {vlogic} 61.1n 0)
rstepa sstep pstepa 1k
rstepb sstep pstepb 1k
xstep vdd vdd pstepa pstepb vboff vdd 0 band_bank

.control
set num_threads=1
save i(vtpon) i(vtnon) i(vtpoff) i(vtnoff)
save i(vtp00) i(vtn00) i(vtp01) i(vtn01) i(vtp10) i(vtn10) i(vtp11) i(vtn11)
save i(vsup) i(vboff)
save v(gon) v(xon.a) v(xon.b) v(xoff.a) v(xoff.b) v(xstep.xu1a.a)
let omega = 2 * pi * 2.44e9

* measure idle current of the five banks
op
let bank_idle_na = -(i(vsup) + i(vboff)) * 1e9
echo "bank_idle_na = $&bank_idle_na"

* measure admittance at 2.44 GHz
ac lin 1 2.44g 2.44g
let y_on = (i(vtnon) - i(vtpon)) / 2
let y_off = (i(vtnoff) - i(vtpoff)) / 2
let y00 = (i(vtn00) - i(vtp00)) / 2
let y01 = (i(vtn01) - i(vtp01)) / 2
let y10 = (i(vtn10) - i(vtp10)) / 2
let y11 = (i(vtn11) - i(vtp11)) / 2

* unit figures
let c_on_ff = imag(y_on) / omega * 1e15
let c_off_ff = imag(y_off) / omega * 1e15
let dc_ff = c_on_ff - c_off_ff
let q_on = imag(y_on) / real(y_on)
let q_off = imag(y_off) / real(y_off)
echo "c_on_ff = $&c_on_ff"
echo "c_off_ff = $&c_off_ff"
echo "dc_ff = $&dc_ff"
echo "q_on = $&q_on"
echo "q_off = $&q_off"

* bank figures
let c_bank_00_ff = imag(y00) / omega * 1e15
let c_bank_01_ff = imag(y01) / omega * 1e15
let c_bank_10_ff = imag(y10) / omega * 1e15
let c_bank_11_ff = imag(y11) / omega * 1e15
echo "c_bank_00_ff = $&c_bank_00_ff"
echo "c_bank_01_ff = $&c_bank_01_ff"
echo "c_bank_10_ff = $&c_bank_10_ff"
echo "c_bank_11_ff = $&c_bank_11_ff"

* each bit's own step against code 00
let step0 = y01 - y00
let step1 = y10 - y00
let dc_bit0_ff = imag(step0) / omega * 1e15
let dc_bit1_ff = imag(step1) / omega * 1e15
let q_bit0 = imag(step0) / real(step0)
let q_bit1 = imag(step1) / real(step1)
echo "dc_bit0_ff = $&dc_bit0_ff"
echo "dc_bit1_ff = $&dc_bit1_ff"
echo "q_bit0 = $&q_bit0"
echo "q_bit1 = $&q_bit1"

* run the swing and the code steps
tran 10p 130n

* measure oxide stress over the last cycles
* The off gate sits at 0 V, so its gate-to-drain terms are v(a) and v(b) themselves.
meas tran off_a_max max v(xoff.a) from=125n to=130n
meas tran off_b_max max v(xoff.b) from=125n to=130n
let off_ds = v(xoff.a) - v(xoff.b)
meas tran off_ds_max max off_ds from=125n to=130n
let on_ga = v(gon) - v(xon.a)
let on_gb = v(gon) - v(xon.b)
meas tran on_ga_max max on_ga from=125n to=130n
meas tran on_gb_max max on_gb from=125n to=130n
let off_stress_v = max(max(off_a_max, off_b_max), off_ds_max)
let on_stress_v = max(on_ga_max, on_gb_max)
echo "off_stress_v = $&off_stress_v"
echo "on_stress_v = $&on_stress_v"

* measure bias settling after each edge
meas tran set_at when v(xstep.xu1a.a)=0.01 fall=1
meas tran clear_at when v(xstep.xu1a.a)=0.99 rise=1
let set_settle_ns = (set_at - 1n) * 1e9
let clear_settle_ns = (clear_at - 61n) * 1e9
echo "set_settle_ns = $&set_settle_ns"
echo "clear_settle_ns = $&clear_settle_ns"
.endc

.end
