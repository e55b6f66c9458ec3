* Fixed tank capacitor

.subckt c_fixed tp tn
* 0.68 pF differential, set from the count of band 00 at the top of vtune:
* 0.885 pF in all, less the varactor's least 69 fF (varactor_cv run), the off bank's
* 31 fF (band_unit_cq run) and 103 fF of pair, buffer, inductor and wiring
* (gm_margin run's resonance at tt, 0.832 pF with a 0.63 pF first cut)
* two anti-parallel halves, so each plate sees both tank sides
xc1 tp tn sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
xc2 tn tp sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9
.ends c_fixed
