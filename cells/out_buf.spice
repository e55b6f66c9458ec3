* Output buffer

.subckt out_buf tp tn outp outn en vdd vss

* followers
* Each body is tied to its source in an isolated p-well, because the body effect alone
* costs about 70 mV of the divider's headroom at slow and cold.
* 0.6 mA a side, wide for the divider's tail headroom at slow and cold
xmfp vdd tp outp outp sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32
xmfn vdd tn outn outn sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32

* current sinks
* 8 times the reference, 0.57 mA at typical, long for output resistance
xmsp sinkp bias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmsn sinkn bias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* drain resistors
* The output's crest reached 1.96 V at ff_n40C_1v98, so each sink drops its own
* current through about 92 ohm above it to stay under 1.95 V. Two 5.73 um legs keep
* 0.8 mA under 0.1 mA/um.
xrdp1 outp sinkp vss sky130_fd_pr__res_high_po w=5.73 l=2
xrdp2 outp sinkp vss sky130_fd_pr__res_high_po w=5.73 l=2
xrdn1 outn sinkn vss sky130_fd_pr__res_high_po w=5.73 l=2
xrdn2 outn sinkn vss sky130_fd_pr__res_high_po w=5.73 l=2

* reference
* enable switch, about 100 ohm against the 12 kohm reference
xmen top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 75 uA at typical, 1.41 um wide for the preferred 0.1 mA/um
* Two legs in series give the former 0.69 um resistor's value with both heads counted.
xrref1 top refmid vss sky130_fd_pr__res_high_po w=1.41 l=25.1
xrref2 refmid bias vss sky130_fd_pr__res_high_po w=1.41 l=25.1
* one unit of the sinks
xmref bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bypass so that the sinks' drain swing does not move the mirror gate
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* disable
* The mirror gate is pulled to vss when en is low, because a floating gate leaves the sinks half on.
xmoffp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclamp bias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The outputs are held at vdd when en is low, so the followers turn off at once instead of charging them for microseconds.
xmholdp outp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdn outn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends out_buf
