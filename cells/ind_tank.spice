* Tank inductor model

.subckt ind_tank tp tn vdd vss
* 2.0 nH halves, Q 10 at 2.44 GHz: R = 2 pi f L / 10
lp vdd ip 2.0n
rp ip tp 3.07
ln vdd in 2.0n
rn in tn 3.07
* winding capacitance to substrate
cp tp vss 20f
cn tn vss 20f
.ends ind_tank
