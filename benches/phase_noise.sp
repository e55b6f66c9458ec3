* Phase noise at each band's steepest tuning point and the ends of vtune

.param bit0=1 bit1=1 ts=20p pins_set=1
.include fixture.inc

* vtune is set with alter, so the grid needs no reset
vvt vtune_src 0 dc 0.2

* differential test current into the tank, also the noise input
iac tn tp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* write the flat netlist, where scripts/pair_gm.py finds the pair by its connections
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

  * tank impedance and its output noise
  ac lin 401 1.8e9 3.4e9
  let zd = v(tp) - v(tn)
  wrdata pn_{$point}_ac.txt zd
  noise v(tp,tn) iac lin 401 1.8e9 3.4e9
  setplot previous
  wrdata pn_{$point}_noise.txt onoise_spectrum

  * bias noise at 1 MHz on the taps and the varactor gates
  * A one-point sweep makes one plot with no integrated part, so it stays current.
  noise v(xdut.xcore.vb1) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_vb1 $&sv" >> pn_{$point}.txt
  noise v(xdut.xcore.vb2) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_vb2 $&sv" >> pn_{$point}.txt
  noise v(xdut.xcore.vb3) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_vb3 $&sv" >> pn_{$point}.txt
  noise v(xdut.xcore.xvar_gp1) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_gp1 $&sv" >> pn_{$point}.txt
  noise v(xdut.xcore.xvar_gp2) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_gp2 $&sv" >> pn_{$point}.txt
  noise v(xdut.xcore.xvar_gp3) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_gp3 $&sv" >> pn_{$point}.txt

  * swing from a 100 ns start-up
  tran 20p 100n 0 20p
  let vd = v(tp) - v(tn)
  let vpp = 0
  meas tran vpp pp vd from=90n to=100n
  echo "vpp $&vpp" >> pn_{$point}.txt

  * resonance half a step either side, for KVCO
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
end
.endc
.end
