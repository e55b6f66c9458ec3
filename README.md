# Haulo

Haulo is a 2.44 GHz LC voltage-controlled oscillator macro on SKY130 for the
local oscillator of a 2.4 GHz radio's PLL. An NMOS cross-coupled pair in
nfet_01v8_lvt restores the loss of a tank made of a lumped 4 nH differential
inductor, a fixed cap_mim_m3_1 capacitor, three AC-coupled nfet_01v8 varactor
segments a side for fine tuning, and an equal-Q binary band bank for four coarse
bands. A res_high_po tail sets the current, so no bias flicker noise is
up-converted. Source followers in nfet_01v8_lvt drive the input pair of a CML
divider. The macro, haulo_macro, holds the drawn core and buffer with every port
on a pin at its edge, and comes with a LEF, so you place it beside your
inductor. A real-number SystemVerilog model stands in for the transistors in a
PLL simulation, and synthesisable band-selection logic picks the band by
counting the divided output. The datasheet (doc/datasheet.md) is the user's
guide.

```
 vdd ─────┬──────────────────────────────────────────┐
   ind_tank (2 x 2.0 nH, Q 10), outside the macro    │
   tank_rails (0.239 ohm a side, from their squares) │
          │                                          │
 ┌─ haulo_macro (drawn, with LEF) ───────────────────┼───────────────────────┐
 │    tp ─┴─ tn                                      │                       │
 │  ┌─ vco_core (drawn) ─────────────────────────┐  ┌┴─ out_buf (drawn) ──┐  │
 │  │ vco_pair      lvt pair, ABBA over BAAB     ├──┤ lvt followers,      ├──┼── outp, outn ──► cml_div_load
 │  │ vco_varactor  3 segments a side, var_bias  │  │ res_high_po mirror  │  │                  (testbench side)
 │  │ c_fixed       two anti-parallel MIM halves │  └─────────────────────┘  │
 │  │ band_bank     band0, band1, on vboff       │                           │
 │  │ vco_tail      res_high_po legs, en switch  │                           │
 │  └────────────────────────────────────────────┘                           │
 └── vtune, band0, band1, en, vdd, vss ──────────────────────────────────────┘
```

A set band bit adds capacitance, so code 00 is the highest band and 11 the
lowest. Bit 1 is two copies of the bit-0 unit, so its capacitance and switch
width double and its AC-blocking resistance halves, and every band sees the
same switch Q. When en rises, the var_bias taps charge from vss and the tail
follows about 40 ns later, so the varactor gates are settled before the swing
grows.

## Results

The figures below come from one `signoff run signoff/haulo.toml`, run by
`make test` in `.ci/run` on a clean clone, on 2026-12-26. Every bench simulates
vco_core and out_buf as drawn by `layout/vco_core.py` and `layout/out_buf.py` and
extracted in the same run, with parasitic capacitance and their parallel fingers
merged, joined as in haulo_macro, with the tank rails' and supply paths'
resistance counted from their squares. The inductor and the bench-side divider
are models, so signoff's table labels each row "on the schematic". The macro's
joining wires are not in these netlists (the datasheet's What was not run). The
model rows compare the model with the whole oscillator on the same netlists.

| Row | Limit | Typical, tt 1.8 V 27 C | Worst corner | Worst |
|---|---|---|---|---|
| Lowest frequency of the bands, GHz | at most 2.38 | 2.262 | ff_n40C_1v98 | 2.326 |
| Highest frequency of the bands, GHz | at least 2.50 | 2.626 | ff_085C_1v98 | 2.521 |
| Least overlap of adjacent bands, % | at least 20 | 46.2 | ss_n40C_1v62 | 25.3 |
| Largest KVCO, MHz/V | at most 250 | 145.7 | tt_027C_1v80 | 145.7 |
| Least KVCO, MHz/V | at least 0 | 31.1 | ss_n40C_1v62 | 12.6 |
| Start-up to 0.8 Vppd, ns | at most 200 | 51.9 | ss_n40C_1v62 | 73.6 |
| Tank swing at 200 ns, Vppd | at least 0.8 | 2.04 | ss_085C_1v62 | 1.28 |
| Buffered swing into the divider, Vppd | at least 0.5 | 1.74 | ss_085C_1v62 | 1.03 |
| Tank swing at 200 ns, 30 mismatch samples, Vppd | at least 0.8 | not a row | ss_085C_1v62 sample 7 | 1.28 |
| Negative-conductance margin, 30 mismatch samples | at least 2 | not a row | ss_085C_1v62 sample 7 | 2.64 |
| Phase noise at 1 MHz, cycle-averaged estimate, dBc/Hz | at most -110 | -118.1 | ss_085C_1v62 | -116.5 |
| Supply power, buffer included, mW | at most 15 | 8.62 | typical only | 8.62 |
| Model against transistors at mid vtune, worst band, % | at most 1 | 0.251 | ff_085C_1v98 | 0.269 |
| Band selection bench around the model, failures | 0 | 0 | every corner's parameters, vtune at and 50 mV either side of its midpoint | 0 |
| Band selection reset test, unknown outputs | 0 | 0 | one run | 0 |
| Band selection routing violations | 0 | not a corner row | flow | 0 |
| Band selection setup slack, ns | at least 0 | not a corner row | slow, 5% derate | 0.611 |
| Band selection hold slack, ns | at least 0 | not a corner row | fast, 5% derate | 0.141 |

The corners are tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ff_n40C_1v98 and
ff_085C_1v98 (fast devices against high res and cap). With the wires that join
the core to the buffer inside the macro counted, the top of band 00 at
ff_085C_1v98 is 2.5108 GHz, 0.4% above 2.50 GHz (the own row macro_f_high_ff_hot,
tuning bench on the macro's extraction). At the crossing of slow devices with low
res and cap at 1.62 V and -40 C, the bottom of band 11 is 2.3671 GHz, 0.5% below
2.38 GHz, in a tuning run on the macro's extraction made outside CI and not kept
in runs/ (the design failure notes, Top of band 00 lost to the macro's joining
wires). The
overlap stretch row is missed: 25.3% against 30%. The phase-noise stretch row,
-118 dBc/Hz at typical, is met at -118.1.

The phase noise is an estimate: a Leeson expression with F averaged over the
cycle from .noise at 37 points of the swing, the tank's loss and capacitance
from .ac and the swing of a 100 ns transient, plus an FM term for the noise of
the varactor bias resistors and the var_bias taps with the oscillator's
large-signal KVCO, taken in each band at its steepest point and at both ends of
vtune. The balanced-point estimate, a bound, is printed beside it: -113.6 dBc/Hz
at typical, -112.9 at worst (ss_085C_1v62). The PLL's loop filter is left out.

The project holds its own bounds on bench figures as its own rows in
`signoff/haulo.toml`, judged in the same run at every corner, and the start-up
rows again in 30 mismatch samples at both slow corners:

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

The stress comes from varactor segment 3, whose gate sits near vdd to keep the
top of vtune alive; it stays on the pending list until its tap is limited from
vtune. The buffer's current sinks, at 1.959 V before, reach 1.891 V at
ff_n40C_1v98 with their drain resistors. The
least slope at the top of vtune at slow and cold is out of reach with this
topology: the design failure notes give the analysis, and runs/end_slope/ the
three attempts' records; it is 12.6 MHz/V there, and was 13.8 MHz/V before the
buffer was drawn. With en low the IP draws 5.3 nA at typical (power run, off_na).

Four planted faults are each caught in the same run: the tail resistor at ten
times its length (gm_margin), the second bit-1 unit's gate on the bit-0 driver
(band_order), a varactor bias resistor drawn to the wrong tap (LVS of
vco_core) and a successive-approximation step that keeps the wrong bit
(band_select_bench).

What is not met is listed in `signoff/pending`, which CI prints.

## Layout

![haulo_macro layout](doc/haulo_macro.png)

The macro is 119.8 um by 309.0 um. The core fills the lower 251.5 um, and the
buffer sits above it on the tank's axis, its followers mirrored about it. The
tank rails carry tp and tn up beside the buffer on metal 5 to the inductor's feed
on the top edge, and each rail drops one via4 onto the buffer's input. The vdd
pin is the top of an 8.4 um metal 5 strip that also feeds the buffer's rail, and
the vss pin is the core's 75.6 um metal 5 pin, extended to the bottom edge, with a
12 um metal 5 strap up to the buffer. `make layout` draws the macro with
`layout/haulo_macro.py`, writes its abstract to `build/layout/haulo_macro.lef`
and extracts it. The picture is made by `make doc/haulo_macro.png`.

Pins are in um from the macro's lower left corner.

| Port | Layer | x | y | Edge |
|---|---|---|---|---|
| tp | metal 5 | 0 to 36.8 | 305.0 to 309.0 | top |
| tn | metal 5 | 38.8 to 75.6 | 305.0 to 309.0 | top |
| vdd | metal 5 | 86.8 to 95.2 | 305.0 to 309.0 | top |
| vss | metal 5 | 0 to 75.6 | 0 to 4.0 | bottom |
| vtune | metal 3 | 81.6 to 82.0 | 0 to 1.0 | bottom |
| en | metal 3 | 84.1 to 84.5 | 0 to 1.0 | bottom |
| band0 | metal 3 | 118.8 to 119.8 | 146.6 to 147.0 | right |
| band1 | metal 3 | 118.8 to 119.8 | 147.4 to 147.8 | right |
| outp | metal 4 | 0 to 1.0 | 263.0 to 264.0 | left |
| outn | metal 4 | 118.8 to 119.8 | 263.0 to 264.0 | right |

The inductor joins the macro at the top edge: land its two ends on tp and tn,
which lie 2 um apart either side of the tank's axis (x = 37.8 um), with straight
metal 5 leads as wide as the pins, and take its centre tap to vdd. The rails
inside the macro, 0.239 ohm a side, are in the simulated netlist, and your leads
are not. The datasheet's Integration section gives the keep-out and the supply
widths.

The core (`layout/vco_core.py`, 119.8 um by 251.5 um) stacks the tank down the
axis between two metal 5 rails: c_fixed, the three varactor slices, the band
units, then the pair as a common centroid (ABBA over BAAB) with dummies and a tap
ring, and the tail's ten resistor legs under it in one row with a dummy at each
end. var_bias and the band drivers sit beside the stack. The buffer
(`layout/out_buf.py`, 39.0 um by 53.5 um) holds the followers in two isolated
p-wells of one deep n-well, the drain resistors under them, and the sinks and
their mirror in one row as a common centroid (A B A B R B A B A, with a dummy at
each end) under the bias capacitor.

Each drawn block has its own configuration: `signoff/vco_core.toml` (DRC, LVS
and core_gm_margin on the extracted core with the inductor's model, 30 samples at
both slow corners), `signoff/out_buf.toml` (DRC, LVS and out_buf_drive on the
extracted buffer at the five corners) and `signoff/haulo_macro.toml` (DRC, LVS,
the LEF, macro_lo_drive_tt, the startup bench on the macro's extraction at
typical, and the own row macro_f_high_ff_hot, the tuning bench's top of band 00
on the macro's extraction at ff_085C_1v98, at least 2.50 GHz). In `make test`
from a clean clone of this version, all three end in SIGNOFF PASS: the least
buffered swing on the drawn buffer is 1.183 Vppd (out_buf_drive, ss_085C_1v62), the
macro gives 1.706 Vppd at typical (macro_lo_drive_tt) and 2.5108 GHz at the top of
band 00 (macro_f_high_ff_hot), and the core's least margin is 2.604
(core_gm_margin, ss_085C_1v62 sample 7).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vtune | analog in | 0.2 V to vdd - 0.2 V, through the loop filter's impedance |
| band0, band1 | digital in | 1.8 V pins, code 00 is the highest band |
| en | digital in | 1.8 V pin; oscillation starts from its rising edge and every current stops when it is low |
| tp, tn | analog out | differential tank |
| outp, outn | analog out | buffered outputs into the divider's input pair |

## Use

You need ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD
with its flow scripts under `FLOW_HOME`, the sky130A kit under `PDK_ROOT`,
Python 3 with NumPy and pytest, a Python with the klayout module in
`PYTHON_EXE`, and `signoff`, the project's sign-off tool, which judges the
benches, the layout and the planted faults against the specification's limits.
Only a last line of `SIGNOFF PASS` from `signoff run` means signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

To draw and extract the core, the buffer and the macro, run every bench at the
typical corner side by side, one single-thread run a core, and print the table of
results:

```
make
```

From a clean clone on 8 cores, `make` took 520 s (2026-12-26), and its typical
figures equal those of the results above. It prints the table and the open items
even when a row is missed, and it exits non-zero while one is: today the stress
row, which is on the pending list.

To run the script tests and `signoff run`, whole, on each configuration in
`signoff/`, side by side (this is what CI calls):

```
make test
```

From a clean clone on 8 cores, `.ci/run` took 1930 s (2026-12-26), above its
30-minute aim, and the results above come from that run. The rows of
`signoff/haulo.toml` took 1787 s and its planted faults 128 s. Beside them ran
the script tests (365 s), the rows of `signoff/haulo_macro.toml` (703 s, most of
it the tuning bench on the macro's extraction) and `signoff/vco_core.toml` and
`signoff/out_buf.toml` (about a minute each).

While designing, `signoff sim signoff/haulo.toml BENCH --corner tt_027C_1v80`
runs one bench at one corner. `make model-params` runs the model bench at the
five corners and writes model/params, which the band-selection bench reads;
run it again whenever a cell or the layout changes.

`make record` runs 200 mismatch samples of the startup bench at both slow
corners at 1.62 V and the tuning bench at every corner and at 1.62 and 1.98 V
at typical, and writes runs/startup_200.md, runs/startup_200.csv,
runs/tuning_sweep.csv and runs/pushing.md. These records were not made again
for the drawn buffer: the tuning sweep and the pushing (977 s on 8 cores) come
from the extracted core with the buffer's schematic, and the 200 start-up
samples (3462 s) from the core before the tail's ten legs and the 8.5 um band
units. `make plots` draws the datasheet's plots from those
files, and needs matplotlib. Three more records run outside CI. `make crossings`
runs each block's shortest bench once at the crossings of the specification's
ranges and writes runs/crossings.md (525 s on 8 cores). `make modes` ramps the supply from 0 to
1.62 V in 1 us at both slow corners and writes runs/modes.md; the oscillator
starts at 1.22 V (ss_n40C_1v62) and 1.29 V (ss_085C_1v62). `make hold` runs
the band-selection bench with vtune held 80 to 110 mV either side of its
midpoint and writes runs/band_hold.md. Those three were also made before the
buffer was drawn.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file |
| benches/ | ngspice testbenches and their common fixture |
| layout/ | the klayout.db scripts of the core, the buffer and the macro, their shared drawing primitives and the snapshot script |
| scripts/ | tuning, phase-noise, pair-gm, finger-merge, model, band-selection, flow and record scripts |
| model/ | the real-number model, its testbench and its parameters at the five corners |
| rtl/ | the band-selection logic and its testbenches |
| flow/ | the band-selection flow script, its constraints and settings |
| tests/ | tests of the scripts, their cases, and the planted faults |
| signoff/ | the sign-off configurations, the copied locked limits and the pending list |
| runs/ | records made outside CI: crossings, the supply ramp, 200 start-up samples, the tuning sweep and supply pushing |
| doc/ | the datasheet, design review findings, design failure notes and plots |
