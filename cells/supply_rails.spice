* Macro supply paths

.subckt supply_rails vdd vss vdd_macro vss_macro
* A wire estimate of the drawn macro's supply paths, not a kit device, counted from the
* squares and cuts that layout/vco_core.py and layout/haulo_macro.py list (metal 2 125,
* metal 3 and 4 47 and metal 5 29 mohm a square, via2 and via3 3.41 ohm and via4 0.38 ohm
* a cut, from the kit's Magic tech file). Each supply is one resistor, the path of the
* block that draws most of its current.
* vdd is the buffer's feed, 1.7 mA at ff_n40C_1v98: 5 via4 and 100 via3 under the pin on
* the metal 5 strip, 0.11 ohm, and 14.8 squares of metal 2 and 3 to the buffer's rail,
* 0.50 ohm. The core's bias string, 0.26 mA, has 8.4 squares of the strip down to the
* core's pin and the core's own 0.13 ohm, so the lumped value overstates its drop by 0.1 mV.
* vss is the tail's return, 6 mA: 130 via2, 125 via3 and 14 via4 under the switch, 0.08 ohm,
* and half the 75.6 um by 4 um pin on metal 4 and 5, 9.4 squares at 17.9 mohm, 0.17 ohm.
* The buffer's return, 1.7 mA, is left out: 13.6 squares of metal 2, 300 via2, 300 via3
* and 14 via4 into a 12 um metal 5 strap, 22 squares down it and 4.5 along the pin,
* 2.5 ohm and 4.3 mV, which leaves the sinks' current alone, because their reference
* sits on the same rail.
* The string's return, 2.3 ohm of metal 4 strap for 0.26 mA, is left out (0.6 mV).
* tc1 is the kit's metal 4 and 5 figure.
rvdd vdd vdd_macro 0.61 tc1=3.4e-3
rvss vss_macro vss 0.25 tc1=3.4e-3
.ends supply_rails
