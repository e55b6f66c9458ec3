* Haulo VCO top

.subckt haulo_vco tp tn outp outn vtune band0 band1 en vdd vss
xind tp_ind tn_ind vdd vss ind_tank
xrails tp_ind tn_ind tp tn tank_rails
xsupply vdd vss vdd_macro vss_macro supply_rails
xmacro tp tn outp outn vtune band0 band1 en vdd_macro vss_macro haulo_macro
.ends haulo_vco
