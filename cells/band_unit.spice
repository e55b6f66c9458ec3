* Band bank unit

.subckt band_unit tp tn gate bias vss

* series capacitors
* about 152 fF each, so the pair gives about 76 fF across the tank when the switch is on;
* 8.5 um rather than 9.3 keeps the band step inside the varactor's range at 1.62 V,
* which the tail legs' common-mode ripple narrows (overlap 26.1% at ss_n40C_1v62)
xctp tp a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xctn tn b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* switch
* 30 um gives about 25 ohm on, Q about 30 against the series pair at 2.44 GHz
xmsw a gate b vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* blocking resistors
* About 31 kohm each keeps the off unit's loss near 75 kohm across the tank,
* and the 5 ns time constant with the 152 fF capacitor settles to 1% within 45 ns.
xra a bias vss sky130_fd_pr__res_high_po w=0.35 l=30
xrb b bias vss sky130_fd_pr__res_high_po w=0.35 l=30
.ends band_unit
