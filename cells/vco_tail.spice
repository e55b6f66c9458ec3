* Resistor tail with delayed enable

.subckt vco_tail tail en vdd vss
* tail resistor, ten 3.2 kohm legs, about 320 ohm for 2.9 mA at typical
* The legs' 57.3 um of width carry 4.56 mA average and 4.71 mA RMS while oscillating at
* ff_n40C_1v98, 0.080 and 0.082 mA/um, under the kit's preferred 0.1 mA/um
* (startup, ff_n40C_1v98, samples 0, extracted core).
xr1 tail sw vss sky130_fd_pr__res_high_po w=5.73 l=56.32
xr2 tail sw vss sky130_fd_pr__res_high_po w=5.73 l=56.32
xr3 tail sw vss sky130_fd_pr__res_high_po w=5.73 l=56.32
xr4 tail sw vss sky130_fd_pr__res_high_po w=5.73 l=56.32
xr5 tail sw vss sky130_fd_pr__res_high_po w=5.73 l=56.32
xr6 tail sw vss sky130_fd_pr__res_high_po w=5.73 l=56.32
xr7 tail sw vss sky130_fd_pr__res_high_po w=5.73 l=56.32
xr8 tail sw vss sky130_fd_pr__res_high_po w=5.73 l=56.32
xr9 tail sw vss sky130_fd_pr__res_high_po w=5.73 l=56.32
xr10 tail sw vss sky130_fd_pr__res_high_po w=5.73 l=56.32

* enable switch, about 10 ohm on
* Sixteen 2.5 um fingers keep each source and drain strip at 0.75 mA or less.
xsw sw en_buf vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22

* enable inverters
xi1n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n en_d en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p en_d en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start delay
* The tail waits about 40 ns after en, so the varactor gates (10 kohm against about
* 1 pF) have settled from vss before the swing grows. The delay is made of the same
* res_high_po and cap_mim_m3_1, so it tracks the gates over the corners.
* 100 kohm and 0.67 pF
xrd en_d dly vss sky130_fd_pr__res_high_po w=0.35 l=107
xcd dly vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
* The capacitor is emptied at once when en falls, so a short low pulse still gets the full delay.
xrst dly en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay detector
* long channels keep the crowbar current small while dly ramps through the threshold
xd1n dly_n dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p dly_n dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2n ready dly_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p ready dly_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate of en and ready
* en itself turns the tail off without delay, so the swing is gone before the taps fall.
xgna gate_n en mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnb mid ready vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpa gate_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgpb gate_n ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch driver
* The switch turns on within 100 ps but off through 50 kohm, about 5 ns against its gate.
* A hard stop of the tail current kicks the tank's common mode up through the inductor
* and overstresses the varactors, the buffer and the switch's own drain.
xi3n pull gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p en_buf gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xroff en_buf pull vss sky130_fd_pr__res_high_po w=0.35 l=55
.ends vco_tail
