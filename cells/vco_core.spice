* VCO core

.subckt vco_core tp tn vtune band0 band1 en vdd vss
xpair tp tn tail vss vco_pair
xtail tail en vdd vss vco_tail
xvar tp tn vtune vb1 vb2 vb3 vss vco_varactor
xbias en vb1 vb2 vb3 vboff vdd vss var_bias
xcfix tp tn c_fixed
xbank tp tn band0 band1 vboff vdd vss band_bank
.ends vco_core
