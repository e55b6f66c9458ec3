* Fixed tank capacitor

.subckt c_fixed tp tn
* 0.51 pF differential, set on the extracted macro with its joining wires: 11.15 um
* halves put the top of band 00 at 2.511 GHz at ff_085C_1v98 and the bottom of band 11
* at 2.367 GHz with slow devices against low res and cap at 1.62 V and -40 C (tuning
* runs), 0.4% and 0.5% clear of the two ends.
* two anti-parallel halves, so each plate sees both tank sides
xc1 tp tn sky130_fd_pr__cap_mim_m3_1 w=11.15 l=11.15
xc2 tn tp sky130_fd_pr__cap_mim_m3_1 w=11.15 l=11.15
.ends c_fixed
