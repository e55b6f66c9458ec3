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
   │ c_fixed    ├────┤   two anti-parallel MIM halves, 0.50 pF │   │      │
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

The figures below come from one `signoff run signoff/haulo.toml` (the run that
`make test` makes) on 2026-12-25. Every bench simulates vco_core as drawn by
`layout/vco_core.py` and extracted in the same run, with parasitic capacitance
and its parallel fingers merged. The inductor, the rails, the buffer and the
bench-side divider are not drawn and keep estimated wire loads, which is why
signoff's table labels each row "on the schematic". The model row compares the
model with the whole oscillator on the same netlists.

| Row | Limit | Typical, tt 1.8 V 27 C | Worst corner | Worst |
|---|---|---|---|---|
| Lowest frequency of the bands, GHz | at most 2.38 | 2.233 | ff_n40C_1v98 | 2.299 |
| Highest frequency of the bands, GHz | at least 2.50 | 2.640 | ff_085C_1v98 | 2.537 |
| Least overlap of adjacent bands, % | at least 20 | 38.8 | ss_n40C_1v62 | 24.8 |
| Largest KVCO, MHz/V | at most 250 | 154.3 | ss_n40C_1v62 | 164.7 |
| Least KVCO, MHz/V | at least 0 | 18.8 | ss_n40C_1v62 | 3.97 |
| Start-up to 0.8 Vppd, ns | at most 200 | 51.8 | ss_n40C_1v62 | 73.3 |
| Tank swing at 200 ns, Vppd | at least 0.8 | 1.97 | ss_085C_1v62 | 1.22 |
| Buffered swing into the divider, Vppd | at least 0.5 | 1.80 | ss_085C_1v62 | 1.11 |
| Tank swing at 200 ns, 30 mismatch samples, Vppd | at least 0.8 | not a row | ss_085C_1v62 | 1.22 |
| Negative-conductance margin, 30 mismatch samples | at least 2 | not a row | ss_085C_1v62 | 2.58 |
| Phase noise at 1 MHz, Leeson estimate, dBc/Hz | at most -110 | -113.5 | ss_085C_1v62 | -112.8 |
| Supply power, buffer included, mW | at most 15 | 8.63 | typical only | 8.63 |
| Model against transistors at mid vtune, worst band, % | at most 1 | 0.240 | ff_n40C_1v98 | 0.428 |
| Band selection bench around the model, failures | 0 | 0 | every corner's parameters | 0 |
| Band selection reset test, unknown outputs | 0 | 0 | one run | 0 |
| Band selection routing violations | 0 | not a corner row | flow | 0 |
| Band selection setup slack, ns | at least 0 | not a corner row | slow, 5% derate | 0.549 |
| Band selection hold slack, ns | at least 0 | not a corner row | fast, 5% derate | 0.107 |

The corners are tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ff_n40C_1v98 and
ff_085C_1v98 (fast devices against high res and cap). Both ends of the union
keep more than 1% to spare: the top of band 00 is 1.5% above 2.50 GHz, and the
bottom of band 11 is 1.4% below 2.38 GHz at the worst crossing of the ranges
(runs/crossings.md, extracted core). The stretch rows are missed: 24.8%
overlap against 30%, and -113.5 dBc/Hz at typical against -118.

The phase noise is an estimate: a Leeson expression from .noise at the balanced
bias point, the tank's loss and capacitance from .ac and the swing of a 100 ns
transient, plus an FM term for the noise of the varactor bias resistors and the
var_bias taps, taken in each band at its steepest small-signal KVCO and at both
ends of vtune. The PLL's loop filter is left out.

The project holds its own goals on figures that the rows do not cover. These are
judged from the same run by `scripts/goal_figures.py`, because signoff's goals
check sees only the rows' figures.

| Goal | Bound | Worst | Where |
|---|---|---|---|
| Divider tail Vds, V | at least 0.2 | 0.41 | ss_n40C_1v62 sample 26 |
| Frequency within 0.1% after en, ns | at most 150 | 125.1 | ss_085C_1v62 sample 9 |
| Settling after a band change, ns | at most 80 | 16.8 | ss_085C_1v62 sample 13 |
| Swing kept through a band change, Vppd | at least 0.8 | 1.02 | ss_085C_1v62 sample 2 |
| Steady stress less start-up stress, V | at least 0 | 0.028 | ss_n40C_1v62 sample 22 |
| Thin-oxide stress, V | at most 1.95 | 2.38, missed | ff_n40C_1v98 |
| Least slope of each band, MHz/V | at least 20 | 3.97, missed | ss_n40C_1v62 |

The two missed goals come from varactor segment 3, whose gate sits near vdd to
keep the top of vtune alive. Three attempts to move it are recorded in
`doc/failures.rst`, and both goals stay on the pending list. With en low the IP
draws 5.2 nA at typical (power run, off_na).

Four planted faults are each caught in the same run: the tail resistor at ten
times its length (gm_margin), the second bit-1 unit's gate on the bit-0 driver
(model_agreement), a varactor bias resistor drawn to the wrong tap (LVS of
vco_core) and a successive-approximation step that keeps the wrong bit
(band_select_bench).

What is not met is listed in `signoff/pending`, which CI prints.

## Layout

![vco_core layout](doc/vco_core.png)

The picture is generated by `make doc/vco_core.png` (layout/snapshot.py) from the
drawn GDS.

The core is 118 um by 189 um. The tank stack runs down the axis between two metal 5
rails: c_fixed, the three varactor slices, the band units, then the pair as a
common centroid (ABBA over BAAB) with dummies and a tap ring, and the tail under
it. var_bias and the band drivers sit beside the stack. `make layout` draws it
into `build/layout/vco_core.gds`, extracts it, and merges its fingers. The core
passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in
`signoff run signoff/vco_core.toml`, whose core_gm_margin row simulates the
extracted core with the inductor's lumped model at both slow corners in 30
samples.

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

To run the script tests and then `signoff run`, whole, on each configuration in
`signoff/`, followed by the goals on bench figures (this is what CI calls):

```
make test
```

While designing, `signoff sim signoff/haulo.toml BENCH --corner tt_027C_1v80`
runs one bench at one corner. `make model-params` runs the model bench at the
five corners and writes model/params, which the band-selection bench reads;
run it again whenever a cell or the layout changes.

`make record` runs 200 mismatch samples of the startup bench at both slow
corners at 1.62 V and the tuning bench at every corner and at 1.62 and 1.98 V
at typical, and writes runs/startup_200.md, runs/startup_200.csv,
runs/tuning_sweep.csv and runs/pushing.md. It took 68 minutes on 8 cores
shared with other work (596 s for the tuning sweep, 3462 s for the 400
start-up samples). `make plots` draws the datasheet's plots from those files,
and needs matplotlib. Two records run outside CI. `make crossings` runs
each block's shortest bench once at the crossings of the specification's ranges
and writes runs/crossings.md. `make modes` ramps the supply from 0 to 1.62 V in
1 us at both slow corners and writes runs/modes.md; the oscillator starts at
1.26 V (ss_n40C_1v62) and 1.33 V (ss_085C_1v62).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file |
| benches/ | ngspice testbenches and their common fixture |
| layout/ | the core's klayout.db script, its extraction configuration and the snapshot script |
| scripts/ | tuning, phase-noise, pair-gm, finger-merge, model, band-selection, flow, record and goal scripts |
| model/ | the real-number model, its testbench and its parameters at the five corners |
| rtl/ | the band-selection logic and its testbenches |
| flow/ | the band-selection flow script, its constraints and settings |
| tests/ | tests of the scripts, their cases, and the planted faults |
| signoff/ | the sign-off configurations, the copied locked limits and the pending list |
| runs/ | records made outside CI: crossings, the supply ramp, 200 start-up samples, the tuning sweep and supply pushing |
| doc/ | the datasheet, design review findings, design failure notes and plots |
