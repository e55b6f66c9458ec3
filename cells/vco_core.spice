* VCO core

.subckt vco_core tp tn vtune band0 band1 en vdd vss
xpair tp tn tail vss vco_pair
xtail tail en vdd vss vco_tail
xvar tp tn vtune vb1 vb2 vb3 vss vco_varactor
xbias en vb1 vb2 vb3 vboff vdd vss var_bias
xcfix tp tn c_fixed
xbank tp tn band0 band1 vboff vdd vss band_bank

* estimated wiring until the core is drawn
* tank rails about 150 um of 2 um metal 4 a side over substrate, plus the rail-to-rail run
cwtp tp vss 12f
cwtn tn vss 12f
cwtt tp tn 4f
* tail strap and vtune spine
cwtail tail vss 5f
cwvt vtune vss 10f
.ends vco_core
