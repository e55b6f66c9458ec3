* two-finger pair and a lone device, as Magic writes them
.subckt cell d1 d2 g s vss
X0 d1 g s vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=5 l=0.18
X1 s g d1 vss sky130_fd_pr__nfet_01v8_lvt ad=3 pd=8 as=4 ps=10
+ w=5 l=0.18
X2 d2 g s vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.18
X3 d1 d2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 d1 vss 1e-15
.ends cell
