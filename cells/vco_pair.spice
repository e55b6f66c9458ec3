* Cross-coupled pair

.subckt vco_pair tp tn tail vss
* 120 um a side in 24 fingers of 5 um, four groups of six for ABBA over BAAB
* with dummies. The width buys gm at the tail's own current, and L 0.18 cuts gds.
* gm 21.7 mS at tt_027C_1v80 and 14.8 mS at ss_085C_1v62 (balanced operating point)
xm1 tp tn tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.18 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xm2 tn tp tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.18 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
.ends vco_pair
