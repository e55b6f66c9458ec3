* Varactor bias string

.subckt var_bias en vb1 vb2 vb3 vboff vdd vss

* resistor string
* 9 kohm in all, 200 uA at 1.8 V, taps 1.77, 1.36, 1.05 and 0.95 V
* vb3 sits just below vdd, because the body effect pushes the top segment's
* transition toward the top of vtune and it needs every millivolt of gate bias.
xrtop vdd vb3 vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xr32 vb3 vb2 vss sky130_fd_pr__res_high_po w=1.41 l=7.69
xr2off vb2 vboff vss sky130_fd_pr__res_high_po w=1.41 l=5.52
xroff1 vboff vb1 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1 vb1 foot vss sky130_fd_pr__res_high_po w=1.41 l=18.97

* enable switch
* 10 um drops about 20 mV at 200 uA, small beside the 0.95 V tap
xmen foot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* tap bypass
* 2 pF each
xcb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcb3 vb3 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcboff vboff vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* estimated wire loads
* Estimates until drawn: 3 fF on each tap and on foot, 2 fF on en.
cwvb1 vb1 vss 3f
cwvb2 vb2 vss 3f
cwvb3 vb3 vss 3f
cwvboff vboff vss 3f
cwfoot foot vss 3f
cwen en vss 2f

.ends var_bias
