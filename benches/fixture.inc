* Haulo bench fixture

* levels above the cells
.include ../cells/haulo_vco.spice
.include ../cells/haulo_macro.spice

* supplies: the divider has its own, so its current is not the IP's
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* logic pins through 1 kohm with 100 ps edges; a bench that needs the
* enabled bias point sets pins_set=1, so the pins stand at their levels from t = 0
ven en_src 0 pwl(0 {pins_set*vlogic} 1n {pins_set*vlogic} 1.1n {vlogic})
ren en_src en 1k
vband0 band0_src 0 pwl(0 {pins_set*bit0*vlogic} 0.5n {pins_set*bit0*vlogic} 0.6n {bit0*vlogic})
rband0 band0_src band0 1k
vband1 band1_src 0 pwl(0 {pins_set*bit1*vlogic} 0.5n {pins_set*bit1*vlogic} 0.6n {bit1*vlogic})
rband1 band1_src band1 1k

* loop filter stand-in
rvt vtune_src vtune 10k
cvt vtune 0 5p

* oscillator and divider load
xdut tp tn outp outn vtune band0 band1 en vdd 0 haulo_vco
xdiv outp outn vdiv 0 cml_div_load

* tank noise seed: thermal current of the loss at 2.44 GHz, Rp = (2 pi f 4 nH)^2 / 6.62 ohm
* (inductor 6.14 ohm, rails 0.48 ohm), one-sided 4kT/Rp sampled at step ts, so variance
* 2kT / (Rp ts); its steps sit half a step off the pin edges, since coinciding
* breakpoints stall the solver, and begin after the en edge, since steps into the
* unbiased tank stalled it too
vseed seed 0 dc 0 trrandom(2 {ts} {1.1n + ts/2} 1)
bseed tp tn i = v(seed) * sqrt(2 * 1.380649e-23 * (temper + 273.15) / (568.2 * {ts}))
