* Phase noise at each band's steepest tuning point and the ends of vtune

.param bit0=1 bit1=1 ts=20p pins_set=1
.include fixture.inc

* vtune is set with alter, so the grid needs no reset
vvt vtune_src 0 dc 0.2

* differential test current into the tank, also the noise input
iac tn tp dc 0 ac 1

* hold feeds for the quasi-static points of the swing
* Each feed is a DC source through 1 kH, open at the carrier. Its series resistor is
* 1 Gohm, so the feed is out of every other analysis (a 1 us time constant against
* the 1 kH), and 1 mohm while the tank's voltages are held.
vhold_p hold_p 0 dc 1.8
rhold_p hold_p hold_p_coil 1g
lhold_p hold_p_coil tp 1k
vhold_n hold_n 0 dc 1.8
rhold_n hold_n hold_n_coil 1g
lhold_n hold_n_coil tn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

* write the flat netlist, where scripts/pn.py finds the pair and the tail by their connections
listing e > listing.txt
set altshow

* split vtune's range into 28 steps
op
let dv = (v(vdd) - 0.4) / 28
set dv = "$&dv"

foreach b1 1 0
  foreach b0 1 0
    alterparam bit0=$b0
    alterparam bit1=$b1
    reset

    * find the steepest step from the small-signal resonance over the grid
    * f0 starts at zero, so a failed measure shows in the grid file and fails the script.
    set slope_max = -1e12
    set k_max = 1
    set f_prev = 0
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
      let vt = 0.2 + $k * $dv
      set vt_grid = "$&vt"
      alter vvt dc = $vt_grid
      op
      ac lin 161 1.8e9 3.4e9
      let b = imag(1 / (v(tp) - v(tn)))
      let f0 = 0
      meas ac f0 when b=0 rise=1
      echo "$k $vt_grid $&f0" >> pn_grid_{$b1}{$b0}.txt
      if $k > 0
        let slope = (f0 - $f_prev) / $dv
        if slope > $slope_max
          set slope_max = "$&slope"
          set k_max = $k
        end
      end
      set f_prev = "$&f0"
      destroy all
    end
    let vt = 0.2 + ($k_max - 0.5) * $dv
    set vt_{$b1}{$b0} = "$&vt"
  end
end

* evaluate the steepest point of every band, then both ends of the range
let vt_top = 0.2 + 28 * $dv
set vt_top = "$&vt_top"
set names = ( b11_low b11_steep b10_steep b01_steep b00_steep b00_high )
foreach n 1 2 3 4 5 6
  set point = $names[$n]
  set bit1 = 1
  set bit0 = 1
  set vt = 0.2
  if $n = 2
    set vt = $vt_11
  end
  if $n = 3
    set bit0 = 0
    set vt = $vt_10
  end
  if $n = 4
    set bit1 = 0
    set vt = $vt_01
  end
  if $n >= 5
    set bit1 = 0
    set bit0 = 0
    set vt = $vt_00
  end
  if $n = 6
    set vt = $vt_top
  end
  alterparam bit1=$bit1
  alterparam bit0=$bit0
  reset
  alter vvt dc = $vt
  echo "vtune $vt" > pn_{$point}.txt
  echo "dv $dv" >> pn_{$point}.txt

  * write every MOSFET's gm at the balanced bias point
  op
  show m : gm > gm_{$point}.txt

  * tank impedance and its resonance
  ac lin 401 1.8e9 3.4e9
  let zd = v(tp) - v(tn)
  wrdata pn_{$point}_ac.txt zd
  let b = imag(1 / zd)
  let f0 = 0
  meas ac f0 when b=0 rise=1
  set f0 = "$&f0"

  * every device's noise at the balanced point, at f0
  ac lin 1 $f0 $f0
  let zr = real(v(tp) - v(tn))
  let zi = imag(v(tp) - v(tn))
  echo "z_re $&zr" >> pn_{$point}.txt
  echo "z_im $&zi" >> pn_{$point}.txt
  noise v(tp,tn) iac lin 1 $f0 $f0 1
  write pn_{$point}_balanced.raw

  * bias noise at 1 MHz on the taps and the varactor gates
  * A one-point sweep makes one plot with no integrated part, so it stays current.
  noise v(xdut.xmacro.xcore.vb1) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_vb1 $&sv" >> pn_{$point}.txt
  noise v(xdut.xmacro.xcore.vb2) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_vb2 $&sv" >> pn_{$point}.txt
  noise v(xdut.xmacro.xcore.vb3) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_vb3 $&sv" >> pn_{$point}.txt
  noise v(xdut.xmacro.xcore.xvar_gp1) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_gp1 $&sv" >> pn_{$point}.txt
  noise v(xdut.xmacro.xcore.xvar_gp2) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_gp2 $&sv" >> pn_{$point}.txt
  noise v(xdut.xmacro.xcore.xvar_gp3) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_gp3 $&sv" >> pn_{$point}.txt

  * resonance half a step either side, for the small-signal KVCO
  let vt = $vt - $dv / 2
  alter vvt dc = $&vt
  op
  ac lin 401 1.8e9 3.4e9
  let zd = v(tp) - v(tn)
  wrdata pn_{$point}_acm.txt zd
  let vt = $vt + $dv / 2
  alter vvt dc = $&vt
  op
  ac lin 401 1.8e9 3.4e9
  let zd = v(tp) - v(tn)
  wrdata pn_{$point}_acp.txt zd
  destroy all

  * run a step below the point, then a step above
  * Half a step either side left the frequency error at 4.7% of the slope at b00_high,
  * ss_085C_1v62; a whole step halves it. vtune is driven through 100 ohm here rather than
  * the loop filter's 10 kohm, so the pin settles in a nanosecond; the varactor gates then
  * settle through their own 10 kohm in about 9 ns, and each window starts 29 ns after the step.
  let vt = $vt - $dv
  set vt_low = "$&vt"
  let vt = $vt + $dv
  set vt_high = "$&vt"
  alter rvt = 100
  alter vvt dc = $vt_low
  alter vvt pwl = [ 0 $vt_low 80n $vt_low 81n $vt_high 130n $vt_high ]
  save v(tp) v(tn) v(vtune)
  tran 20p 130n 60n 20p
  wrdata pn_{$point}_tran.txt v(tp) v(tn) v(vtune)
  let vd = v(tp) - v(tn)
  let vc = (v(tp) + v(tn)) / 2
  let vpp_low = 0
  let vpp_high = 0
  let vcm_low = 0
  let vcm_high = 0
  meas tran vpp_low pp vd from=60n to=80n
  meas tran vpp_high pp vd from=110n to=130n
  meas tran vcm_low avg vc from=60n to=80n
  meas tran vcm_high avg vc from=110n to=130n
  echo "low_from 60e-9" >> pn_{$point}.txt
  echo "low_to 80e-9" >> pn_{$point}.txt
  echo "high_from 110e-9" >> pn_{$point}.txt
  echo "high_to 130e-9" >> pn_{$point}.txt
  echo "vpp_low $&vpp_low" >> pn_{$point}.txt
  echo "vpp_high $&vpp_high" >> pn_{$point}.txt
  echo "vcm_low $&vcm_low" >> pn_{$point}.txt
  echo "vcm_high $&vcm_high" >> pn_{$point}.txt

  * hold the swing at the point: half the mean of both windows' swing on each side
  let half = (vpp_low + vpp_high) / 8
  let vcm = (vcm_low + vcm_high) / 2
  set half = "$&half"
  set vcm = "$&vcm"
  destroy all
  delete all
  reset
  alter vvt dc = $vt
  alter rhold_p = 1m
  alter rhold_n = 1m

  * noise of every device in 36 steps of half a cycle, tank held at A cos(theta)
  * The states at theta and -theta are the same, so half a cycle covers the whole. The
  * pair's noise peaks within 15 degrees of the crossing; 48 steps in place of 24 moved F
  * by 0.04 dB at most at tt_027C_1v80 and ss_085C_1v62 and 0.11 dB at ff_n40C_1v98
  * (phase_noise, samples 0, extracted core). The noise is read at the balanced point's
  * f0, where each device's share over the held tank's impedance gives its tank current.
  echo "step theta vd z_re z_im" > pn_{$point}_hold.txt
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
    let theta = $k * pi / 36
    let vp = $vcm + $half * cos(theta)
    let vn = $vcm - $half * cos(theta)
    set theta = "$&theta"
    alter vhold_p dc = $&vp
    alter vhold_n dc = $&vn
    op
    let vd = v(tp) - v(tn)
    set vd = "$&vd"
    ac lin 1 $f0 $f0
    let zr = real(v(tp) - v(tn))
    let zi = imag(v(tp) - v(tn))
    echo "$k $theta $vd $&zr $&zi" >> pn_{$point}_hold.txt
    noise v(tp,tn) iac lin 1 $f0 $f0 1
    write pn_{$point}_hold_{$k}.raw
    destroy all
  end
end
.endc
.end
