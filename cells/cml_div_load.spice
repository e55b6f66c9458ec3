* CML divider input stage

.subckt cml_div_load inp inn vdiv vss

* coupling capacitors
* The follower outputs sit near 0.88 V at slow, cold and 1.62 V, too low for a DC-coupled
* pair to leave its tail any headroom, so the pair is AC-coupled with its own gate bias.
* About 130 fF each, near ten times the pair's gate capacitance, keeps 92% of the swing.
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* gate bias
* about 0.7 of vdiv, which leaves the tail about 0.4 V at slow and cold
xrtop vdiv vbg vss sky130_fd_pr__res_high_po w=0.69 l=12
xrbot vbg vss vss sky130_fd_pr__res_high_po w=0.69 l=30
xcbg vbg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* about 10 kohm, a 110 MHz corner with the coupling capacitor
xrbp gp vbg vss sky130_fd_pr__res_high_po w=0.69 l=20
xrbn gn vbg vss sky130_fd_pr__res_high_po w=0.69 l=20

* input pair
* This is the input pair of a CML divide-by-two with its tail and loads, as the followers
* see it. It runs from its own supply (vdiv), so its current is not counted in the IP's power.
* 0.2 mA a side at balance, bodies on the tail in an isolated p-well
xmip outn gp tail tail sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmin outp gn tail tail sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* loads
* about 1 kohm, 0.4 V of swing a side
xrlp vdiv outp vss sky130_fd_pr__res_high_po w=0.69 l=1.0
xrln vdiv outn vss sky130_fd_pr__res_high_po w=0.69 l=1.0

* tail
* 4 times the reference
xmtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* reference
* about 0.1 mA at typical
xrref vdiv bias vss sky130_fd_pr__res_high_po w=0.69 l=21.2
xmref bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
* Estimates: 10 fF on each output for the latch gates and route, 13 fF on each input for
* about 100 um of route from the macro's pins and the coupling capacitor's bottom plate,
* 2 fF on each gate, 6 fF on the tail with the isolated p-well.
cwop outp vss 10f
cwon outn vss 10f
cwip inp vss 13f
cwin inn vss 13f
cwgp gp vss 2f
cwgn gn vss 2f
cwtail tail vss 6f
.ends cml_div_load
