* Fixed tank capacitor

.subckt c_fixed tp tn
* 0.50 pF differential, set from the extracted core's count: with 10.9 um halves the
* top of band 00 at ff_085C_1v98 was 2.550 GHz and the bottom of band 11 with slow
* devices against low res and cap at 1.62 V and -40 C 2.356 GHz (tuning runs on the
* extracted core), so 11.0 um adds about 9 fF to leave both ends about 1.4% clear.
* two anti-parallel halves, so each plate sees both tank sides
xc1 tp tn sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
xc2 tn tp sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
.ends c_fixed
