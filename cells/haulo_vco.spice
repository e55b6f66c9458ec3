* Haulo VCO top

.subckt haulo_vco tp tn outp outn vtune band0 band1 en vdd vss
xind tp_ind tn_ind vdd vss ind_tank
xrails tp_ind tn_ind tp tn tank_rails
xsupply vdd vss vdd_core vss_core supply_rails
xcore tp tn vtune band0 band1 en vdd_core vss_core vco_core
xbuf tp tn outp outn en vdd vss out_buf
.ends haulo_vco
