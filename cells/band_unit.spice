* Band bank unit

.subckt band_unit tp tn gate bias vss

* series capacitors
* 179 fF each, so the pair gives about 90 fF across the tank when the switch is on
xctp tp a sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
xctn tn b sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3

* switch
* 30 um gives about 25 ohm on, Q about 30 against the series pair at 2.44 GHz
xmsw a gate b vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* blocking resistors
* About 31 kohm each keeps the off unit's loss near 75 kohm across the tank,
* and the 6 ns time constant with the 179 fF capacitor settles to 1% within 45 ns.
xra a bias vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb b bias vss sky130_fd_pr__res_high_po w=0.35 l=30
.ends band_unit
