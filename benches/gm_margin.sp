* Small-signal negative-conductance margin

.param bit0=0 bit1=0 ts=20p pins_set=1 vt_end=0
.include fixture.inc

vvt vtune_src 0 dc {0.2 + vt_end*(vdd-0.4)}

* differential test current into the tank
iac tn tp dc 0 ac 1

.control
set num_threads=1

foreach b1 0 1
  foreach b0 0 1
    foreach top 0 1
      alterparam bit0=$b0
      alterparam bit1=$b1
      alterparam vt_end=$top
      reset

      * pair gm at the balanced bias point
      op
      let gm = (@m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]) / 2
      set gm_pair = "$&gm"

      * whole-tank admittance; the pair alone gives -gm/2 of it
      ac lin 701 1.8e9 3.2e9
      let y = 1 / (v(tp) - v(tn))
      let b = imag(y)
      let g = real(y)
      meas ac f0 when b=0 rise=1
      meas ac g_total find g at=$&f0
      let loss = g_total + $gm_pair / 2
      let margin = ($gm_pair / 2) / loss
      let f0_ghz = f0 / 1e9
      let loss_ms = loss * 1e3
      let gm_ms = $gm_pair * 1e3
      echo "band $b1$b0, vtune end $top: f0 $&f0_ghz GHz, pair gm $&gm_ms mS, tank loss $&loss_ms mS"
      echo "margin = $&margin"
    end
  end
end
.endc
.end
