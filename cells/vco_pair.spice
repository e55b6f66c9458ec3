* Cross-coupled pair

.subckt vco_pair tp tn tail vss
* 60 um a side for gm 21 mS at 2 mA; 12 fingers of 5 um for an ABBA centroid
xm1 tp tn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xm2 tn tp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
.ends vco_pair
