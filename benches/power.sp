* Supply power at mid tuning

.param bit0=0 bit1=1 ts=20p pins_set=0
.include fixture.inc

vvt vtune_src 0 dc {vdd/2}

.control
set num_threads=1
save i(vdd) v(vdd) v(tp) v(tn)
tran 20p 100n 0 20p

* average IP current over the last 20 ns, oscillating
let vd = v(tp) - v(tn)
meas tran vpp pp vd from=80n to=100n
meas tran idd avg i(vdd) from=80n to=100n
meas tran vsup avg v(vdd) from=80n to=100n

* supply current with en low, from the bias point before the edge
let off_na = -i(vdd)[0] * 1e9
echo "off_na = $&off_na"

* report power only for a running oscillator
if vpp > 0.4
  let power_mw = -idd * vsup * 1e3
  echo "power_mw = $&power_mw"
else
  echo "power: no oscillation, swing $&vpp Vppd"
end
.endc
.end
