* Haulo macro

.subckt haulo_macro tp tn outp outn vtune band0 band1 en vdd vss
xcore tp tn vtune band0 band1 en vdd vss vco_core
xbuf tp tn outp outn en vdd vss out_buf
.ends haulo_macro
