# Haulo datasheet

Haulo is a 2.44 GHz LC voltage-controlled oscillator macro on SKY130 for the
local oscillator of a 2.4 GHz radio's PLL. It covers 2.38 to 2.50 GHz at every
corner in four overlapping coarse bands, each tuned by a varactor over vtune.
You select the band with two pins (or let the band-selection logic count the
divided output and pick it), close your PLL on vtune, and take the buffered
outputs into your CML divider. Nothing is trimmed, so every figure below is
untrimmed.

The core (cross-coupled pair, varactors with their bias string, fixed
capacitor, band bank and tail) is drawn and extracted. The inductor is a lumped
model of 2 x 2.0 nH with a Q of 10 at 2.44 GHz, and you place it outside the
core. The source-follower buffer is part of the macro. Your divider's input pair
is the buffer's load in every bench.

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
means vco_core as drawn by `layout/vco_core.py` and extracted (capacitance only,
fingers merged) inside the schematic of the inductor, rails, buffer and the
bench-side divider, which are not drawn and keep estimated wire loads. The
sign-off tool labels these rows "on the schematic" for that reason. The
figures come from `signoff run signoff/haulo.toml`, which `make test` makes.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v62 | ss_085C_1v62 | ff_n40C_1v98 | ff_085C_1v98 |
|---|---|---|---|---|---|---|
| Lowest frequency of the bands, GHz | at most 2.38 | 2.2335 | 2.1585 | 2.1490 | 2.2992 | 2.1324 |
| Highest frequency of the bands, GHz | at least 2.50 | 2.6403 | 2.5794 | 2.5649 | 2.7019 | 2.5369 |
| Least overlap of adjacent bands, % | at least 20 | 38.8 | 24.8 | 27.4 | 47.7 | 35.0 |
| Largest KVCO, MHz/V | at most 250 | 154.3 | 164.7 | 157.0 | 148.5 | 130.5 |
| Least KVCO, MHz/V | at least 0 | 18.8 | 3.97 | 18.0 | 30.2 | 19.7 |
| Start-up to 0.8 Vppd, ns | at most 200 | 51.8 | 73.3 | 72.5 | 37.2 | 65.1 |
| Tank swing at 200 ns, Vppd | at least 0.8 | 1.97 | 1.37 | 1.22 | 2.80 | 1.80 |
| Buffered swing into the divider, Vppd | at least 0.5 | 1.80 | 1.27 | 1.11 | 2.52 | 1.63 |
| Phase noise at 1 MHz, estimate, dBc/Hz | at most -110 | -113.5 | -113.4 | -112.8 | -113.6 | -113.4 |
| Model against transistors, worst band, % | at most 1 | 0.240 | 0.205 | 0.173 | 0.428 | 0.251 |
| Supply power, buffer included, mW | at most 15 | 8.63 | | | | |

The mismatch rows run 30 fixed-seed samples at both slow corners.

| Row | Limit | ss_n40C_1v62, least of 30 | ss_085C_1v62, least of 30 |
|---|---|---|---|
| Tank swing at 200 ns, Vppd | at least 0.8 | 1.368 (sample 6) | 1.219 (sample 2) |
| Negative-conductance margin, worst band | at least 2 | 3.38 (sample 2) | 2.58 (sample 2) |

The stretch rows are missed: the least overlap is 24.8% against 30%, and the
phase noise at typical is -113.5 dBc/Hz against -118. With en low the IP draws
5.2 nA at typical (power run, off_na).

## Tuning

![Frequency against vtune](tuning.png)

![KVCO against vtune](kvco.png)

The plots come from `make record` (runs/tuning_sweep.csv, extracted core): one
transient a band with vtune ramped over 0.6 us, frequency read against the vtune
pin's own voltage, each point a straight-line fit over a 50 mV window. The grey
stripe is the 2.38 to 2.50 GHz that the union must cover. At typical the bands
are:

| Band | Frequency at 0.2 V, GHz | Frequency at 1.6 V, GHz | Least KVCO, MHz/V | Largest KVCO, MHz/V |
|---|---|---|---|---|
| 00 | 2.4708 | 2.6403 | 58.0 | 154.3 |
| 01 | 2.3856 | 2.5366 | 34.7 | 133.5 |
| 10 | 2.3069 | 2.4446 | 24.5 | 133.0 |
| 11 | 2.2335 | 2.3613 | 18.8 | 130.6 |

KVCO peaks near vtune 0.5 to 1.0 V and falls toward the top of the range, where
segment 3's transition ends. At ss_n40C_1v62 band 11 falls to 3.97 MHz/V at the
top, so your PLL's loop gain changes by about forty times across that band.
Keep the top 0.1 V of vtune out of your lock range at slow and cold, or let the
band selection place the target near mid vtune. The project's own goal of at
least 20 MHz/V at both ends of every band is missed there, as the design review
table records.

## Start-up

Oscillation starts from the rising edge of en, with no initial condition, from
the tank's thermal noise alone. The var_bias taps charge first, and the tail
switches on about 40 ns later, so the varactor gates have settled before the
swing grows. The tank reaches 0.8 Vppd within 75 ns at every corner (startup
row above), and the frequency is within 0.1% of its final value within 126 ns
(freq_settle_ns, 125.4 ns in the worst of the 200-sample record). A band change
while running settles within 18 ns, and en low for 50 ns followed by a new edge
starts again the same way.

![Start-up over 200 mismatch samples](startup.png)

`make record` runs the whole startup bench in 200 mismatch samples at each slow
corner at 1.62 V (runs/startup_200.md, extracted core). Every one of the 400
samples ran and held every row and goal of its figures:

| Figure | ss_n40C_1v62, worst of 200 | ss_085C_1v62, worst of 200 | Bound |
|---|---|---|---|
| Start-up to 0.8 Vppd, ns | 75.84 | 74.92 | at most 200 |
| Tank swing at 200 ns, Vppd | 1.362 | 1.214 | at least 0.8 |
| Buffered swing, Vppd | 1.256 | 1.100 | at least 0.5 |
| Divider tail Vds, V | 0.409 | 0.454 | at least 0.2 (project goal) |
| Thin-oxide stress, V | 1.721 | 1.704 | at most 1.95 (project goal) |
| Settling after a band change, ns | 15.55 | 17.18 | at most 80 (project goal) |

The record took 3462 s of wall time for the start-up samples and 596 s for the
tuning sweep, on 8 cores shared with other work.

## Phase noise

The phase noise is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so `scripts/pn.py` combines a Leeson term,
L = 10 log10[(2FkT / Ps) (f0 / (2 QL df))^2], with an FM term, K^2 Sv / (2 df^2).
Ps comes from the swing of a 100 ns transient, QL from the extracted tank's .ac
admittance, F from .noise at the balanced bias point as the total differential
noise current at the tank over that of the tank's loss alone, and Sv from
.noise at the varactor gates and the var_bias taps. Each band is taken at its
steepest small-signal KVCO and at both ends of vtune. The noise of your loop
filter belongs to your PLL and is left out. At typical (phase_noise run,
extracted core):

| Point | f0, GHz | Swing, Vppd | F | QL | K, MHz/V | Leeson | FM | Of which taps | Total, dBc/Hz |
|---|---|---|---|---|---|---|---|---|---|
| band 11, vtune 0.2 V | 2.2045 | 1.96 | 7.40 | 6.05 | 53 | -118.3 | -127.8 | -132.9 | -117.9 |
| band 11, steepest | 2.3086 | 2.10 | 7.74 | 6.10 | 156 | -118.2 | -118.4 | -123.4 | -115.3 |
| band 10, steepest | 2.3931 | 2.22 | 8.16 | 6.25 | 174 | -118.1 | -117.5 | -122.5 | -114.8 |
| band 01, steepest | 2.4873 | 2.36 | 8.65 | 6.44 | 195 | -118.0 | -116.5 | -121.5 | -114.2 |
| band 00, steepest | 2.5937 | 2.53 | 9.25 | 6.66 | 221 | -117.9 | -115.4 | -120.5 | -113.5 |
| band 00, vtune 1.6 V | 2.6363 | 2.63 | 9.41 | 6.68 | 3 | -118.0 | -151.5 | -156.5 | -118.0 |

At the steep points the FM term of the 10 kohm varactor bias resistors is as
large as the Leeson term. The worst corner is ss_085C_1v62 at -112.8 dBc/Hz.

## Supply pushing

The var_bias taps are fixed fractions of vdd and the tail current follows vdd
through its resistor, so the frequency moves with the supply. `make record`
measures the pushing from the tuning curves at 1.62, 1.8 and 1.98 V with tt
devices at 27 C (runs/pushing.md, extracted core). Each cell gives df/dvdd in
MHz/V from 1.62 to 1.8 V and from 1.8 to 1.98 V:

| Band | vtune 0.3 V | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V |
|---|---|---|---|---|---|---|
| 00 | -116 / -91 | -153 / -120 | -179 / -150 | -183 / -164 | -178 / -166 | -163 / -165 |
| 01 | -104 / -83 | -137 / -111 | -157 / -135 | -164 / -147 | -163 / -155 | -136 / -151 |
| 10 | -88 / -73 | -116 / -98 | -135 / -117 | -151 / -134 | -147 / -144 | -114 / -136 |
| 11 | -70 / -62 | -97 / -84 | -121 / -105 | -140 / -125 | -132 / -134 | -98 / -121 |

The steepest pushing is -183 MHz/V (band 00 at vtune 0.9 V), about as large as
KVCO itself. The taps' 0.25 pF bypasses against the string's few kilohms form a
pole of a few hundred megahertz, so the pushing at 1 MHz is the static figure
above. Supply noise of
24 nV/rtHz at 1 MHz alone gives -110 dBc/Hz there, and 1 mV of ripple at 1 MHz
gives spurs at -21 dBc. Feed vdd from a regulator whose noise at 1 MHz stays
well below 24 nV/rtHz (for example 8 nV/rtHz, 10 dB below the limit), and keep
ripple at 1 MHz below 0.1 mV for spurs under -40 dBc.

## Device stress

The startup bench prints the largest |Vgs|, |Vgd| and |Vds| of every thin-oxide
device whose terminals are not vdd itself, over the steady swing (stress_v), by
class, the worst over the bench's three runs. The kit rates these devices at
1.95 V. At each corner (startup run, extracted core):

| Class | tt_027C_1v80 | ss_n40C_1v62 | ss_085C_1v62 | ff_n40C_1v98 | ff_085C_1v98 |
|---|---|---|---|---|---|
| Pair, V | 1.35 | 1.10 | 1.06 | 1.76 | 1.29 |
| Varactors, V | 2.03 | 1.72 | 1.70 | 2.38 | 2.20 |
| Band switches, V | 1.46 | 0.99 | 1.22 | 1.79 | 1.53 |
| Buffer, V | 1.69 | 1.30 | 1.34 | 1.95 | 1.87 |
| Worst, stress_v | 2.03 | 1.72 | 1.70 | 2.38 | 2.20 |

The varactor of segment 3, whose gate sits near vdd to keep the top of vtune
alive, exceeds the rating at typical and at both fast corners, and the
buffer's current sinks reach 1.955 V at ff_n40C_1v98. This is open (the
project's stress goal, on the pending list, with three attempts recorded in
the design failure notes). Devices with a terminal on vdd see vdd itself, 1.98 V
at the top of the supply range.

## Model

model/haulo_vco.sv is a real-number SystemVerilog model of the whole macro,
with the ports of haulo_vco (vtune and vdd as real inputs). You can use it in a
PLL simulation in place of the transistors. Its frequency is

f = 1 / (2 pi sqrt(L C)) x sqrt(1 - R^2 C / L) x (1 - (8 h3^2 + 24 h5^2) / 2),

where C is the sum of the fixed capacitor, the tank's parasitic capacitance
(pair, buffer, inductor and the extracted core's wiring), the band units on and
off for the code, and the varactor's large-signal capacitance at vtune and the
swing. The second factor puts the inductor's series loss R into L, and the last
is the shift from the swing's third and fifth harmonics. The swing is the
amplitude at which the core's large-signal conductance cancels the tank's loss,
scaled with the tail current, which follows vdd through the tail resistor.
The varactor curve follows vdd through the var_bias taps. Start-up is the
tail's delay after en, then growth from the tank's thermal noise at the rate
that the small-signal conductance sets. Its parameters are read from a file
named by `+haulo_params=PATH`, and the parameter STEPS sets how many output
samples make one period (8 by default).

The model bench (`scripts/model_bench.py`, the `model` bench of
`signoff/haulo.toml`) sets these parameters at each corner from block runs at
that corner: one band unit on and off, the varactor with var_bias over vtune and
swing, and the extracted core with the buffer, the divider load and the
inductor, driven at code 00 and mid vtune for its parasitic capacitance and
loss. It then runs the model in Icarus and the whole oscillator in ngspice at
mid vtune in each band. model/params holds the parameters of the five corners,
written by `make model-params` from the same bench.

| Corner | Band 00, % | Band 01, % | Band 10, % | Band 11, % | Worst, % |
|---|---|---|---|---|---|
| tt_027C_1v80 | +0.002 | -0.144 | -0.239 | -0.240 | 0.240 |
| ss_n40C_1v62 | +0.093 | -0.103 | -0.185 | -0.205 | 0.205 |
| ss_085C_1v62 | +0.067 | -0.104 | -0.173 | -0.162 | 0.173 |
| ff_n40C_1v98 | -0.022 | -0.195 | -0.371 | -0.428 | 0.428 |
| ff_085C_1v98 | -0.007 | -0.192 | -0.251 | -0.245 | 0.251 |

The table gives the model's frequency less the transistors', at mid vtune, in
percent of the transistors' (model run, extracted core). The error grows by
about 0.1% for each band unit switched on, because a unit in place in the drawn
core adds 1 to 2.5 fF less than the band_unit schematic alone. The model's swing
is within about 2.5% of the transistors' and its start-up within 0.4 ns.

## Band selection

rtl/band_select.sv picks the band for you by counting. Hold vtune at its
midpoint, give the target count, and pulse start. It counts the edges of your
prescaler's output (the VCO divided by 16) over WINDOW reference cycles, decides
bit 1 and then bit 0 by successive approximation, and then counts the two bands
either side of the target and keeps the one whose range is more likely to hold
it. After each band change it waits SETTLE reference cycles, 250 ns at 32 MHz,
against 18 ns of settling in the worst start-up sample and 126 ns for the
frequency to settle after en.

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
| WINDOW | 64 | reference cycles of counting, 2 us and 8 MHz a count at 32 MHz |
| SETTLE | 8 | reference cycles of waiting after each band change |

At mid vtune each band's frequency lies near the top of its range, because
KVCO falls toward the top of vtune. The final compare therefore moves from the
lower band to the upper one a quarter of the way from the lower band's count to
the upper's, not halfway. A search takes at most four windows of counting and waiting, 293 reference cycles or about 9.2 us.

The band_select bench (`scripts/band_select_bench.py`) runs the logic in Icarus
around the model with each corner's parameters, at vtune = vdd / 2 and a 32 MHz
reference. It steps the target over the whole union in 10 MHz steps, 20 MHz
beyond both ends, and 1 MHz either side of every band edge, and fails wherever
the chosen band's range at that corner does not hold the target. A reset test in
Icarus fails on any unknown output after reset.

| Corner | Targets inside the union | Outside it | Failures | Least margin of a band switch inside its overlap, MHz |
|---|---|---|---|---|
| tt_027C_1v80 | 53 | 6 | 0 | 14.3 |
| ss_n40C_1v62 | 56 | 7 | 0 | 12.7 |
| ss_085C_1v62 | 56 | 7 | 0 | 9.3 |
| ff_n40C_1v98 | 53 | 6 | 0 | 31.5 |
| ff_085C_1v98 | 55 | 6 | 0 | 8.2 |

The reset test finds no unknown output. `flow/band_select.sh` takes the logic
through the stock OpenROAD flow on sky130_fd_sc_hd (about 1,150 cells), with
slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners and a 5% derate, vco_div at
6.0 ns and clk_ref at 31.25 ns. Detailed routing ends with no violation, the
worst setup slack is 0.549 ns (slow) and the worst hold slack 0.107 ns (fast)
(band_select_flow run). The flow's LVS step is not run, because as installed it
stops on a pin-count mismatch in the platform's own CDL before it compares
anything.

## Layout

![vco_core layout](vco_core.png)

The core is 118 um by 189 um. The tank stack runs down the axis between two
metal 5 rails over metal 4: c_fixed as two anti-parallel halves, the three
varactor slices, the three band units, then the pair as a common centroid (ABBA
over BAAB) with dummies and a tap ring, and the tail under it. var_bias and the
band drivers sit beside the stack. The rails' resistance, 0.146 ohm a side, is
counted from their squares in cells/tank_rails.spice, because capacitance-only
extraction drops it. `signoff run signoff/vco_core.toml` checks DRC and LVS and
the core's own margin (core_gm_margin, least 2.57 at ss_085C_1v62 in 30
samples). The picture is made by `make doc/vco_core.png`.

## What was not run

- No periodic steady-state or periodic noise analysis: the phase noise is the
  estimate described above, and ngspice's transient devices are silent.
- The inductor is a lumped model with a fixed Q of 10. No field solver was run,
  and its own capacitance is an estimate of 20 fF an end.
- Extraction is capacitance only. The wires' resistance is left out except the
  tank rails, which are counted from their squares.
- The buffer, the rails and the bench-side divider are not drawn; they keep
  estimated wire loads.
- Supply pushing is static, from tuning curves at three supplies. No transient
  with ripple on vdd was run.
- Device stress is checked against the kit's 1.95 V figure only. No ageing or
  hot-carrier model was run.
- The band-selection bench runs around the model, not the transistors, and the
  model changes frequency at once on a band change, so the logic's wait after
  each change is not exercised there.
- The flow's LVS and its GDS DRC of the band-selection block are not run.

## Why the plain blocks were chosen

Only the band bank is unusual. Every other block is the plainest circuit that
meets the specification, for the reasons below.

| Block | Choice | Reason |
|---|---|---|
| vco_pair | nfet_01v8_lvt, 120 um a side, L 0.18 um | The low threshold leaves the resistor tail about 0.15 V more headroom at 1.62 V than nfet_01v8 would. Margin comes from width at the tail's own current, never from more current, because the fast corner's swing already sets the stress. The longer channel lowers gds, which is part of the tank's loss |
| vco_tail | res_high_po, about 320 ohm, behind an nfet_01v8_lvt switch | A resistor adds only thermal noise, so no bias flicker noise is up-converted into close-in phase noise as a mirror's would be. Its current follows vdd, which is part of the supply pushing below |
| vco_varactor | nfet_01v8 in inversion mode, source and drain on vtune, gate AC-coupled through cap_mim_m3_1 | The kit's thin-oxide device is modelled at every corner and in mismatch. AC coupling lets each of the three segments a side sit on its own var_bias tap, so their steep transitions are spread over vtune. The largest KVCO of a band is 1.21 to 1.51 times its mean slope in the tuning sweep (runs/tuning_sweep.csv, extracted core), where a single bias would give about twice |
| band_bank | per bit an inverter pair from vdd on the switch gate, and an inverter from the 1.0 V tap on the switch's source and drain | A full-swing gate gives the lowest on-resistance, a Q near 30 for each unit. When the switch is off its nodes sit near half of vdd, which keeps the junctions reverse-biased over the swing and the gate oxide inside its rating. Static CMOS draws no current |
| out_buf | nfet_01v8_lvt followers with their bodies on their sources, nfet_01v8 sinks from a res_high_po reference | A follower loads the tank with little more than its gate capacitance and drives the divider's input pair with a gain near 0.9. The low threshold and the tied body keep the divider's tail in saturation at slow and cold |

The equal-Q band bank is the technique that sets the design apart. Bit 1 is two
copies of the bit-0 unit, so its capacitance and switch width double and its
AC-blocking resistance halves, and every band sees the same switch Q.
