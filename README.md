# Haulo

Haulo is a 2.44 GHz LC voltage-controlled oscillator macro on SKY130 for the
local oscillator of a 2.4 GHz radio's PLL. An NMOS cross-coupled pair in
nfet_01v8_lvt restores the loss of a tank made of a lumped 4 nH differential
inductor, a fixed cap_mim_m3_1 capacitor, three AC-coupled nfet_01v8 varactor
segments a side for fine tuning, and an equal-Q binary band bank for four coarse
bands. A res_high_po tail sets the current, so no bias flicker noise is
up-converted. Source followers in nfet_01v8_lvt drive the input pair of a CML
divider.

```
 vdd ────────────┬──────────────────────────────────────┬───────────┐
          ind_tank (2 x 2.0 nH, Q 10)                   │           │
            tp ──┴── tn                                 │           │
   ┌─────────────┼────┼───────────── vco_core ──────────┼───┐    out_buf ── outp, outn
   │ vco_pair    x    x    cross-coupled lvt pair       │   │    lvt followers,
   │ vco_varactor┤    ├─── vtune, 3 segments a side ◄── var_bias  res_high_po mirror
   │ c_fixed     ┤    ├    cap_mim_m3_1, 0.68 pF        │   │       │
   │ band_bank   ┤    ├─── band0, band1 (inverters) ◄── vboff tap   └──► cml_div_load
   │ vco_tail    tail ──── res_high_po ── en switch ─────────── vss│       (testbench side)
   └────────────────────────────────────────────────────────────┘
```

A set band bit adds capacitance, so code 00 is the highest band and 11 the
lowest. Bit 1 is two copies of the bit-0 unit, so its capacitance and switch
width double and its AC-blocking resistance halves, and every band sees the
same switch Q.

## Results

Every figure below comes from the schematic, with estimated wire loads, in one
`signoff run signoff/haulo.toml` (the run that `make test` makes). The core is
not drawn yet, so no figure comes from an extracted layout, and the model is not
built.

| Row | Limit | Typical, tt 1.8 V 27 C | Worst corner | Worst |
|---|---|---|---|---|
| Lowest frequency of the bands, GHz | at most 2.38 | 2.233 | ff_n40C_1v98 | 2.337 |
| Highest frequency of the bands, GHz | at least 2.50 | 2.669 | ss_085C_1v62 | 2.552 |
| Least overlap of adjacent bands, % | at least 20 | 41.1 | ss_n40C_1v62 | 30.9 |
| Largest KVCO, MHz/V | at most 250 | 191.6 | ss_n40C_1v62 | 203.1 |
| Least KVCO, MHz/V | at least 0 | 18.7 | ss_n40C_1v62 | 2.8 |
| Start-up to 0.8 Vppd, ns | at most 200 | 4.1 | ss_085C_1v62 | 8.8 |
| Tank swing at 200 ns, Vppd | at least 0.8 | 1.99 | ss_085C_1v62 | 1.19 |
| Buffered swing into the divider, Vppd | at least 0.5 | 1.84 | ss_085C_1v62 | 1.11 |
| Tank swing at 200 ns, 30 mismatch samples, Vppd | at least 0.8 | not a row | ss_085C_1v62 | 1.18 |
| Negative-conductance margin, 30 mismatch samples | at least 2 | not a row | ss_085C_1v62 | 2.14 |
| Phase noise at 1 MHz, Leeson estimate, dBc/Hz | at most -110 | -115.9 | ss_085C_1v62 | -113.7 |
| Supply power, buffer included, mW | at most 15 | 8.44 | typical only | 8.44 |

The phase noise is an estimate: a Leeson expression from .noise at the balanced
bias point, the tank's loss and capacitance from .ac and the swing of a 100 ns
transient, plus an FM term for the noise of the varactor bias resistors and the
var_bias taps. The PLL's loop filter is left out. The stretch rows give 30.9%
overlap at worst (met) and -115.9 dBc/Hz at typical (missed, -118 wanted).

With en low the IP draws 2.9 nA at typical (power run, off_na), so every
current stops.

What is not met or not built is listed in `signoff/pending`, which CI prints.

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

You need ngspice, the sky130A kit under `PDK_ROOT`, Python 3 with NumPy and
pytest, and `signoff`, the project's sign-off tool, which judges the benches
against the specification's limits. Only a last line of `SIGNOFF PASS` from
`signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed
is on the pending list.

To run every bench at the typical corner and print the table of results:

```
make
```

To run the script tests and then `signoff run`, whole, on each configuration in
`signoff/` (this is what CI calls):

```
make test
```

While designing, `signoff sim signoff/haulo.toml BENCH --corner tt_027C_1v80`
runs one bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file |
| benches/ | ngspice testbenches and their common fixture |
| scripts/ | tuning and phase-noise measurements |
| tests/ | tests of the scripts, their cases, and the planted faults |
| signoff/ | the sign-off configuration, the copied locked limits and the pending list |
| doc/ | design review findings and design failure notes |
