* Core supply paths

.subckt supply_rails vdd vss vdd_core vss_core
* A wire estimate of the drawn core's supply paths, not a kit device, counted from the
* squares and cuts that layout/vco_core.py lists (metal 4 47 and metal 5 29 mohm a square,
* via2 and via3 3.41 ohm and via4 0.38 ohm a cut, from the kit's Magic tech file).
* vss is the tail's return: 130 via2, 125 via3 and 14 via4 under the switch, 0.08 ohm,
* and half the 75.6 um by 4 um pin on metal 4 and 5, 9.4 squares at 17.9 mohm, 0.17 ohm.
* vdd is the bias string's feed: the pin on the string's rail through 60 via2, 200 via3
* and 10 via4, 0.11 ohm, and its own 1 square, 0.02 ohm.
* The string's return, 2.3 ohm of metal 4 strap for 0.26 mA, is left out (0.6 mV).
* tc1 is the kit's metal 4 and 5 figure.
rvdd vdd vdd_core 0.13 tc1=3.4e-3
rvss vss_core vss 0.25 tc1=3.4e-3
.ends supply_rails
