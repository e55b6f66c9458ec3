* Tank rail resistance

.subckt tank_rails tp_ind tn_ind tp tn
* A wire estimate of the drawn macro's rails, not a kit device, from the inductor's feed
* at the macro's top edge down to the pair.
* Over the buffer each rail runs 53.5 um beside it, 17.8 um wide on metal 5 alone
* (29 mohm a square), from the 4 um feed band where the inductor lands, so 3.0 squares
* and 0.2 for the band, 0.093 ohm.
* Along the core each rail runs 130 um over c_fixed, the varactor coupling caps, the band
* units' caps and the pair, 16 um wide on metal 5 over metal 4 (29 and 47 mohm a square
* in parallel, 17.9 mohm), so 8.1 squares and 0.146 ohm.
* 0.239 ohm a side in all. The whole rail is lumped at the feed, which overstates the loss
* of capacitors spread along it and covers the res corner's +15%. tc1 is the kit's metal 4
* and 5 figure.
rtp tp_ind tp 0.239 tc1=3.4e-3
rtn tn_ind tn 0.239 tc1=3.4e-3
.ends tank_rails
