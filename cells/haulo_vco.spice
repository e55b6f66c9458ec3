* Haulo VCO top

.subckt haulo_vco tp tn outp outn vtune band0 band1 en vdd vss
xind tp tn vdd vss ind_tank
xcore tp tn vtune band0 band1 en vdd vss vco_core
xbuf tp tn outp outn en vdd vss out_buf
.ends haulo_vco
