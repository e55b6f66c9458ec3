* Resistor tail with enable

.subckt vco_tail tail en vdd vss
* tail resistor, two 640 ohm legs, about 320 ohm for 4.0 mA at typical
* two legs keep the poly current near 0.35 mA/um
xr1 tail sw vss sky130_fd_pr__res_high_po w=5.73 l=10.3
xr2 tail sw vss sky130_fd_pr__res_high_po w=5.73 l=10.3

* enable switch, about 10 ohm on
xsw sw en_buf vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* enable buffer
xi1n en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sized for a 100 ps edge into the switch gate
xi2n en_buf en_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xi2p en_buf en_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends vco_tail
