* Small-signal negative-conductance margin

.param bit0=0 bit1=0 ts=20p pins_set=1 vt_end=0
.include fixture.inc

vvt vtune_src 0 dc {0.2 + vt_end*(vdd-0.4)}

* differential test current into the tank
iac tn tp dc 0 ac 1

.include margin_sweep.inc
.end
