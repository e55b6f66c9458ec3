* Tuning varactor

.subckt vco_varactor tp tn vtune vb1 vb2 vb3 vss

* coupling capacitors
* Each is about 4.5 times its segment's largest capacitance, 0.72, 0.76 and 0.91 pF.
xcp1 tp gp1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xcp2 tp gp2 sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xcp3 tp gp3 sky130_fd_pr__cap_mim_m3_1 w=21.35 l=21.35
xcn1 tn gn1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xcn2 tn gn2 sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xcn3 tn gn3 sky130_fd_pr__cap_mim_m3_1 w=21.35 l=21.35

* gate bias resistors
* about 10 kohm, so their loss and noise stay small beside the tank's
xrp1 gp1 vb1 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrp2 gp2 vb2 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrp3 gp3 vb3 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrn1 gn1 vb1 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrn2 gn2 vb2 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrn3 gn3 vb3 vss sky130_fd_pr__res_high_po w=0.69 l=20

* varactor segments
* L 0.5 um keeps the channel Q near 500 at 2.44 GHz. The segment on the top tap is
* the widest, because the body effect squeezes its transition against the top of vtune.
* 38 um, about 160 fF inverted
xmp1 vtune gp1 vtune vss sky130_fd_pr__nfet_01v8 w=38 l=0.5 nf=8 ad=5.51 as=6.89 pd=40.32 ps=50.4
xmn1 vtune gn1 vtune vss sky130_fd_pr__nfet_01v8 w=38 l=0.5 nf=8 ad=5.51 as=6.89 pd=40.32 ps=50.4
* 40 um, about 170 fF inverted
xmp2 vtune gp2 vtune vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmn2 vtune gn2 vtune vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 48 um, about 205 fF inverted
xmp3 vtune gp3 vtune vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmn3 vtune gn3 vtune vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
.ends vco_varactor
