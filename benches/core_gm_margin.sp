* Core negative-conductance margin

.param bit0=0 bit1=0 vt_end=0
.include ../cells/ind_tank.spice
.include ../cells/tank_rails.spice
.include ../cells/supply_rails.spice

* supply and pins through 1 kohm, held at their levels
vdd vdd 0 {vdd}
ven en_src 0 {vlogic}
ren en_src en 1k
vband0 band0_src 0 {bit0*vlogic}
rband0 band0_src band0 1k
vband1 band1_src 0 {bit1*vlogic}
rband1 band1_src band1 1k

* loop filter stand-in
vvt vtune_src 0 dc {0.2 + vt_end*(vdd-0.4)}
rvt vtune_src vtune 10k
cvt vtune 0 5p

* core with the inductor's lumped model, the tank rails and the supply paths
xind tp_ind tn_ind vdd 0 ind_tank
xrails tp_ind tn_ind tp tn tank_rails
xsupply vdd 0 vdd_core vss_core supply_rails
xcore tp tn vtune band0 band1 en vdd_core vss_core vco_core

* differential test current into the tank
iac tn tp dc 0 ac 1

.include margin_sweep.inc
.end
