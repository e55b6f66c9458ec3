* CML divider input stage

.subckt cml_div_load inp inn vdiv vss

* input pair
* 0.2 mA a side at balance
xmip outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmin outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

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
* Estimates: 10 fF on each output for the latch gates and route, 3 fF on the tail.
cwop outp vss 10f
cwon outn vss 10f
cwtail tail vss 3f
.ends cml_div_load
