* Fixed tank capacitor

.subckt c_fixed tp tn
* 0.52 pF differential, set from the extracted core's count: with 8.5 um band units
* and 11.0 um halves the top of band 00 at ff_085C_1v98 was 2.542 GHz, and the bottom
* of band 11 with slow devices against low res and cap at 1.62 V and -40 C would sit
* near 2.40 GHz; 11.25 um gives 2.509 and 2.367 GHz (tuning runs on the extracted
* core), 0.4% and 0.5% clear of the two ends.
* two anti-parallel halves, so each plate sees both tank sides
xc1 tp tn sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
xc2 tn tp sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
.ends c_fixed
