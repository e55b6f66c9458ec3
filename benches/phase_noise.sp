* Phase noise at three tuning points

.param bit0=1 bit1=1 ts=20p pins_set=1 pos=0 vt_delta=0
.include fixture.inc

vvt vtune_src 0 dc {0.2 + pos*(vdd-0.4) + vt_delta}

* differential test current into the tank, also the noise input
iac tn tp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach k 0 1 2
  * lowest, middle and highest tuning points
  if $k = 0
    set point = low
  end
  if $k = 1
    set point = mid
    alterparam bit0=1
    alterparam bit1=0
    alterparam pos=0.5
    reset
  end
  if $k = 2
    set point = high
    alterparam bit0=0
    alterparam bit1=0
    alterparam pos=1
    reset
  end

  * pair gm at the balanced bias point
  op
  let gm = (@m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]) / 2
  echo "gm $&gm" > pn_{$point}.txt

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
  noise v(xdut.xcore.xvar.gp1) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_gp1 $&sv" >> pn_{$point}.txt
  noise v(xdut.xcore.xvar.gp2) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_gp2 $&sv" >> pn_{$point}.txt
  noise v(xdut.xcore.xvar.gp3) iac lin 1 1e6 1e6
  let sv = onoise_spectrum
  echo "sv_gp3 $&sv" >> pn_{$point}.txt

  * swing from a 100 ns start-up
  tran 20p 100n 0 20p
  let vd = v(tp) - v(tn)
  meas tran vpp pp vd from=90n to=100n
  echo "vpp $&vpp" >> pn_{$point}.txt

  * resonance 25 mV either side, for KVCO
  alterparam vt_delta=-0.025
  reset
  op
  ac lin 401 1.8e9 3.4e9
  let zd = v(tp) - v(tn)
  wrdata pn_{$point}_acm.txt zd
  alterparam vt_delta=0.025
  reset
  op
  ac lin 401 1.8e9 3.4e9
  let zd = v(tp) - v(tn)
  wrdata pn_{$point}_acp.txt zd
  alterparam vt_delta=0
  reset
  destroy all
end
.endc
.end
