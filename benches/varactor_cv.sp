* Varactor C-V

* supply and enable
vsup vdd 0 {vdd}
ven en_src 0 {vlogic}
ren en_src en 1k

* tank drive
* 0.5 V a side at 1.8 V, scaled with the supply to 0.33 V at 1.62 V like the tank's own swing.
.param amp={0.5*(vdd-1.2)/0.6}
vtp tp 0 dc {vdd} ac 0.5 sin({vdd} {amp} 2.44e9)
vtn tn 0 dc {vdd} ac 0.5 180 sin({vdd} {-amp} 2.44e9)

* tuning voltage
vtune vtune 0 0.2

* device under test
xbias en vb1 vb2 vb3 vboff vdd 0 var_bias
xvar tp tn vtune vb1 vb2 vb3 0 vco_varactor

.control
set num_threads=1
save v(vdd) i(vtp) v(tp) v(tn) v(vtune) v(xvar.gp1) v(xvar.gp3)
set f0 = 2.44e9

* find the top of the tuning range
op
let top = v(vdd) - 0.2
set vtop = $&top

* small-signal C at both ends
echo "small-signal differential C at 2.44 GHz"
alter vtune dc = 0.2
ac lin 1 2.44e9 2.44e9
let c = imag(-i(vtp)) / (2*pi*$f0) * 1e15
set clow = $&c
alter vtune dc = $vtop
ac lin 1 2.44e9 2.44e9
let c = imag(-i(vtp)) / (2*pi*$f0) * 1e15
set chigh = $&c
let c_low_vt_ff = $clow
let c_high_vt_ff = $chigh
let dc_ff = $clow - $chigh
echo "c_low_vt_ff = $&c_low_vt_ff"
echo "c_high_vt_ff = $&c_high_vt_ff"
echo "dc_ff = $&dc_ff"

* step vtune through the large-signal C-V
* Each point runs 15 periods and reads the last 8, once the gates' coupling has settled.
* C is the current's quadrature fundamental over the drive's fundamental.
echo "large-signal C-V, vtune in V and C in fF"
set tstop = 6.1475n
set tstart = 2.8689n
set steepest = 0
set stress = 0
setplot const
let k = 0
let done = 0
while k < 20
  let point = 0.2 + 0.1*k
  if point > $vtop - 1e-6
    let point = $vtop
    let done = 1
  end
  set vt = $&point
  alter vtune dc = $vt
  tran 2p $tstop 0 2p

  * project current and drive on the fundamental
  let iq = -i(vtp) * cos(2*pi*$f0*time)
  let vs = (v(tp) - v(tn)) * sin(2*pi*$f0*time)
  meas tran charge integ iq from=$tstart to=$tstop
  meas tran drive integ vs from=$tstart to=$tstop
  let cl = charge / drive / (2*pi*$f0) * 1e15
  echo "cv $vt $&cl"

  * track the worst gate-to-channel voltage
  let vg3 = v(xvar.gp3) - v(vtune)
  let vg1 = v(vtune) - v(xvar.gp1)
  meas tran g3max max vg3 from=$tstart to=$tstop
  meas tran g1max max vg1 from=$tstart to=$tstop
  if g3max > $stress
    set stress = $&g3max
  end
  if g1max > $stress
    set stress = $&g1max
  end

  * keep the ends and the steepest step
  if k = 0
    set cfirst = $&cl
  else
    let slope = ($cprev - cl) / ($vt - $vprev)
    if slope > $steepest
      set steepest = $&slope
    end
    if k = 1
      set slopefirst = $&slope
    end
    set slopelast = $&slope
  end
  set cprev = $&cl
  set vprev = $vt
  if done = 1
    break
  end
  let k = k + 1
end

* report
let cls_low_ff = $cfirst
let cls_high_ff = $cprev
let dcls_ff = $cfirst - $cprev
let mean_slope = dcls_ff / ($vtop - 0.2)
let slope_ratio = $steepest / mean_slope
let end_low_ratio = $slopefirst / mean_slope
let end_high_ratio = $slopelast / mean_slope
let gate_stress_v = $stress
echo "cls_low_ff = $&cls_low_ff"
echo "cls_high_ff = $&cls_high_ff"
echo "dcls_ff = $&dcls_ff"
echo "slope_ratio = $&slope_ratio"
echo "end_low_ratio = $&end_low_ratio"
echo "end_high_ratio = $&end_high_ratio"
echo "gate_stress_v = $&gate_stress_v"
.endc

.end
