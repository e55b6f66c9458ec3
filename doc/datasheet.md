# Haulo datasheet

Haulo is a 2.44 GHz LC voltage-controlled oscillator macro on SKY130 for the
local oscillator of a 2.4 GHz radio's PLL. It covers 2.38 to 2.50 GHz at every
corner in four overlapping coarse bands, each tuned by a varactor over vtune.
You select the band with two pins (or let the band-selection logic count the
divided output and pick it), close your PLL on vtune, and take the buffered
outputs into your CML divider. Nothing is trimmed, so every figure below is
untrimmed.

The core (cross-coupled pair, varactors with their bias string, fixed
capacitor, band bank and tail) and the source-follower buffer are drawn and
extracted, and the macro, haulo_macro, joins them and brings every port to a pin
at its edge. The inductor is a lumped model of 2 x 2.0 nH with a Q of 10 at
2.44 GHz, and you place it outside the macro (Integration, below). Your
divider's input pair is the buffer's load in every bench.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vtune | analog in | 0.2 V to vdd - 0.2 V, from your loop filter |
| band0, band1 | digital in | 1.8 V CMOS pins. A set bit adds capacitance, so code 00 is the highest band and 11 the lowest |
| en | digital in | 1.8 V CMOS pin. Oscillation starts from its rising edge with no initial condition, and every current stops when it is low |
| tp, tn | analog out | the differential tank |
| outp, outn | analog out | buffered outputs, sized to drive a CML divider's input pair |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| vtune | 0.2 V to vdd - 0.2 V |
| vtune source | your loop filter; the benches use 10 kohm with 5 pF to vss |
| Logic pins | driven from a supply that follows vdd, through 1 kohm with 100 ps edges in the benches |
| Load on outp, outn | a CML divider's input pair (nfet_01v8_lvt, AC-coupled, 0.4 mA tail), on its own supply |
| Inductor | 2 x 2.0 nH from vdd, 3.07 ohm series each (Q 10 at 2.44 GHz), 20 fF to vss at each end |

The benches run at five corners: tt_027C_1v80, ss_n40C_1v62 and ss_085C_1v62
(slow devices, high res and cap), ff_n40C_1v98 (fast, low res and cap) and
ff_085C_1v98 (fast devices against high res and cap, where the top of band 00
is lowest).

## Results at every corner

Each figure below names the run that made it and what it simulates. "Extracted"
means vco_core and out_buf as drawn by `layout/vco_core.py` and
`layout/out_buf.py` and extracted (capacitance only, fingers merged), joined as in
haulo_macro through the tank rails' and supply paths' resistance, with the
inductor's model and the bench-side divider, which keeps estimated wire loads.
The sign-off tool labels these rows "on the schematic" because the inductor and
the divider are models. The figures come from `signoff run signoff/haulo.toml`,
which `make test` ran in `.ci/run` on a clean clone on 2026-12-26.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v62 | ss_085C_1v62 | ff_n40C_1v98 | ff_085C_1v98 |
|---|---|---|---|---|---|---|
| Lowest frequency of the bands, GHz | at most 2.38 | 2.2617 | 2.1849 | 2.1740 | 2.3264 | 2.1572 |
| Highest frequency of the bands, GHz | at least 2.50 | 2.6264 | 2.5514 | 2.5350 | 2.6888 | 2.5207 |
| Least overlap of adjacent bands, % | at least 20 | 46.2 | 25.3 | 27.5 | 57.5 | 42.1 |
| Largest KVCO, MHz/V | at most 250 | 145.7 | 145.2 | 138.5 | 145.5 | 124.0 |
| Least KVCO, MHz/V | at least 0 | 31.1 | 12.6 | 34.4 | 36.8 | 20.8 |
| Start-up to 0.8 Vppd, ns | at most 200 | 51.9 | 73.6 | 72.7 | 37.3 | 64.8 |
| Tank swing at 200 ns, Vppd | at least 0.8 | 2.04 | 1.46 | 1.28 | 2.88 | 1.85 |
| Buffered swing into the divider, Vppd | at least 0.5 | 1.74 | 1.16 | 1.03 | 2.52 | 1.61 |
| Phase noise at 1 MHz, cycle-averaged estimate, dBc/Hz | at most -110 | -118.1 | -119.3 | -116.5 | -120.4 | -117.5 |
| Model against transistors, worst band, % | at most 1 | 0.251 | 0.247 | 0.244 | 0.261 | 0.269 |
| Supply power, buffer included, mW | at most 15 | 8.62 | | | | |

These rows leave out the wires that join the core to the buffer inside the
macro (What was not run). The top of band 00 is held again on the macro's own
extraction, with those wires, at ff_085C_1v98, where it is lowest: 2.5108 GHz,
against at least 2.50 GHz (the own row macro_f_high_ff_hot, tuning run of
`signoff run signoff/haulo_macro.toml` in the same `make test`). With slow devices
against low res and cap at 1.62 V and -40 C, a crossing of the ranges outside the
corners, the bottom of band 11 is 2.3671 GHz on the macro's extraction, against
at most 2.38 GHz (a tuning run made outside CI, not kept in runs/).

The mismatch rows run 30 fixed-seed samples at both slow corners.

| Row | Limit | ss_n40C_1v62, least of 30 | ss_085C_1v62, least of 30 |
|---|---|---|---|
| Tank swing at 200 ns, Vppd | at least 0.8 | 1.456 (sample 17) | 1.276 (sample 7) |
| Negative-conductance margin, worst band | at least 2 | 3.47 (sample 18) | 2.64 (sample 7) |

The overlap stretch row is missed, 25.3% against 30% at ss_n40C_1v62; the phase
noise stretch row, -118 dBc/Hz at typical, is met at -118.1. With en low the IP
draws 5.3 nA at typical (power run, off_na).

The project also holds its own bounds on bench figures, as its own rows in
`signoff/haulo.toml`, judged in the same run at every corner and, for the
start-up rows, again in 30 mismatch samples at both slow corners:

| Own row | Bound | Typical | Worst | Where |
|---|---|---|---|---|
| Thin-oxide stress, V | at most 1.95 | 2.032, missed | 2.395, missed | ff_n40C_1v98 |
| Steady stress less start-up stress, V | at least 0 | 0.054 | 0.021 | ss_085C_1v62 sample 8 |
| Divider tail Vds, V | at least 0.2 | 0.603 | 0.433 | ss_n40C_1v62 sample 10 |
| Frequency within 0.1% after en, ns | at most 150 | 101.2 | 119.7 | ss_085C_1v62 sample 9 |
| Settling after a band change, ns | at most 80 | 6.3 | 23.4 | ss_n40C_1v62 sample 18 |
| Swing kept through a band change, Vppd | at least 0.8 | 2.16 | 1.25 | ss_085C_1v62 sample 3 |
| Least slope at both ends of each band, MHz/V | at least 20 | 31.1 | 12.6, out of reach | ss_n40C_1v62 |
| Least drop of the resonance from one band code to the next, MHz | at least 20 | 61.8 | 59.6 | ff_n40C_1v98 |
| Negative-conductance margin, 30 samples | at least 2.4 | not run | 2.64 | ss_085C_1v62 sample 7 |
| Band selection's least margin, vtune 50 mV either side, counts | at least 1 | 4.86 (all corners) | 4.86 | ss_n40C_1v62, 50 mV high |
| Model's largest KVCO error, % | at most 10 | 2.67 | 8.66 | ss_n40C_1v62 |
| Model's largest supply-pushing error, % | at most 20 | 4.33 | 15.99 | ss_085C_1v62 |

The stress row and the end-slope row are missed; the sections on device stress
and tuning below say why, and signoff/pending lists both.

## Tuning

![Frequency against vtune](tuning.png)

![KVCO against vtune](kvco.png)

The plots come from `make record` (runs/tuning_sweep.csv, extracted core), which
was made before the buffer was drawn and not run again: one transient a band with
vtune ramped over 0.6 us, frequency read against the vtune pin's own voltage, each
point a straight-line fit over a 50 mV window. The grey stripe is the 2.38 to
2.50 GHz that the union must cover. At typical the bands are as below. The two
frequency columns are from that record. The KVCO columns are from the tuning run
of `signoff run signoff/haulo.toml`, with both drawn leaves extracted, which fits
its lines over the same 50 mV windows.

| Band | Frequency at 0.225 V, GHz (record) | Frequency at 1.575 V, GHz (record) | Least KVCO, MHz/V | Largest KVCO, MHz/V |
|---|---|---|---|---|
| 00 | 2.4490 | 2.6124 | 61.5 | 145.7 |
| 01 | 2.3805 | 2.5269 | 51.4 | 128.7 |
| 10 | 2.3158 | 2.4484 | 37.4 | 116.0 |
| 11 | 2.2543 | 2.3781 | 31.1 | 115.0 |

In the plots KVCO peaks between vtune 0.45 and 1.3 V, by band and corner, and
falls toward the top of the range, where segment 3's transition ends. In the
tuning run the least slope at ss_n40C_1v62 is 12.6 MHz/V, in band 01 and in
band 00 alike, so your PLL's loop gain changes by about ten times across
either band. Keep the top 0.1 V of vtune out of your lock range at slow and cold,
or let the band selection place the target near mid vtune. The project's own row
of at least 20 MHz/V at both ends of every band is missed there and stands as out
of reach with this topology (the design failure notes, Flat top of vtune at slow
and cold).

## Start-up

Oscillation starts from the rising edge of en, with no initial condition, from
the tank's thermal noise alone. The var_bias taps charge first, and the tail
switches on about 40 ns later, so the varactor gates have settled before the
swing grows. The tank reaches 0.8 Vppd within 75 ns at every corner and in
every mismatch sample, the frequency is within 0.1% of its final value within
120 ns, and a band change while running settles within 24 ns (startup run of
`signoff run signoff/haulo.toml`, both drawn leaves extracted, 30 samples at each
slow corner: worst 74.75 ns at ss_n40C_1v62 sample 27, 119.7 ns at ss_085C_1v62
sample 9 and 23.4 ns at ss_n40C_1v62 sample 18). en low for 50 ns followed by a
new edge starts again the same way. The tail carries 3.39 mA on average while
oscillating at typical and 4.56 mA at ff_n40C_1v98, 0.080 mA per um of its
resistor's width. On a 1 us ramp of vdd, the divider's supply and en from 0 to
1.62 V, the oscillator starts once vdd reaches 1.22 V at ss_n40C_1v62 and 1.29 V
at ss_085C_1v62 (runs/modes.md, `make modes`, extracted core, made before the
buffer was drawn).

![Start-up over 200 mismatch samples](startup.png)

`make record` runs the whole startup bench in 200 mismatch samples at each slow
corner at 1.62 V (runs/startup_200.md, extracted core). That record and its plot
were made before the tail's ten legs, the 8.5 um band units and the drawn buffer
and were not run again. The figures of the 30-sample rows above are the current
ones. Every one of its 400 samples ran and held every bound of its figures:

| Figure | ss_n40C_1v62, worst of 200 | ss_085C_1v62, worst of 200 | Bound |
|---|---|---|---|
| Start-up to 0.8 Vppd, ns | 75.84 | 74.92 | at most 200 |
| Tank swing at 200 ns, Vppd | 1.362 | 1.214 | at least 0.8 |
| Buffered swing, Vppd | 1.256 | 1.100 | at least 0.5 |
| Divider tail Vds, V | 0.409 | 0.454 | at least 0.2 (own row) |
| Thin-oxide stress, V | 1.721 | 1.704 | at most 1.95 (own row) |
| Settling after a band change, ns | 15.55 | 17.18 | at most 80 (own row) |

The record took 3462 s of wall time for the start-up samples, on 8 cores shared
with other work; the tuning sweep, made again, took 977 s.

## Phase noise

The phase noise is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so `scripts/pn.py` combines a Leeson term,
L = 10 log10[(2FkT / Ps) (f0 / (2 QL df))^2], with an FM term, K^2 Sv / (2 df^2).
Ps comes from the swing of a 100 ns transient, QL and the tank's loss G from the
extracted tank's .ac admittance, and Sv from .noise at the varactor gates and
the var_bias taps. Each band is taken at its steepest small-signal KVCO and at
both ends of vtune. The noise of your loop filter belongs to your PLL and is
left out. Two estimates are printed at each point:

- Cycle-averaged, the one the phase-noise row takes. The bench holds the tank's
  differential voltage at A cos theta, around the steady common mode, through DC
  feeds that are open at the carrier (1 kH, and 1 Gohm switched to 1 mohm), at
  37 points of half a cycle, and reads the pair's and tail's noise current from
  .noise at each. pn.py weights each by 2 sin^2 theta, the tank's sensitivity to
  a current at that phase, and averages over the cycle; F is that average plus
  the tank's own noise, over 4kTG. The FM term takes the large-signal KVCO, from
  transients of the oscillator itself a vtune step either side of the point.
- Balanced-point, a bound: F from .noise at the balanced bias point, where the
  pair's noise is gamma times its full small-signal gm, and the FM term with the
  small-signal KVCO. This overstates both terms.

At typical (phase_noise run of `signoff run signoff/haulo.toml`, both drawn leaves
extracted), each total in dBc/Hz at 1 MHz:

| Point | f0, GHz | Swing, Vppd | QL | F, cycle / balanced | K, MHz/V, large / small | Leeson, cycle | FM, cycle | Total, cycle | Limited by | Total, balanced |
|---|---|---|---|---|---|---|---|---|---|---|
| band 11, vtune 0.2 V | 2.2313 | 2.03 | 6.07 | 2.28 / 7.52 | 40.6 / 54.7 | -123.6 | -130.1 | -122.7 | Leeson | -117.9 |
| band 11, steepest (1.075 V) | 2.3395 | 2.19 | 6.14 | 2.29 / 7.90 | 112.7 / 162.7 | -123.7 | -121.2 | -119.3 | FM | -115.2 |
| band 10, steepest (1.075 V) | 2.4109 | 2.27 | 6.26 | 2.33 / 8.25 | 114.5 / 177.9 | -123.7 | -121.1 | -119.2 | FM | -114.7 |
| band 01, steepest (1.075 V) | 2.4889 | 2.38 | 6.40 | 2.36 / 8.65 | 123.9 / 195.3 | -123.7 | -120.4 | -118.7 | FM | -114.2 |
| band 00, steepest (1.075 V) | 2.5753 | 2.53 | 6.58 | 2.40 / 9.12 | 137.5 / 216.1 | -123.8 | -119.5 | -118.1 | FM | -113.6 |
| band 00, vtune 1.6 V | 2.6168 | 2.60 | 6.60 | 2.40 / 9.28 | 65.6 / 3.4 | -123.9 | -125.9 | -121.8 | Leeson | -118.0 |

The FM term is mostly the 10 kohm varactor gate resistors' noise (about 3.5 dB
above the taps'), and it limits wherever KVCO is steep, except in bands 10 and 01
at ss_085C_1v62, where the Leeson term is the larger by less than 1 dB. It also
limits at the top of band 00 at ff_n40C_1v98, where the large-signal KVCO is
still 88 MHz/V. Over the corners the worst cycle-averaged estimate is
-116.51 dBc/Hz at ss_085C_1v62 (band 11 at its steepest point) and the worst
balanced-point bound -112.92 dBc/Hz at the same corner:

| Corner | Cycle-averaged, dBc/Hz | At | F there | Balanced-point bound, dBc/Hz |
|---|---|---|---|---|
| tt_027C_1v80 | -118.13 | band 00, steepest | 2.40 | -113.61 |
| ss_n40C_1v62 | -119.27 | band 11, steepest | 2.10 | -113.55 |
| ss_085C_1v62 | -116.51 | band 11, steepest | 2.53 | -112.92 |
| ff_n40C_1v98 | -120.40 | band 00, steepest | 1.96 | -113.75 |
| ff_085C_1v98 | -117.51 | band 00, steepest | 2.53 | -113.50 |

A hand class-B figure for band 11 at vtune 0.2 V, with this run's inputs: the
swing's peak A = 1.015 V on the tank's loss G = 2.862 mS gives Ps = A^2 G / 2 =
1.47 mW, and f0 / (2 QL df) = 2.2313 GHz / (2 x 6.07 x 1 MHz) = 184. With the
class-B pair's F near 1 + gamma (Rael and Abidi; Hajimiri and Lee), and gamma
between 1 and 2 for short channels, the Leeson term is -124.2 to -122.4 dBc/Hz.
The cycle-averaged estimate, -123.6 with F 2.28, lies inside that range; the
balanced-point F of 7.52 gives -118.4, about 5 dB high, as the same arithmetic
with that F reproduces.

## Supply pushing

The var_bias taps are fixed fractions of vdd and the tail current follows vdd
through its resistor, so the frequency moves with the supply. `make record`
measures the pushing from the tuning curves at 1.62, 1.8 and 1.98 V with tt
devices at 27 C (runs/pushing.md, extracted core). Each cell gives df/dvdd in
MHz/V from 1.62 to 1.8 V and from 1.8 to 1.98 V:

| Band | vtune 0.3 V | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V |
|---|---|---|---|---|---|---|
| 00 | -109 / -87 | -144 / -114 | -169 / -142 | -177 / -156 | -177 / -164 | -163 / -168 |
| 01 | -99 / -80 | -130 / -104 | -147 / -128 | -151 / -137 | -151 / -144 | -134 / -147 |
| 10 | -85 / -70 | -112 / -93 | -123 / -112 | -129 / -119 | -132 / -128 | -112 / -130 |
| 11 | -70 / -60 | -93 / -80 | -104 / -96 | -116 / -106 | -120 / -117 | -99 / -118 |

The steepest pushing is -177 MHz/V (band 00 at vtune 0.9 to 1.1 V), about as
large as KVCO itself. The taps' 0.25 pF bypasses against the string's few
kilohms form a pole of a few hundred megahertz, so the pushing at 1 MHz is the
static figure above. Supply noise of 25 nV/rtHz at 1 MHz alone gives
-110 dBc/Hz there, and 1 mV of ripple at 1 MHz gives spurs at -21 dBc. Feed vdd
from a regulator whose noise at 1 MHz stays well below 25 nV/rtHz (for example
8 nV/rtHz, 10 dB below the limit), and keep ripple at 1 MHz below 0.1 mV for
spurs under -40 dBc. The model follows this pushing within 15.99% (Model, below).

## Device stress

The startup bench prints the largest |Vgs|, |Vgd| and |Vds| of every thin-oxide
device whose terminals are not vdd itself, over the steady swing (stress_v), by
class, the worst over the bench's three runs. The kit rates these devices at
1.95 V. At each corner (startup run of the CI run above, both drawn leaves extracted):

| Class | tt_027C_1v80 | ss_n40C_1v62 | ss_085C_1v62 | ff_n40C_1v98 | ff_085C_1v98 |
|---|---|---|---|---|---|
| Pair, V | 1.34 | 1.09 | 1.03 | 1.75 | 1.26 |
| Varactors, V | 2.03 | 1.71 | 1.68 | 2.39 | 2.19 |
| Band switches, V | 1.46 | 0.95 | 1.15 | 1.78 | 1.52 |
| Logic, V | 1.13 | 0.94 | 0.98 | 1.15 | 1.20 |
| Buffer, V | 1.64 | 1.28 | 1.26 | 1.89 | 1.79 |
| Worst, stress_v | 2.03 | 1.71 | 1.68 | 2.39 | 2.19 |

The varactor of segment 3, whose gate sits near vdd to keep the top of vtune
alive, exceeds the rating at typical and at both fast corners. This is open (the
project's stress row, on the pending list, with three attempts recorded in
the design failure notes). The buffer's current sinks reached 1.959 V at
ff_n40C_1v98 before each got a 92 ohm drain resistor, and reach 1.89 V now
(Buffer sinks above 1.95 V in the design failure notes). Devices with a terminal
on vdd see vdd itself, 1.98 V at the top of the supply range.

## Model

model/haulo_vco.sv is a real-number SystemVerilog model of the whole macro,
with the ports of haulo_vco (vtune and vdd as real inputs). You can use it in a
PLL simulation in place of the transistors. Its frequency is

f = 1 / (2 pi sqrt(L C)) x sqrt(1 - R^2 C / L) x (1 - (8 h3^2 + 24 h5^2) / 2),

where C is the sum of the fixed capacitor, the tank's parasitic capacitance
(pair, buffer, inductor and the core's and buffer's extracted wiring), the band
units on and off for the code, and the varactor's large-signal capacitance at
vtune and the swing. The second factor puts the inductor's series loss R into L, and the last
is the shift from the swing's third and fifth harmonics. The swing is the
amplitude at which the core's large-signal conductance cancels the tank's loss,
scaled with the tail current, which follows vdd through the tail resistor.
Each of the three varactor segments follows its own var_bias tap, a fixed
fraction of vdd, so the model's supply pushing comes through the taps and the
tail as the circuit's does. Start-up is the
tail's delay after en, then growth from the tank's thermal noise at the rate
that the small-signal conductance sets. Its parameters are read from a file
named by `+haulo_params=PATH`, and the parameter STEPS sets how many output
samples make one period (8 by default).

The model bench (`scripts/model_bench.py`, the `model` bench of
`signoff/haulo.toml`) sets these parameters at each corner from block runs at
that corner: one band unit on and off, each varactor segment with var_bias over
vtune, swing and the supply, and the extracted core and buffer with the divider
load and the inductor, driven at the model's own frequency and swing along each
band's tuning range and, in bands 00 and 11, at 1.62, 1.8 and 1.98 V. That drive
is read in three passes, each where the pass before left the model. The bench
then runs the model in Icarus and the whole oscillator in ngspice in each band:
at mid vtune, at seven vtune points for KVCO, and in bands 00 and 11 at the three
supplies with vtune at 0.9 V for the pushing. model/params holds the parameters
of the five corners, written by `make model-params` from the same bench.

| Corner | Band 00, % | Band 01, % | Band 10, % | Band 11, % | Worst, % | KVCO, worst, % | Pushing, worst, % |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | -0.195 | -0.232 | -0.251 | -0.196 | 0.251 | 2.67 | 4.33 |
| ss_n40C_1v62 | -0.084 | -0.242 | -0.247 | -0.119 | 0.247 | 8.66 | 14.87 |
| ss_085C_1v62 | -0.119 | -0.215 | -0.244 | -0.111 | 0.244 | 6.60 | 15.99 |
| ff_n40C_1v98 | -0.252 | -0.250 | -0.261 | -0.237 | 0.261 | 2.11 | 3.30 |
| ff_085C_1v98 | -0.192 | -0.264 | -0.269 | -0.176 | 0.269 | 3.28 | 8.19 |

The band columns give the model's frequency less the transistors', at mid
vtune, in percent of the transistors' (model_agreement, at most 1%). The KVCO
column is the largest error of the model's KVCO against the transistors' over
seven vtune points of every band (the own row model_kvco, at most 10%), and the
pushing column the largest error of its supply pushing from 1.62 to 1.98 V at
vtune 0.9 V in bands 00 and 11 (model_pushing, at most 20%). All come from the
model run of `signoff run signoff/haulo.toml`, with both drawn leaves extracted.
The model's swing is within about 3% of the transistors'. Budget your loop gain
with the KVCO error in mind at slow and cold, where it is largest.

## Band selection

rtl/band_select.sv picks the band for you by counting. Hold vtune at its
midpoint, give the target count, and pulse start. It counts the edges of your
prescaler's output (the VCO divided by 16) over WINDOW reference cycles, 1 MHz a
count at 32 MHz. It counts band 10 first to decide bit 1, then the band either
side of the target to decide bit 0, and where the target lies between two bands'
counts it keeps the one whose range is more likely to hold it. Band 00 takes a
third count. After each band change it waits SETTLE reference cycles, 250 ns at
32 MHz. The frequency settles within 23.4 ns after a band change and 119.7 ns
after en in the startup run's 30 samples at each slow corner, and within 18 ns
and 126 ns in the 200-sample start-up record, which was made before the buffer
was drawn.

| Port | Direction | Description |
|---|---|---|
| clk_ref | in | reference clock, 32 MHz in the benches |
| rst_n | in | asynchronous reset, active low, released in step with clk_ref inside |
| start | in | a rising edge begins a search |
| vco_div | in | the VCO divided by 16 |
| target[15:0] | in | expected count over the window: f / 16 x WINDOW / f_ref |
| band[1:0] | out | band1 and band0 |
| done | out | high once the search ends |

| Parameter | Default | Meaning |
|---|---|---|
| WINDOW | 512 | reference cycles of counting, 16 us and 1 MHz a count at 32 MHz |
| SETTLE | 8 | reference cycles of waiting after each band change |
| SPLIT_11_10, SPLIT_10_01, SPLIT_01_00 | 17, 14, 11 | where each pair's switch lies between the lower band's count and the upper's, in 32nds |
| SPLIT_DENOMINATOR | 32 | the denominator of the three splits |

At mid vtune each band's frequency does not sit at the middle of its range,
because KVCO falls toward the top of vtune, and by how much differs from pair to
pair. So the switch between two bands lies a fixed fraction of the way from the
lower band's count to the upper's, one fraction for each pair, placed where the
centre of the two bands' overlap fell at the five corners' model parameters made
before the buffer was drawn: 0.49 to 0.62 of the way up for bands 11 and 10, 0.45
to 0.57 for 10 and 01, and 0.35 to 0.52 for 01 and 00. The centre moves with
temperature, which counts at one vtune cannot show, so each switch lies up to
13.24 MHz from its overlap's centre (at ff_085C_1v98, band_select run). A search
takes at most three windows of counting and waiting, 1563 reference cycles or
48.84 us at 32 MHz.

Hold vtune within 90 mV of vdd / 2 while the search runs. Over that range every
target inside two bands' overlap gets a band that reaches it with at least one
count, 1 MHz, to spare, at every corner's parameters. At 100 mV below the
midpoint the least margin falls to 0.04 counts, and at 110 mV below one target
at ss_085C_1v62 gets a band that cannot reach it; above the midpoint 110 mV still
keeps 2.92 counts (runs/band_hold.md, `make hold`, around the model, outside CI,
with the model parameters made before the buffer was drawn). Within 50 mV either
side the least margin is 4.86 counts, at ss_n40C_1v62 with vtune 50 mV high
(band_select run, the band_select_margin row).

The band found is right for the temperature at which the search ran. The bands'
edges move with temperature while the chosen code stays, so a band chosen at one
end of the temperature range can fail to reach a target near its edge at the
other end. Run the search again after the temperature has moved, for example at
each channel change.

The band_select bench (`scripts/band_select_bench.py`) runs the logic in Icarus
around the model with each corner's parameters, with vtune held at vdd / 2 and
50 mV either side of it, and a 32 MHz reference. It steps the target over the
whole union on a 1 MHz grid, 20 MHz beyond both ends, and 1 MHz either side of
every band edge, and fails wherever the chosen band's range at that corner does
not hold the target. A reset test in Icarus fails on any unknown output after
reset. Figures from the band_select run in `signoff run signoff/haulo.toml`,
around the model, whose parameters (model/params) come from the model bench with
both drawn leaves extracted:

| Corner | Targets inside the union | Outside it | Failures | Least margin, counts, at -50, 0 and +50 mV |
|---|---|---|---|---|
| tt_027C_1v80 | 369 | 43 | 0 | 27.28, 26.17, 21.17 |
| ss_n40C_1v62 | 367 | 42 | 0 | 11.39, 10.86, 4.86 |
| ss_085C_1v62 | 365 | 42 | 0 | 8.54, 12.54, 11.43 |
| ff_n40C_1v98 | 363 | 43 | 0 | 35.71, 42.71, 38.82 |
| ff_085C_1v98 | 363 | 41 | 0 | 12.74, 17.74, 23.74 |

The reset test finds no unknown output. `flow/band_select.sh` takes the logic
through the stock OpenROAD flow on sky130_fd_sc_hd (about 2,340 cells after
synthesis), with slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners and a 5%
derate, vco_div at 6.0 ns and clk_ref at 31.25 ns. Detailed routing ends with no
violation, the worst setup slack is 0.611 ns (slow) and the worst hold slack
0.141 ns (fast) (band_select_flow run). The flow's LVS step is not run, because
as installed it stops on a pin-count mismatch in the platform's own CDL before
it compares anything.

## Layout

The macro holds two drawn blocks, each with its own script and its own sign-off,
and a short script that joins them (Integration, below, has the macro's picture
and pins).

![vco_core layout](vco_core.png)

The core is 119.8 um by 251.5 um. The tank stack runs down the axis between two
metal 5 rails over metal 4: c_fixed as two anti-parallel halves, the three
varactor slices, the three band units, then the pair as a common centroid (ABBA
over BAAB) with dummies and a tap ring. Under the pair the tail's ten res_high_po
legs lie in one row in a single ring, with a shorted dummy leg at each end, and the
enable switch under them. var_bias and the band drivers sit beside the stack.

![out_buf layout](out_buf.png)

The buffer is 39.0 um by 53.5 um and sits above the core on the tank's axis,
with its halves mirrored about it. From the top: the vdd rail, the two followers
in isolated p-wells of one deep n-well (each body on its own output), the drain
resistors, the sinks and their mirror in one row as a common centroid (A B A B R
B A B A, A and B the two sinks and R the mirror, with a dummy at each end) under
the bias capacitor, the reference resistor, the vss rail and the enable logic.
The tank's inputs are metal 4 pads on the top edge, and metal 5 is left free.

| Supply path | Layer | Size | Current, ff_n40C_1v98 |
|---|---|---|---|
| Core vss pin | metal 4 and 5, metal 3 under its lower half | 75.6 um by 4 um under the tail switch | the tail's 4.6 mA average, sized for 6 mA |
| Core vdd pin | metal 3 to 5 | 8.4 um by 4 um on the bias string's rail | the bias string's 0.26 mA |
| Buffer vdd rail | metal 2 and 3 | 39 um by 2 um, 485 via2 | 1.7 mA, 0.8 mA a follower |
| Buffer vss rail | metal 1 and 2 | 31.8 um by 2 um, 594 via1 | 1.7 mA |
| Macro vdd strip | metal 5 | 8.4 um wide, from the core's pin to the top edge | 1.94 mA |
| Macro vss strap to the buffer | metal 5 | 12 um wide | 1.7 mA |

Every supply wire and via array is held to half the kit's average-current limits
at 90 C, and each layout script lists its paths with their widths, cuts and
squares. Capacitance-only extraction drops the wires' resistance, so it is counted
from their squares and cuts and kept in the simulated netlist: the tank rails,
0.239 ohm a side from the inductor's feed to the pair (cells/tank_rails.spice),
and the supply paths, vdd 0.61 ohm and vss 0.25 ohm (cells/supply_rails.spice).

`signoff run` checks each drawn block's DRC (the kit's KLayout deck and Magic's
full rules) and LVS in its own configuration, with one row on the block alone:
core_gm_margin in `signoff/vco_core.toml` (least 2.604 at ss_085C_1v62 sample 7
in 30 samples at each slow corner), out_buf_drive in `signoff/out_buf.toml`
(least 1.183 Vppd at ss_085C_1v62) and macro_lo_drive_tt in
`signoff/haulo_macro.toml` (1.706 Vppd at typical, with the LEF checked too),
where the own row macro_f_high_ff_hot also holds the top of band 00 on the
macro's extraction (2.5108 GHz at ff_085C_1v98), all from `make test` on a clean
clone. The pictures are made by
`make doc/vco_core.png doc/out_buf.png doc/haulo_macro.png`.

## Integration

You place haulo_macro as a hard block of 119.8 um by 309.0 um, with its abstract
in `build/layout/haulo_macro.lef` (written by `make layout`). The LEF gives the
size, every pin on its layer and an obstruction over the rest of the macro's
metal, from local interconnect to metal 5, so route over the macro on no layer.

![haulo_macro layout](haulo_macro.png)

| Pin | Layer | Pin box, um from the lower left corner | Edge | Use |
|---|---|---|---|---|
| tp | metal 5 | 0 to 36.8 by 305.0 to 309.0 | top | inductor end |
| tn | metal 5 | 38.8 to 75.6 by 305.0 to 309.0 | top | inductor end |
| vdd | metal 5 | 86.8 to 95.2 by 305.0 to 309.0 | top | supply |
| vss | metal 5 | 0 to 75.6 by 0 to 4.0 | bottom | ground |
| vtune | metal 3 | 81.6 to 82.0 by 0 to 1.0 | bottom | from your loop filter |
| en | metal 3 | 84.1 to 84.5 by 0 to 1.0 | bottom | logic |
| band0 | metal 3 | 118.8 to 119.8 by 146.6 to 147.0 | right | logic |
| band1 | metal 3 | 118.8 to 119.8 by 147.4 to 147.8 | right | logic |
| outp | metal 4 | 0 to 1.0 by 263.0 to 264.0 | left | to your divider |
| outn | metal 4 | 118.8 to 119.8 by 263.0 to 264.0 | right | to your divider |

### The inductor

Place the inductor above the macro, centred on the tank's axis at x = 37.8 um.
Land its two ends on tp and tn, which lie 2 um apart either side of the axis, and
take its centre tap to vdd. Bring the leads in straight on metal 5, as wide as the
pins and as short as you can make them. The macro's own rails from the pins to the
pair, 0.239 ohm a side, are in every simulated netlist, and your leads are not:
each 0.1 ohm of lead a side adds about 3% to the tank's series loss (6.6 ohm in
all). The inductor's model assumes a clear winding (Q of 10, 20 fF to vss at each
end), so keep other metal, diffusion and wells at least 20 um clear of its outline
and route nothing under it. That keep-out is a recommendation and was not
simulated.

### Supplies

The tank's current enters through the inductor's centre tap, and only the bias
string and the buffer draw from the vdd pin. Every current returns through the vss
pin. Currents are averages while oscillating (startup bench, `signoff run signoff/haulo.toml` in `make test`, both drawn leaves extracted, run 1 of the bench, band 11 at the bottom of vtune):

| Path | Typical | ff_n40C_1v98 | Pin width | Your feed, at least |
|---|---|---|---|---|
| Inductor centre tap (the tail) | 3.39 mA | 4.56 mA | 36.8 um a side | 1.2 um of metal 5 |
| vdd pin (bias string and buffer) | 1.41 mA | 1.94 mA | 8.4 um | 0.4 um of metal 5 |
| vss pin (all of them) | 4.80 mA | 6.51 mA | 75.6 um | 1.6 um of metal 5 |

The widths in the last column hold your feeds to half the kit's average-current
limit on metal 5 at 90 C (5.1 mA per um), with the tail taken at 6 mA as in the
core's own wiring. Feeding the pins
at their full width costs you nothing, and the supply resistance in the simulated
netlist (cells/supply_rails.spice) counts the macro's own paths only.

### Outputs

outp leaves on the left edge and outn on the right, so their wires inside the
macro differ: 31.9 fF on outp and 39.9 fF on outn in the macro's extraction
(build/extracted/haulo_macro.spice, `make layout`). Route your divider so that
the two loads match, for example by giving outp's lead about 8 fF more.

## What was not run

- No periodic steady-state or periodic noise analysis: the phase noise is the
  estimate described above, and ngspice's transient devices are silent.
- The inductor is a lumped model with a fixed Q of 10. No field solver was run,
  and its own capacitance is an estimate of 20 fF an end.
- Extraction is capacitance only. The wires' resistance is left out except the
  tank rails and the supply paths, which are counted from their squares.
- The haulo benches simulate the core's and the buffer's own extractions, joined
  by the rails' and supply paths' resistance, so the macro's joining wires are
  left out of them: they add 18.7 fF on tp, 20.5 fF on tn and 5 to 13 fF on the
  outputs in the macro's extraction. Only two rows simulate the whole macro's
  extraction: macro_lo_drive_tt, at typical, and macro_f_high_ff_hot, the top of
  band 00 at ff_085C_1v98. The divider and the route to it keep estimated wire
  loads.
- Supply pushing is static, from tuning curves at three supplies. No transient
  with ripple on vdd was run.
- Device stress is checked against the kit's 1.95 V figure only. No ageing,
  hot-carrier or electromigration model was run; the supply wires are sized
  from the kit's current-density figures by hand, in the layout script's comments.
- The tail resistor's self-heating is not simulated; its density is held at
  or below the kit's preferred 0.1 mA/um instead.
- The band-selection bench runs around the model, not the transistors, and the
  model changes frequency at once on a band change, so the logic's wait after
  each change is not exercised there. Its hold tolerance comes from sweeps around
  the model, outside CI.
- The flow's LVS and its GDS DRC of the band-selection block are not run.
- The 200-sample start-up record (runs/startup_200.md and the start-up plot)
  was made before the tail's ten legs and the 8.5 um band units and was not run
  again; the tuning sweep, the pushing, the crossings and the supply ramp were
  made again after them.

## Why the plain blocks were chosen

Only the band bank is unusual. Every other block is the plainest circuit that
meets the specification, for the reasons below.

| Block | Choice | Reason |
|---|---|---|
| vco_pair | nfet_01v8_lvt, 120 um a side, L 0.18 um | The low threshold leaves the resistor tail about 0.15 V more headroom at 1.62 V than nfet_01v8 would. Margin comes from width at the tail's own current, never from more current, because the fast corner's swing already sets the stress. The longer channel lowers gds, which is part of the tank's loss |
| vco_tail | res_high_po, about 320 ohm, behind an nfet_01v8_lvt switch | A resistor adds only thermal noise, so no bias flicker noise is up-converted into close-in phase noise as a mirror's would be. Its current follows vdd, which is part of the supply pushing below |
| vco_varactor | nfet_01v8 in inversion mode, source and drain on vtune, gate AC-coupled through cap_mim_m3_1 | The kit's thin-oxide device is modelled at every corner and in mismatch. AC coupling lets each of the three segments a side sit on its own var_bias tap, so their steep transitions are spread over vtune. The largest KVCO of a band is 1.15 to 1.50 times its mean slope in the tuning sweep (runs/tuning_sweep.csv, extracted core), where a single bias would give about twice |
| band_bank | per bit an inverter pair from vdd on the switch gate, and an inverter from the 1.0 V tap on the switch's source and drain | A full-swing gate gives the lowest on-resistance, a Q near 30 for each unit. When the switch is off its nodes sit near half of vdd, which keeps the junctions reverse-biased over the swing and the gate oxide inside its rating. Static CMOS draws no current |
| out_buf | nfet_01v8_lvt followers with their bodies on their sources, nfet_01v8 sinks from a res_high_po reference | A follower loads the tank with little more than its gate capacitance and drives the divider's input pair with a gain near 0.9. The low threshold and the tied body keep the divider's tail in saturation at slow and cold |

The equal-Q band bank is the technique that sets the design apart. Bit 1 is two
copies of the bit-0 unit, so its capacitance and switch width double and its
AC-blocking resistance halves, and every band sees the same switch Q.
