* Margin sweep of every band and vtune end

.control
set num_threads=1

* write the flat netlist, where scripts/pair_gm.py finds the pair by its connections
* Devices are not named here, because extraction renumbers them and may split fingers.
listing e > listing.txt
set altshow

foreach b1 0 1
  foreach b0 0 1
    foreach top 0 1
      alterparam bit0=$b0
      alterparam bit1=$b1
      alterparam vt_end=$top
      reset

      * write every MOSFET's gm at the balanced bias point
      op
      show m : gm > gm_{$b1}{$b0}_{$top}.txt

      * find the whole tank's resonance and conductance
      * f0 and g_total start at zero, so a failed measure reads as no resonance.
      ac lin 701 1.8e9 3.2e9
      let y = 1 / (v(tp) - v(tn))
      let b = imag(y)
      let g = real(y)
      let f0 = 0
      let g_total = 0
      meas ac f0 when b=0 rise=1
      meas ac g_total find g at=$&f0
      echo "f0 $&f0" > tank_{$b1}{$b0}_{$top}.txt
      echo "g_total $&g_total" >> tank_{$b1}{$b0}_{$top}.txt
    end
  end
end
.endc
