* Tank rail resistance

.subckt tank_rails tp_ind tn_ind tp tn
* A wire estimate of the drawn core's rails, not a kit device. Each rail runs 130 um
* along the core's axis from the inductor's feed over c_fixed, the varactor coupling
* caps, the band units' caps and the pair, 16 um wide on metal 5 over metal 4
* (29 and 47 mohm a square in parallel, 17.9 mohm), so 8.1 squares and 0.146 ohm.
* The whole rail is lumped at the feed, which overstates the loss of capacitors spread
* along it and covers the res corner's +15%. tc1 is the kit's metal 4 and 5 figure.
rtp tp_ind tp 0.146 tc1=3.4e-3
rtn tn_ind tn 0.146 tc1=3.4e-3
.ends tank_rails
