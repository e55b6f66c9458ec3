* Output buffer into the divider input pair

* supplies
vsup vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* enable pin
* en rises at 1 ns and falls at 50 ns, so one run gives the on and the off current.
* The on window starts at 40 ns because the divider's AC-coupled gates settle for
* about 30 ns after the outputs leave vdd.
ven en_src 0 pwl(0 0 1n 0 1.1n {vlogic} 50n {vlogic} 50.1n 0)
ren en_src en 1k

* tank drive
* 0.5 V a side at 1.8 V, scaled with the supply to 0.35 V at 1.62 V like the tank's own swing.
* The envelope follows en, because the tank does not oscillate while en is low.
.param amp={0.5*(vdd-1.2)/0.6}
venv envelope 0 pwl(0 0 1n 0 3n 1 50n 1 52n 0)
btp tp_src 0 v = {vdd} + {amp}*v(envelope)*sin(2*pi*2.44e9*time)
btn tn_src 0 v = {vdd} - {amp}*v(envelope)*sin(2*pi*2.44e9*time)
* 100 ohm a side stands in for the tank's source impedance
rtp tp_src tp 100
rtn tn_src tn 100

* device under test
xbuf tp tn outp outn en vdd 0 out_buf
xdiv outp outn vdiv 0 cml_div_load

.control
set num_threads=1
save v(tp) v(tn) v(outp) v(outn) v(xdiv.gp) v(xdiv.gn) v(xdiv.tail) i(vsup)
tran 2p 200n

* measure ten periods once settled
let vin = v(tp) - v(tn)
let vout = v(outp) - v(outn)
let vgate = v(xdiv.gp) - v(xdiv.gn)
let vtail = v(xdiv.tail)
meas tran in_max max vin from=40n to=44.0984n
meas tran in_min min vin from=40n to=44.0984n
meas tran out_max max vout from=40n to=44.0984n
meas tran out_min min vout from=40n to=44.0984n
meas tran gate_max max vgate from=40n to=44.0984n
meas tran gate_min min vgate from=40n to=44.0984n
meas tran tail_min min vtail from=40n to=44.0984n
meas tran supply_on avg i(vsup) from=40n to=44.0984n

* measure the idle current once the outputs have settled at vdd
meas tran supply_off avg i(vsup) from=190n to=200n

* report
let out_vppd = out_max - out_min
let buf_gain = out_vppd / (in_max - in_min)
let div_in_vppd = gate_max - gate_min
let div_tail_vds_v = tail_min
let buf_ma = -supply_on * 1e3
let off_na = -supply_off * 1e9
echo "out_vppd = $&out_vppd"
echo "buf_gain = $&buf_gain"
echo "div_in_vppd = $&div_in_vppd"
echo "div_tail_vds_v = $&div_tail_vds_v"
echo "buf_ma = $&buf_ma"
echo "off_na = $&off_na"
.endc

.end
