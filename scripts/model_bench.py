#!/usr/bin/env python3
"""Haulo model bench"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

import model_fit
from model_fit import BANDS, ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ("model/haulo_vco.sv", "model/haulo_vco_tb.sv")

# Drive amplitudes, differential peak in V. The first one reads the small-signal
# conductance for the start-up, the rest span the swings of every corner and band.
# Steps of 0.1 V below 1.2 V keep the tables' linear interpolation within a fraction of
# a femtofarad where the core's capacitance turns over with the swing.
AMPLITUDES = (0.04,) + tuple(round(0.3 + 0.1 * k, 2) for k in range(10)) + (1.4, 1.6, 1.8, 2.0, 2.2)

# The tank's common mode resonates near twice the oscillation frequency, which moves the
# core's capacitance by several femtofarads across the bands. The core is therefore also
# read at one swing over frequencies from just below band 11 to just above band 00.
FREQUENCY_POINTS = 11
FREQUENCY_MARGIN = 0.03
VTUNE_STEP = 0.1
VTUNE_MARGIN = 0.2

# Each drive runs until its AC-coupled nodes have settled and is read over its last
# periods, with the periods before as a check that nothing still drifts.
CORE_PERIODS = 10
CORE_RUN = 14e-9
CORE_STEP = "2p"
BLOCK_PERIODS = 8
BLOCK_RUN = 8e-9
BLOCK_STEP = "4p"
SETTLE_TOLERANCE = 2e-3

# transistor transient and its read window
STEP = 20e-12
TRANSISTOR_STOP = 300e-9
WINDOW_START = 200e-9
EN_EDGE = 1.05e-9
STARTUP_LEVEL = 0.4

NGSPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa",
                "set norefvalue", "set numdgt=10")
LOG_FAULT = re.compile(r"error|fail|abort|singular|too small|not found", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


def progress(message):
    print(message, flush=True)


def environment():
    """Return the run's settings from signoff's variables."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(settings[name]):
            raise ModelError(f"{name} names a missing file: {settings[name]}")
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
        settings["temp"] = float(settings["SIGNOFF_TEMP"])
    except ValueError:
        raise ModelError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return settings


def vtune_grid(vdd):
    """Return the C-V points: the range ends and steps either side of mid vtune."""
    low, high, middle = VTUNE_MARGIN, vdd - VTUNE_MARGIN, vdd / 2
    points = [middle + VTUNE_STEP * k for k in range(-20, 21)]
    points = [point for point in points if low + 0.02 < point < high - 0.02]
    return [low] + points + [high]


# ngspice runs

def deck_head(title, settings):
    return (f"* {title}\n\n"
            f".include {settings['SIGNOFF_HEADER']}\n"
            f".include {settings['SIGNOFF_NETLIST']}\n\n")


def control(lines):
    body = "\n".join(lines)
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{body}\n.endc\n\n.end\n")


def run_ngspice(folder, name, text):
    """Write a deck, run it in batch mode and check its log."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    began = time.monotonic()
    progress(f"running {name}.sp")
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise ModelError(f"{name}.sp: ngspice exit status {result.returncode}: {result.stderr.strip()[:300]}")
    if not os.path.isfile(log):
        raise ModelError(f"{name}.sp: no log")
    with open(log, errors="replace") as handle:
        faults = [line.strip() for line in handle if LOG_FAULT.search(line)]
    if faults:
        raise ModelError(f"{name}.sp: {faults[0]}")
    progress(f"{name}.sp done in {time.monotonic() - began:.0f} s")


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(NGSPICE_INIT) + "\n")


# inductor and fixed capacitor

def passives(settings, folder):
    """Return the inductor's series L and R and the fixed capacitance, from .ac."""
    text = deck_head("Inductor and fixed capacitor", settings) + """\
* supply
vsup vdd 0 {vdd}

* inductor with the rails, driven across its tank ends
xind tp_ind tn_ind vdd 0 ind_tank
xrails tp_ind tn_ind tp tn tank_rails
vind tp tn dc 0 ac 1

* fixed capacitor
xcfix cp 0 c_fixed
vcfix cp 0 dc 0 ac 1

""" + control(["ac lin 1 100e6 100e6", "wrdata passives_low.txt i(vind) i(vcfix)",
               "ac lin 1 2.44e9 2.44e9", "wrdata passives_high.txt i(vind) i(vcfix)"])
    run_ngspice(folder, "passives", text)

    # read L and R well below resonance
    low = model_fit.read_wrdata(os.path.join(folder, "passives_low.txt"))
    frequency = model_fit.column(low, "frequency").real[0]
    inductance, resistance = model_fit.inductor_fit(frequency, -1.0 / model_fit.column(low, "i(vind)")[0])

    # read the fixed capacitor at the band
    high = model_fit.read_wrdata(os.path.join(folder, "passives_high.txt"))
    frequency = model_fit.column(high, "frequency").real[0]
    fixed = model_fit.susceptance_capacitance(-model_fit.column(high, "i(vcfix)")[0], frequency)
    if fixed <= 0:
        raise ModelError(f"fixed capacitor reads {fixed:.4g} F")
    progress(f"inductor {inductance * 1e9:.4f} nH and {resistance:.4f} ohm in series, "
             f"fixed capacitor {fixed * 1e15:.2f} fF")
    return inductance, resistance, fixed


# core with buffer and divider load

def core_circuit(settings, title):
    """Return the core deck's circuit at code 00 and mid vtune, driven across the tank."""
    return deck_head(title, settings) + """\
.param amp=0 fd=2.44e9

* supplies
vsup vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* pins through 1 kohm at code 00, enabled
ven en_src 0 {vlogic}
ren en_src en 1k
rband0 band0 0 1k
rband1 band1 0 1k
vtune vtune 0 {vdd/2}

* inductor
* It carries the tail current and sets the tank's common mode at twice the frequency,
* which moves the pair's and varactors' capacitance. Its series branch is taken off
* the measured admittance, so its winding capacitance stays in the core's part.
vind vdd vdd_ind 0
xind tp_ind tn_ind vdd_ind 0 ind_tank
xrails tp_ind tn_ind tp tn tank_rails

* differential drive
vdrv tp tn dc 0 ac 1 sin(0 {amp} {fd})

* core, buffer and divider input
xcore tp tn vtune band0 band1 en vdd 0 vco_core
xbuf tp tn outp outn en vdd 0 out_buf
xdiv outp outn vdiv 0 cml_div_load

"""


def drive_frequencies(settings, folder, inductance, resistance):
    """Return the small-signal resonances of the core with the inductor at codes 11 and 00.

    Code 11 is estimated from code 00 with three band units' step added."""
    text = core_circuit(settings, "Core and band unit small-signal") + """\
* band unit on and off across their own drives
xbias_unit en vb1_unit vb2_unit vb3_unit vboff_unit vdd 0 var_bias
vtpon tpon 0 dc {vdd} ac 0.5
vtnon tnon 0 dc {vdd} ac 0.5 180
vgon gon 0 {vdd}
vbon bon 0 0
xon tpon tnon gon bon 0 band_unit
vtpoff tpoff 0 dc {vdd} ac 0.5
vtnoff tnoff 0 dc {vdd} ac 0.5 180
vgoff goff 0 0
xoff tpoff tnoff goff vboff_unit 0 band_unit

""" + control(["op", "ac lin 281 1.6e9 3.0e9",
               "wrdata core_ac.txt i(vdrv) i(vtpon) i(vtnon) i(vtpoff) i(vtnoff)"])
    run_ngspice(folder, "core_ac", text)
    path = os.path.join(folder, "core_ac.txt")
    columns = model_fit.read_wrdata(path)
    frequency = model_fit.column(columns, "frequency", path).real

    # find code 00's resonance and the tank's capacitance there
    upper = model_fit.resonance(frequency, -model_fit.column(columns, "i(vdrv)", path))
    omega = 2 * math.pi * upper
    tank = -model_fit.series_admittance(upper, inductance, resistance).imag / omega

    # add three units' step for code 11
    step = 0.5 * (model_fit.column(columns, "i(vtnon)", path) - model_fit.column(columns, "i(vtpon)", path)
                  - model_fit.column(columns, "i(vtnoff)", path) + model_fit.column(columns, "i(vtpoff)", path))
    unit_step = float(np.interp(upper, frequency, step.imag)) / omega
    if unit_step <= 0:
        raise ModelError(f"{path}: the band unit's on state adds {unit_step:.4g} F")
    lower = upper * math.sqrt(tank / (tank + 3 * unit_step))
    progress(f"small-signal resonance at mid vtune: {upper / 1e9:.4f} GHz at code 00, "
             f"{lower / 1e9:.4f} GHz at code 11")
    return lower, upper


def core_runs(settings, folder, name, points):
    """Drive the core at each (frequency, amplitude) point and return the file of each."""
    lines = []
    for n, (frequency, amplitude) in enumerate(points):
        start = CORE_RUN - 2 * CORE_PERIODS / frequency - 0.1e-9
        lines += [f"alterparam fd={frequency:.6e}", f"alterparam amp={amplitude:.6f}", "reset",
                  f"tran {CORE_STEP} {CORE_RUN:.4e} {start:.4e} {CORE_STEP}",
                  f"wrdata {name}_{n}.txt v(tp) v(tn) i(vdrv) v(outp) v(outn) v(xcore.tail) i(vind)",
                  "destroy all"]
    run_ngspice(folder, name, core_circuit(settings, "Core drive") + control(lines))
    return [os.path.join(folder, f"{name}_{n}.txt") for n in range(len(points))]


def core_drive(settings, folder, frequency, inductance, resistance):
    """Return the core's large-signal rows over the drive amplitudes at one frequency."""
    paths = core_runs(settings, folder, "core_swing", [(frequency, amplitude) for amplitude in AMPLITUDES])
    series = model_fit.series_admittance(frequency, inductance, resistance)
    return [core_point(path, frequency, amplitude, series) for path, amplitude in zip(paths, AMPLITUDES)]


def core_sweep(settings, folder, frequencies, amplitude, inductance, resistance):
    """Return the core's large-signal rows over the drive frequencies at one swing."""
    paths = core_runs(settings, folder, "core_frequency", [(frequency, amplitude) for frequency in frequencies])
    return [core_point(path, frequency, amplitude, model_fit.series_admittance(frequency, inductance, resistance))
            for path, frequency in zip(paths, frequencies)]


def core_point(path, frequency, amplitude, series):
    """Read one core drive over its last periods."""
    columns = model_fit.read_wrdata(path)
    t = model_fit.column(columns, "time", path)
    tp = model_fit.column(columns, "v(tp)", path)
    tn = model_fit.column(columns, "v(tn)", path)
    current = -model_fit.column(columns, "i(vdrv)", path)
    differential = tp - tn
    output = model_fit.column(columns, "v(outp)", path) - model_fit.column(columns, "v(outn)", path)
    stop = t[-1]

    # take the inductor's series branch off the admittance
    y = model_fit.admittance(t, differential, current, frequency, stop, CORE_PERIODS) - series
    earlier = model_fit.admittance(t, differential, current, frequency,
                                   stop - CORE_PERIODS / frequency, CORE_PERIODS) - series
    capacitance = model_fit.susceptance_capacitance(y, frequency)
    drift = abs(capacitance / model_fit.susceptance_capacitance(earlier, frequency) - 1)
    if drift > SETTLE_TOLERANCE:
        raise ModelError(f"{path}: core capacitance still drifts by {drift * 100:.2f} % between windows")

    # read the harmonics, the buffer and the bias
    v1 = abs(model_fit.harmonic(t, differential, frequency, 1, stop, CORE_PERIODS))
    if abs(v1 / amplitude - 1) > 0.01:
        raise ModelError(f"{path}: drive reads {v1:.4f} V, set to {amplitude} V")
    inside = t >= stop - CORE_PERIODS / frequency
    common = 0.5 * (tp + tn)
    outputs = 0.5 * (model_fit.column(columns, "v(outp)", path) + model_fit.column(columns, "v(outn)", path))
    row = {
        "frequency": frequency,
        "amplitude": amplitude,
        "conductance": y.real,
        "capacitance": capacitance,
        "harmonic3": model_fit.conductive_harmonic(t, differential, current, frequency, 3, stop, CORE_PERIODS),
        "harmonic5": model_fit.conductive_harmonic(t, differential, current, frequency, 5, stop, CORE_PERIODS),
        "buffer_gain": abs(model_fit.harmonic(t, output, frequency, 1, stop, CORE_PERIODS)) / v1,
        "buffer_drop": float(np.mean(common[inside]) - np.mean(outputs[inside])),
        "tail_current": float(np.mean(model_fit.column(columns, "i(vind)", path)[inside])),
        "tail_voltage": float(np.mean(model_fit.column(columns, "v(xcore.tail)", path)[inside])),
        "common": float(np.mean(common[inside])),
    }
    progress(f"core at {frequency / 1e9:.4f} GHz and {amplitude:.2f} V: {row['conductance'] * 1e3:.4f} mS, "
             f"{capacitance * 1e15:.2f} fF, harmonics {row['harmonic3'] * 1e3:.3f} and "
             f"{row['harmonic5'] * 1e3:.3f} mA, buffer gain {row['buffer_gain']:.3f}")
    return row


# blocks driven across the tank

def block_drive(title, settings):
    """Return a block deck's head: the supply, the var_bias string and the tank drive."""
    return deck_head(title, settings) + """\
.param amp=0 fd=2.44e9

* supply and bias string
vsup vdd 0 {vdd}
ven en_src 0 {vlogic}
ren en_src en 1k
xbias en vb1 vb2 vb3 vboff vdd 0 var_bias

* tank drive
vtp tp 0 dc {vdd} sin({vdd} {amp/2} {fd})
vtn tn 0 dc {vdd} sin({vdd} {-amp/2} {fd})

"""


# band unit on and off

def units(settings, folder, frequency):
    """Return the band unit's on and off admittance over the drive amplitudes."""
    text = block_drive("Band unit on and off", settings) + """\
* unit on
vpon tp tpon 0
vnon tn tnon 0
vgon gon 0 {vdd}
vbon bon 0 0
xon tpon tnon gon bon 0 band_unit

* unit off
vpoff tp tpoff 0
vnoff tn tnoff 0
vgoff goff 0 0
xoff tpoff tnoff goff vboff 0 band_unit

"""
    start = BLOCK_RUN - BLOCK_PERIODS / frequency - 0.1e-9
    lines = [f"alterparam fd={frequency:.6e}"]
    for k, amplitude in enumerate(AMPLITUDES):
        lines += [f"alterparam amp={amplitude}", "reset",
                  f"tran {BLOCK_STEP} {BLOCK_RUN:.4e} {start:.4e} {BLOCK_STEP}",
                  f"wrdata unit_{k}.txt v(tp) v(tn) i(vpon) i(vnon) i(vpoff) i(vnoff)",
                  "destroy all"]
    run_ngspice(folder, "units", text + control(lines))

    table = []
    for k, amplitude in enumerate(AMPLITUDES):
        path = os.path.join(folder, f"unit_{k}.txt")
        columns = model_fit.read_wrdata(path)
        t = model_fit.column(columns, "time", path)
        differential = model_fit.column(columns, "v(tp)", path) - model_fit.column(columns, "v(tn)", path)
        row = {}
        for state in ("on", "off"):
            current = 0.5 * (model_fit.column(columns, f"i(vp{state})", path)
                             - model_fit.column(columns, f"i(vn{state})", path))
            y = model_fit.admittance(t, differential, current, frequency, t[-1], BLOCK_PERIODS)
            row[f"{state}_cap"] = model_fit.susceptance_capacitance(y, frequency)
            row[f"{state}_conductance"] = y.real
        progress(f"unit at {amplitude:.2f} V: on {row['on_cap'] * 1e15:.2f} fF, off {row['off_cap'] * 1e15:.2f} fF")
        table.append(row)
    return table


# varactor large-signal C-V

def varactor(settings, folder, frequency, grid):
    """Return the varactor's large-signal capacitance over vtune and the drive amplitudes."""
    text = block_drive("Varactor large-signal C-V", settings) + """\
* tuning voltage
vtune vtune 0 0.2

* device under test
vpv tp tpv 0
vnv tn tnv 0
xvar tpv tnv vtune vb1 vb2 vb3 0 vco_varactor

"""
    start = BLOCK_RUN - BLOCK_PERIODS / frequency - 0.1e-9
    lines = [f"alterparam fd={frequency:.6e}"]
    for k, amplitude in enumerate(AMPLITUDES):
        lines += [f"alterparam amp={amplitude}", "reset"]
        for i, point in enumerate(grid):
            lines += [f"alter vtune dc={point:.6f}",
                      f"tran {BLOCK_STEP} {BLOCK_RUN:.4e} {start:.4e} {BLOCK_STEP}",
                      f"wrdata var_{k}_{i}.txt v(tp) v(tn) i(vpv) i(vnv)",
                      "destroy all"]
    run_ngspice(folder, "varactor", text + control(lines))

    table = np.zeros((len(grid), len(AMPLITUDES)))
    for k in range(len(AMPLITUDES)):
        for i in range(len(grid)):
            path = os.path.join(folder, f"var_{k}_{i}.txt")
            columns = model_fit.read_wrdata(path)
            t = model_fit.column(columns, "time", path)
            differential = model_fit.column(columns, "v(tp)", path) - model_fit.column(columns, "v(tn)", path)
            current = 0.5 * (model_fit.column(columns, "i(vpv)", path) - model_fit.column(columns, "i(vnv)", path))
            y = model_fit.admittance(t, differential, current, frequency, t[-1], BLOCK_PERIODS)
            table[i, k] = model_fit.susceptance_capacitance(y, frequency)
            os.remove(path)
        progress(f"varactor at {AMPLITUDES[k]:.2f} V: {table[0, k] * 1e15:.1f} fF at {grid[0]:.2f} V "
                 f"to {table[-1, k] * 1e15:.1f} fF at {grid[-1]:.2f} V")
    return table


# bias settling

def bias_delay(settings, folder):
    """Return the time from the en edge until the core's tail carries half its current, in s.

    The drawn core is simulated, since its delay network's wiring adds several
    nanoseconds to the schematic's."""
    text = deck_head("Core enable delay", settings) + """\
* supply and en edge through 1 kohm, code 00
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 1n 0 1.1n {vlogic})
ren en_src en 1k
rband0 band0 0 1k
rband1 band1 0 1k
vtune vtune 0 {vdd/2}

* tank nodes held at the supply
vtp tp 0 {vdd}
vtn tn 0 {vdd}
xcore tp tn vtune band0 band1 en vdd 0 vco_core

""" + control(["tran 20p 150n 0 20p", "wrdata enable.txt i(vtp) i(vtn)"])
    run_ngspice(folder, "enable", text)
    path = os.path.join(folder, "enable.txt")
    columns = model_fit.read_wrdata(path)
    t = model_fit.column(columns, "time", path)
    current = -(model_fit.column(columns, "i(vtp)", path) + model_fit.column(columns, "i(vtn)", path))
    final = float(np.mean(current[t >= 140e-9]))
    if final <= 0:
        raise ModelError(f"{path}: the tail carries no current ({final:.4g} A)")
    delay = model_fit.first_time_above(t, current, 0.5 * final, EN_EDGE) - EN_EDGE
    progress(f"tail: {final * 1e3:.3f} mA, half of it {delay * 1e9:.2f} ns after the en edge")
    return delay


# parameter file

def parameters(settings, inductance, resistance, fixed, core, unit, sweep, cv, grid, delay):
    """Return the model's parameters as (name, value) pairs."""
    middle = settings["vdd"] / 2
    small = core[0]
    pairs = [
        ("supply_v", settings["vdd"]),
        ("temperature_c", settings["temp"]),
        ("inductance_h", inductance),
        ("series_resistance_ohm", resistance),
        ("fixed_cap_f", fixed),
        ("tail_current_a", small["tail_current"]),
        ("tail_knee_v", small["common"] - small["tail_voltage"]),
        ("tail_resistance_ohm", small["tail_voltage"] / small["tail_current"]),
        ("bias_delay_ns", delay * 1e9),
        ("amplitude_points", len(AMPLITUDES)),
        ("frequency_points", len(sweep)),
        ("vtune_points", len(grid)),
    ]
    for k, amplitude in enumerate(AMPLITUDES):
        row, units_row = core[k], unit[k]

        # take the known parts off the core's capacitance
        varactor_middle = float(np.interp(middle, grid, cv[:, k]))
        parasitic = row["capacitance"] - fixed - varactor_middle - 3 * units_row["off_cap"]
        pairs += [
            (f"amplitude_v[{k}]", amplitude),
            (f"core_conductance_s[{k}]", row["conductance"]),
            (f"parasitic_cap_f[{k}]", parasitic),
            (f"harmonic3_a[{k}]", row["harmonic3"]),
            (f"harmonic5_a[{k}]", row["harmonic5"]),
            (f"unit_on_cap_f[{k}]", units_row["on_cap"]),
            (f"unit_off_cap_f[{k}]", units_row["off_cap"]),
            (f"unit_on_conductance_s[{k}]", units_row["on_conductance"]),
            (f"unit_off_conductance_s[{k}]", units_row["off_conductance"]),
            (f"buffer_gain[{k}]", row["buffer_gain"]),
            (f"buffer_drop_v[{k}]", row["buffer_drop"]),
        ]

    # shift of the core with frequency, against its amplitude tables at the sweep's swing
    for j, row in enumerate(sweep):
        reference_cap = float(np.interp(row["amplitude"], AMPLITUDES, [point["capacitance"] for point in core]))
        reference_conductance = float(np.interp(row["amplitude"], AMPLITUDES, [point["conductance"] for point in core]))
        pairs += [(f"frequency_hz[{j}]", row["frequency"]),
                  (f"core_cap_shift_f[{j}]", row["capacitance"] - reference_cap),
                  (f"core_conductance_shift_s[{j}]", row["conductance"] - reference_conductance)]

    for i, point in enumerate(grid):
        pairs.append((f"vtune_v[{i}]", point))
        for k in range(len(AMPLITUDES)):
            pairs.append((f"varactor_cap_f[{i}][{k}]", cv[i, k]))
    return pairs


# model in Icarus

def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"figure line is not a number: {line.strip()!r}") from None
    return figures


def run_model(settings, folder, parameter_path):
    """Return the model's frequency, swing and start-up in each band at mid vtune."""
    binary = os.path.join(folder, "haulo_vco_tb.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise ModelError(f"iverilog: {(result.stderr or result.stdout).strip()[:400]}")

    results = {}
    for code in BANDS:
        arguments = ["vvp", "-n", binary, f"+haulo_params={parameter_path}", f"+band={code}",
                     f"+vdd={settings['vdd']}", f"+vtune={settings['vdd'] / 2}",
                     f"+window_start_ns={WINDOW_START * 1e9}", f"+stop_ns={TRANSISTOR_STOP * 1e9}"]
        result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
        with open(os.path.join(folder, f"model_{code}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelError(f"model, band {code}: vvp exit status {result.returncode}: "
                             f"{(result.stdout + result.stderr).strip()[-400:]}")
        figures = read_figures(result.stdout)
        needed = ("f_model_ghz", "swing_vppd", "startup_ns", "crossings")
        missing = [name for name in needed if name not in figures]
        if missing:
            raise ModelError(f"model, band {code}: no {', '.join(missing)} in its output")
        results[code] = figures
        progress(f"model band {code}: {figures['f_model_ghz']:.5f} GHz from {figures['crossings']:.0f} "
                 f"crossings, {figures['swing_vppd']:.3f} Vppd, start-up {figures['startup_ns']:.1f} ns")
    return results


# transistors

def transistors(settings, folder):
    """Return the whole oscillator's frequency, swing and start-up in each band at mid vtune."""
    fixture = os.path.join(ROOT, "benches", "fixture.inc")
    text = deck_head("Whole oscillator at mid vtune", settings) + f"""\
.param bit0=0 bit1=0 ts={STEP:.3g} pins_set=0
.include {fixture}

* vtune at its midpoint
vvt vtune_src 0 dc {{vdd/2}}

"""
    lines = ["save v(tp) v(tn) v(outp) v(outn) v(vtune)"]
    for code in BANDS:
        lines += [f"alterparam bit0={code[1]}", f"alterparam bit1={code[0]}", "reset",
                  f"tran {STEP:.3g} {TRANSISTOR_STOP:.4e} 0 {STEP:.3g}",
                  f"wrdata vco_{code}.txt v(tp) v(tn) v(outp) v(outn) v(vtune)",
                  "destroy all"]
    run_ngspice(folder, "transistors", text + control(lines))

    results = {}
    for code in BANDS:
        path = os.path.join(folder, f"vco_{code}.txt")
        columns = model_fit.read_wrdata(path)
        t = model_fit.column(columns, "time", path)
        differential = model_fit.column(columns, "v(tp)", path) - model_fit.column(columns, "v(tn)", path)
        output = model_fit.column(columns, "v(outp)", path) - model_fit.column(columns, "v(outn)", path)
        frequency, count = model_fit.trace_frequency(t, differential, WINDOW_START, TRANSISTOR_STOP)
        periods = int(0.9 * (TRANSISTOR_STOP - WINDOW_START) * frequency)
        inside = t >= WINDOW_START
        results[code] = {
            "frequency": frequency,
            "swing": 2 * abs(model_fit.harmonic(t, differential, frequency, 1, t[-1], periods)),
            "swing_pp": float(np.ptp(differential[inside])),
            "out_swing": 2 * abs(model_fit.harmonic(t, output, frequency, 1, t[-1], periods)),
            "startup": model_fit.first_time_above(t, differential, STARTUP_LEVEL, EN_EDGE) - EN_EDGE,
            "vtune": float(np.mean(model_fit.column(columns, "v(vtune)", path)[inside])),
        }
        progress(f"transistors band {code}: {frequency / 1e9:.5f} GHz from {count} crossings, "
                 f"{results[code]['swing']:.3f} Vppd, start-up {results[code]['startup'] * 1e9:.1f} ns, "
                 f"vtune {results[code]['vtune']:.4f} V")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Set the model's parameters from block runs and compare it with the transistors")
    parser.parse_args(argv)
    began = time.monotonic()
    settings = environment()
    folder = settings["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    progress(f"model bench at {settings['SIGNOFF_CORNER']}, {settings['vdd']} V, {settings['temp']} C")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        return compare(settings, folder, began, pool)


def compare(settings, folder, began, pool):
    """Set the parameters from the block runs, run the model and compare it with the transistors."""
    # Start the whole oscillator first, in its own ngspice process beside the block runs,
    # because it needs none of their results and is the longest run.
    circuit_run = pool.submit(transistors, settings, folder)

    # simulate the blocks
    inductance, resistance, fixed = passives(settings, folder)
    lowest, highest = drive_frequencies(settings, folder, inductance, resistance)
    core = core_drive(settings, folder, highest, inductance, resistance)
    unit = units(settings, folder, highest)
    grid = vtune_grid(settings["vdd"])
    cv = varactor(settings, folder, highest, grid)
    delay = bias_delay(settings, folder)

    # sweep the core's frequency at band 00's swing
    swing = model_fit.loss_amplitude(AMPLITUDES, [row["conductance"] for row in core],
                                     model_fit.series_admittance(highest, inductance, resistance).real)
    progress(f"band 00's swing from the core's conductance: {swing:.3f} V")
    frequencies = np.linspace(lowest * (1 - FREQUENCY_MARGIN), highest * (1 + FREQUENCY_MARGIN), FREQUENCY_POINTS)
    sweep = core_sweep(settings, folder, frequencies, swing, inductance, resistance)

    # write and print the parameters
    pairs = parameters(settings, inductance, resistance, fixed, core, unit, sweep, cv, grid, delay)
    parameter_path = os.path.join(folder, "model_params.txt")
    model_fit.write_parameters(parameter_path, pairs,
                               [f"Haulo model parameters at {settings['SIGNOFF_CORNER']}, from the model bench's block runs"])
    progress(f"parameters in {parameter_path}:")
    with open(parameter_path) as handle:
        for line in handle:
            progress(f"  {line.rstrip()}")

    # compare the model with the transistors
    model = run_model(settings, folder, parameter_path)
    circuit = circuit_run.result()
    errors, worst = model_fit.band_errors({code: model[code]["f_model_ghz"] * 1e9 for code in BANDS},
                                          {code: circuit[code]["frequency"] for code in BANDS})

    # report
    for code in BANDS:
        print(f"f_model_{code}_ghz = {model[code]['f_model_ghz']:.6f}")
        print(f"f_transistor_{code}_ghz = {circuit[code]['frequency'] / 1e9:.6f}")
        print(f"err_{code}_pct = {errors[code]:.4f}")
        print(f"swing_model_{code}_vppd = {model[code]['swing_vppd']:.4f}")
        print(f"swing_transistor_{code}_vppd = {circuit[code]['swing']:.4f}")
        print(f"startup_model_{code}_ns = {model[code]['startup_ns']:.2f}")
        print(f"startup_transistor_{code}_ns = {circuit[code]['startup'] * 1e9:.2f}")
    progress(f"worst band {worst}, run took {time.monotonic() - began:.0f} s")
    print(f"model_err_pct = {abs(errors[worst]):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        sys.exit(1)
