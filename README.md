# Haulo

Haulo is a 2.44 GHz LC voltage-controlled oscillator macro on SKY130 for the
local oscillator of a 2.4 GHz radio's PLL. An NMOS cross-coupled pair in
nfet_01v8_lvt restores the loss of a tank made of a lumped 4 nH differential
inductor, a fixed cap_mim_m3_1 capacitor, three AC-coupled nfet_01v8 varactor
segments a side for fine tuning, and an equal-Q binary band bank for four coarse
bands. A res_high_po tail sets the current, so no bias flicker noise is
up-converted. Source followers in nfet_01v8_lvt drive the input pair of a CML
divider. A real-number SystemVerilog model stands in for the transistors in a
PLL simulation, and synthesisable band-selection logic picks the band by
counting the divided output. The datasheet (doc/datasheet.md) is the user's
guide.

```
 vdd ──────────┬──────────────────────────────────────────────┬──────────┐
        ind_tank (2 x 2.0 nH, Q 10)                           │          │
               │ tank_rails (metal 5 and 4, 0.146 ohm a side) │          │
          tp ──┴── tn                                         │          │
   ┌───────────┼────┼─────── vco_core (drawn, extracted) ─────┼───┐   out_buf ── outp, outn
   │ vco_pair   x    x   120 um lvt pair, ABBA over BAAB       │   │   lvt followers,
   │ vco_varactor ├──┤ ── vtune, 3 segments a side ◄── var_bias   │   res_high_po mirror
   │ c_fixed    ├────┤   two anti-parallel MIM halves, 0.52 pF │   │      │
   │ band_bank  ├────┤ ── band0, band1 (drivers on vboff) ◄───┘   │      └──► cml_div_load
   │ vco_tail   tail ─── res_high_po legs ── en switch, delayed ── vss       (testbench side)
   └───────────────────────────────────────────────────────────────┘
```

A set band bit adds capacitance, so code 00 is the highest band and 11 the
lowest. Bit 1 is two copies of the bit-0 unit, so its capacitance and switch
width double and its AC-blocking resistance halves, and every band sees the
same switch Q. When en rises, the var_bias taps charge from vss and the tail
follows about 40 ns later, so the varactor gates are settled before the swing
grows.

## Results

The figures below come from one `signoff run signoff/haulo.toml`, the command
that `make test` runs, on 2026-12-25. Every bench simulates vco_core as drawn by
`layout/vco_core.py` and extracted in the same run, with parasitic capacitance
and its parallel fingers merged, and the supply paths' and tank rails'
resistance counted from their squares. The inductor, the rails, the buffer and
the bench-side divider are not drawn and keep estimated wire loads, which is why
signoff's table labels each row "on the schematic". The model rows compare the
model with the whole oscillator on the same netlists.

| Row | Limit | Typical, tt 1.8 V 27 C | Worst corner | Worst |
|---|---|---|---|---|
| Lowest frequency of the bands, GHz | at most 2.38 | 2.253 | ff_n40C_1v98 | 2.319 |
| Highest frequency of the bands, GHz | at least 2.50 | 2.614 | ff_085C_1v98 | 2.509 |
| Least overlap of adjacent bands, % | at least 20 | 47.2 | ss_n40C_1v62 | 26.1 |
| Largest KVCO, MHz/V | at most 250 | 142.1 | ff_n40C_1v98 | 143.2 |
| Least KVCO, MHz/V | at least 0 | 32.4 | ss_n40C_1v62 | 13.8 |
| Start-up to 0.8 Vppd, ns | at most 200 | 51.9 | ss_n40C_1v62 | 73.3 |
| Tank swing at 200 ns, Vppd | at least 0.8 | 2.06 | ss_085C_1v62 | 1.31 |
| Buffered swing into the divider, Vppd | at least 0.5 | 1.89 | ss_085C_1v62 | 1.17 |
| Tank swing at 200 ns, 30 mismatch samples, Vppd | at least 0.8 | not a row | ss_085C_1v62 sample 22 | 1.31 |
| Negative-conductance margin, 30 mismatch samples | at least 2 | not a row | ss_085C_1v62 sample 22 | 2.68 |
| Phase noise at 1 MHz, cycle-averaged estimate, dBc/Hz | at most -110 | -118.3 | ss_085C_1v62 | -116.5 |
| Supply power, buffer included, mW | at most 15 | 8.67 | typical only | 8.67 |
| Model against transistors at mid vtune, worst band, % | at most 1 | 0.265 | ff_085C_1v98 | 0.271 |
| Band selection bench around the model, failures | 0 | 0 | every corner's parameters, vtune at and 50 mV either side of its midpoint | 0 |
| Band selection reset test, unknown outputs | 0 | 0 | one run | 0 |
| Band selection routing violations | 0 | not a corner row | flow | 0 |
| Band selection setup slack, ns | at least 0 | not a corner row | slow, 5% derate | 0.611 |
| Band selection hold slack, ns | at least 0 | not a corner row | fast, 5% derate | 0.141 |

The corners are tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ff_n40C_1v98 and
ff_085C_1v98 (fast devices against high res and cap). The top of band 00 is
0.4% above 2.50 GHz at ff_085C_1v98, and the bottom of band 11 0.5% below
2.38 GHz at the crossing of slow devices with low res and cap at 1.62 V and
-40 C (tuning runs on the extracted core; see the design failure notes, Tail legs
narrowed the tuning range at slow corners). The overlap stretch row is missed:
26.1% against 30%. The phase-noise stretch row, -118 dBc/Hz at typical, is met
at -118.3.

The phase noise is an estimate: a Leeson expression with F averaged over the
cycle from .noise at 37 points of the swing, the tank's loss and capacitance
from .ac and the swing of a 100 ns transient, plus an FM term for the noise of
the varactor bias resistors and the var_bias taps with the oscillator's
large-signal KVCO, taken in each band at its steepest point and at both ends of
vtune. The balanced-point estimate, a bound, is printed beside it: -113.7 dBc/Hz
at typical, -113.1 at worst (ss_085C_1v62). The PLL's loop filter is left out.

The project holds its own bounds on bench figures as its own rows in
`signoff/haulo.toml`, judged in the same run at every corner, and the start-up
rows again in 30 mismatch samples at both slow corners:

| Own row | Bound | Typical | Worst | Where |
|---|---|---|---|---|
| Thin-oxide stress, V | at most 1.95 | 2.033, missed | 2.398, missed | ff_n40C_1v98 |
| Steady stress less start-up stress, V | at least 0 | 0.054 | 0.022 | ss_085C_1v62 sample 22 |
| Divider tail Vds, V | at least 0.2 | 0.615 | 0.466 | ss_n40C_1v62 sample 1 |
| Frequency within 0.1% after en, ns | at most 150 | 100.6 | 117.1 | ss_085C_1v62 sample 27 |
| Settling after a band change, ns | at most 80 | 6.6 | 20.0 | ss_n40C_1v62 sample 27 |
| Swing kept through a band change, Vppd | at least 0.8 | 2.18 | 1.28 | ss_085C_1v62 sample 6 |
| Least slope at both ends of each band, MHz/V | at least 20 | 32.4 | 13.8, out of reach | ss_n40C_1v62 |
| Least drop of the resonance from one band code to the next, MHz | at least 20 | 61.1 | 59.0 | ff_n40C_1v98 |
| Negative-conductance margin, 30 samples | at least 2.4 | not run | 2.68 | ss_085C_1v62 sample 22 |
| Band selection's least margin, vtune 50 mV either side, counts | at least 1 | 5.04 (all corners) | 5.04 | ss_085C_1v62, 50 mV low |
| Model's largest KVCO error, % | at most 10 | 2.13 | 9.31 | ss_n40C_1v62 |
| Model's largest supply-pushing error, % | at most 20 | 3.65 | 12.75 | ss_085C_1v62 |

The stress comes from varactor segment 3, whose gate sits near vdd to keep the
top of vtune alive, and from the buffer's current sinks at 1.959 V at
ff_n40C_1v98; it stays on the pending list for the amplitude-calibrated mode. The
least slope at the top of vtune at slow and cold is out of reach with this
topology: the design failure notes give the analysis, and runs/end_slope/ the
three attempts' records. With en low the IP draws 5.3 nA at typical (power run,
off_na).

Four planted faults are each caught in the same run: the tail resistor at ten
times its length (gm_margin), the second bit-1 unit's gate on the bit-0 driver
(band_order), a varactor bias resistor drawn to the wrong tap (LVS of
vco_core) and a successive-approximation step that keeps the wrong bit
(band_select_bench).

What is not met is listed in `signoff/pending`, which CI prints.

## Layout

![vco_core layout](doc/vco_core.png)

The picture is generated by `make doc/vco_core.png` (layout/snapshot.py) from the
drawn GDS.

The core is 119.8 um by 251.6 um. The tank stack runs down the axis between two
metal 5 rails: c_fixed, the three varactor slices, the band units, then the pair
as a common centroid (ABBA over BAAB) with dummies and a tap ring, and the tail's
ten resistor legs under it in one row with a dummy at each end. The core's
current returns to a 75.6 um by 4 um vss pin on metal 4 and 5 under the tail
switch, and the bias string takes vdd from a pin on metal 3 to 5. var_bias and the band drivers sit beside the stack. `make layout` draws it
into `build/layout/vco_core.gds`, extracts it, and merges its fingers. The core
passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in
`signoff run signoff/vco_core.toml`, whose core_gm_margin row simulates the
extracted core with the inductor's lumped model at both slow corners in 30
samples: least 2.654, at ss_085C_1v62 sample 22.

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

To draw and extract the core, run every bench at the typical corner and print
the table of results:

```
make
```

To run the script tests and `signoff run`, whole, on each configuration in
`signoff/`, side by side (this is what CI calls):

```
make test
```

From a clean clone on 8 cores, `.ci/run` took 1389 s (2026-12-25): 1290 s for
the rows of `signoff/haulo.toml` and 93 s for its planted faults, with the script
tests (166 s) and `signoff/vco_core.toml` (about 45 s) running beside them. The
rows' figures are the same as in the run that the results above come from.

While designing, `signoff sim signoff/haulo.toml BENCH --corner tt_027C_1v80`
runs one bench at one corner. `make model-params` runs the model bench at the
five corners and writes model/params, which the band-selection bench reads;
run it again whenever a cell or the layout changes.

`make record` runs 200 mismatch samples of the startup bench at both slow
corners at 1.62 V and the tuning bench at every corner and at 1.62 and 1.98 V
at typical, and writes runs/startup_200.md, runs/startup_200.csv,
runs/tuning_sweep.csv and runs/pushing.md. The tuning sweep and the pushing
were made again on the present core (977 s on 8 cores); the 200 start-up
samples (3462 s) were made before the tail's ten legs and the 8.5 um band units
and were not run again. `make plots` draws the datasheet's plots from those
files, and needs matplotlib. Three more records run outside CI. `make crossings`
runs each block's shortest bench once at the crossings of the specification's
ranges and writes runs/crossings.md (525 s on 8 cores). `make modes` ramps the supply from 0 to
1.62 V in 1 us at both slow corners and writes runs/modes.md; the oscillator
starts at 1.22 V (ss_n40C_1v62) and 1.29 V (ss_085C_1v62). `make hold` runs
the band-selection bench with vtune held 80 to 110 mV either side of its
midpoint and writes runs/band_hold.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file |
| benches/ | ngspice testbenches and their common fixture |
| layout/ | the core's klayout.db script, its extraction configuration and the snapshot script |
| scripts/ | tuning, phase-noise, pair-gm, finger-merge, model, band-selection, flow and record scripts |
| model/ | the real-number model, its testbench and its parameters at the five corners |
| rtl/ | the band-selection logic and its testbenches |
| flow/ | the band-selection flow script, its constraints and settings |
| tests/ | tests of the scripts, their cases, and the planted faults |
| signoff/ | the sign-off configurations, the copied locked limits and the pending list |
| runs/ | records made outside CI: crossings, the supply ramp, 200 start-up samples, the tuning sweep and supply pushing |
| doc/ | the datasheet, design review findings, design failure notes and plots |
