* Fixed tank capacitor

.subckt c_fixed tp tn
* 0.614 pF differential, the rest of band 00's 0.901 pF at the top of vtune at tt
* (gm_margin run's resonance) after the varactor's least 68 fF (varactor_cv run),
* the off bank's 31 fF (band_unit_cq run) and 188 fF of pair, buffer, inductor,
* rails and wiring. That total puts the top of band 00 at ff_085C_1v98 (2.531 GHz)
* and the bottom of band 11 at ss, low res and cap, 1.62 V and -40 C (2.353 GHz)
* 1.2% clear of 2.50 and 2.38 GHz alike (tuning runs at both).
* two anti-parallel halves, so each plate sees both tank sides
xc1 tp tn sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9
xc2 tn tp sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9
.ends c_fixed
