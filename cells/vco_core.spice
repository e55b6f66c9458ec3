* VCO core

.subckt vco_core tp tn vtune band0 band1 en vdd vss
xpair tp tn tail vss vco_pair
xtail tail en vdd vss vco_tail
xvar tp tn vtune vb1 vb2 vb3 vss vco_varactor
xbias en vb1 vb2 vb3 vboff vdd vss var_bias
xcfix tp tn c_fixed
xbank tp tn band0 band1 vboff vdd vss band_bank

* estimated wiring until the core is drawn
* Tank rails, 130 um of 16 um metal 5 over metal 4 a side, 6 um apart: about 4 fF of
* field under the gaps, 3 fF over the pair and 10 fF of outer fringe each, 5 fF between
cwtp tp vss 17f
cwtn tn vss 17f
cwtt tp tn 5f
* c_fixed bottom plates, one on each rail, metal 3 to substrate with the strap
cwbtp tp vss 5f
cwbtn tn vss 5f
* tail strap and vtune spine
cwtail tail vss 5f
cwvt vtune vss 10f
.ends vco_core
