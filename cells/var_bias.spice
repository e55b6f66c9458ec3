* Varactor bias string

.subckt var_bias en vb1 vb2 vb3 vboff vdd vss

* enable switch
* The switch sits at the top of the string, so while en is low every tap and every
* varactor gate rests at vss rather than at vdd, and nothing is stressed at the en edge.
* 20 um drops about 15 mV at 200 uA.
xmen vb3 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.48 pd=22.9 ps=27.48

* enable inverter
xmin en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* resistor string
* 9 kohm in all, 200 uA at 1.8 V, taps 1.78, 1.37, 0.95 and 0.90 V
* vb3 is the top of the string, just below vdd, because the body effect pushes the top segment's
* transition toward the top of vtune and it needs every millivolt of gate bias.
* vboff is half of vdd, so the off switch's nodes stay below 1.95 V against its
* grounded gate at the fast corner's swing and above vss at its troughs.
xr32 vb3 vb2 vss sky130_fd_pr__res_high_po w=1.41 l=7.68
xr21 vb2 vb1 vss sky130_fd_pr__res_high_po w=1.41 l=7.68
xr1off vb1 vboff vss sky130_fd_pr__res_high_po w=5.73 l=3.19
xroff vboff vss vss sky130_fd_pr__res_high_po w=1.41 l=18.31

* tap bypass
* 0.25 pF each. The bypass only has to hold the taps against the tank's common-mode
* ripple, so it is kept small for the taps to settle within a few nanoseconds of en.
xcb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcb3 vb3 vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcboff vboff vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
.ends var_bias
