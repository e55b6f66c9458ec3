* Binary band bank

.subckt band_bank tp tn band0 band1 vboff vdd vss

* bit 0 gate drivers
* small first stage, second stage sized for about 60 fF of switch gate
xmi0n nb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi0p nb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg0n g0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg0p g0 nb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 0 bias driver
* The PMOS well sits on vboff rather than vdd, because 0.8 V of body bias would leave
* it almost no overdrive from a 1.0 V supply. Even so it is near threshold at slow and
* cold, so it is made wide enough to stay well below the blocking resistors.
xmb0n bias0 g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb0p bias0 g0 vboff vboff sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* bit 0 unit
xu0 tp tn g0 bias0 vss band_unit

* bit 1 gate drivers
* twice the bit 0 load, so twice the second stage
xmi1n nb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p nb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg1n g1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg1p g1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* bit 1 bias driver
xmb1n bias1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1p bias1 g1 vboff vboff sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* bit 1 units
* Two copies of the unit share one gate net and one bias net, which doubles the
* capacitance and switch width and halves the blocking resistance, so bit 1 has the Q of bit 0.
xu1a tp tn g1 bias1 vss band_unit
xu1b tp tn g1 bias1 vss band_unit
.ends band_bank
