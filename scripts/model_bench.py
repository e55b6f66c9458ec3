#!/usr/bin/env python3
"""Haulo model bench"""

import argparse
import cmath
import concurrent.futures
import functools
import math
import os
import re
import subprocess
import sys
import threading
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
FREQUENCY_POINTS = 7
FREQUENCY_MARGIN = 0.03
VTUNE_STEP = 0.1
VTUNE_MARGIN = 0.2

# Each drive runs until its AC-coupled nodes have settled and is read over its last
# periods, with the periods before as a check that nothing still drifts.
CORE_PERIODS = 10
CORE_RUN = 14e-9
CORE_STEP = "4p"
BLOCK_PERIODS = 8
BLOCK_RUN = 8e-9
BLOCK_STEP = "4p"
SETTLE_TOLERANCE = 2e-3

# Each segment is read with its own tap moved to its level at these supplies, on every
# other vtune point and at fewer swings than the varactor, since its change is smooth.
SEGMENTS = 3
SEGMENT_SUPPLIES = (1.62, 1.8, 1.98)
SEGMENT_AMPLITUDES = (0.6, 1.1, 1.6, 2.2)

# The core driven in place is read at the model's own frequency and swing, with the
# harmonics that its own currents set across the tank, over the last periods of 34 ns:
# the varactor gates' mean level follows the swing through 10 kohm against about 0.9 pF,
# and after 14 ns it still moves the frequency by 0.1 % at the ends of the tuning range.
# A pure sine leaves errors of 0.05 to 0.2 % that change with vtune.
RESIDUAL_RUN = 34e-9
HARMONICS = (3, 5)

# The in-place shifts move the model's swing by up to a sixth, and the blocks' capacitance
# against swing, read at code 00 and mid vtune, rises several times faster there than the
# core's in place. Each further pass reads the core where the one before left the model.
CALIBRATION_PASSES = 3

# KVCO points either side of mid vtune, and the supply pushing at vtune held at 0.9 V
KVCO_STEP = 0.2
KVCO_SIDE = 3
PUSHING_VTUNE = 0.9
PUSHING_BANDS = ("00", "11")

# transistor transient: mid vtune first, then a step to each further point
STEP = 20e-12
MID_STOP = 150e-9
WINDOW_START = 110e-9
EN_EDGE = 1.05e-9
STARTUP_LEVEL = 0.4
EDGE = 1e-9
READ_TIME = 12e-9
DRIFT_TOLERANCE = 3e-4

# The varactor gates settle through 10 kohm against about 0.9 pF after each vtune step,
# and a step in the supply moves the taps and the tail with them; each point waits 15 ns
# and 75 ns per volt of vtune step and 100 ns per volt of supply step before it is read.
SETTLE_BASE = 15e-9
SETTLE_PER_VTUNE = 75e-9
SETTLE_PER_SUPPLY = 100e-9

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
.param amp=0 fd=2.44e9 amp3=0 phase3=0 amp5=0 phase5=0

* supplies
vsup vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* pins through 1 kohm at code 00, enabled
ven en_src 0 {vlogic}
ren en_src en 1k
vband0 band0_src 0 0
rband0 band0_src band0 1k
vband1 band1_src 0 0
rband1 band1_src band1 1k
vtune vtune 0 {vdd/2}

* inductor
* It carries the tail current and sets the tank's common mode at twice the frequency,
* which moves the pair's and varactors' capacitance. Its series branch is taken off
* the measured admittance, so its winding capacitance stays in the core's part.
vind vdd vdd_ind 0
xind tp_ind tn_ind vdd_ind 0 ind_tank
xrails tp_ind tn_ind tp tn tank_rails

* differential drive, with the third and fifth harmonics that the core in place sees
vdrv tp drive3 dc 0 ac 1 sin(0 {amp} {fd})
vdrive3 drive3 drive5 dc 0 sin(0 {amp3} {3*fd} 0 0 {phase3})
vdrive5 drive5 tn dc 0 sin(0 {amp5} {5*fd} 0 0 {phase5})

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
    # the core's harmonic currents into a tank held at a pure sine, in the sine's phase
    unit = model_fit.harmonic(t, differential, frequency, 1, stop, CORE_PERIODS) / v1
    sources = {order: model_fit.harmonic(t, current, frequency, order, stop, CORE_PERIODS) / unit ** order
               for order in HARMONICS}
    row = {
        "frequency": frequency,
        "amplitude": amplitude,
        "sources": sources,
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


# varactor segments against their own taps

def segment_supplies(vdd):
    """Return the supplies whose tap levels each segment is read at, the corner's among them."""
    supplies = sorted(set(SEGMENT_SUPPLIES) | {vdd})
    merged = [supplies[0]]
    for supply in supplies[1:]:
        if supply - merged[-1] > 1e-3:
            merged.append(supply)
        elif abs(supply - vdd) < 1e-3:
            merged[-1] = supply
    return merged


def segment_rows(grid):
    """Return every other C-V point, always with the last."""
    rows = list(grid[::2])
    if rows[-1] != grid[-1]:
        rows.append(grid[-1])
    return rows


def segments(settings, folder, frequency, grid):
    """Return the taps' fractions of the supply and each segment's change as its own tap moves.

    Every segment's gate is fed from a second var_bias at another supply while the
    other two stay on the corner's taps; the change is read against an unmoved varactor
    in the same run. Returns (fractions, biases[k][j], supplies, rows, change[k, j, i, m])."""
    vdd = settings["vdd"]
    supplies = segment_supplies(vdd)
    corner = min(range(len(supplies)), key=lambda j: abs(supplies[j] - vdd))
    others = [j for j in range(len(supplies)) if j != corner]
    rows = segment_rows(grid)

    # a bias string at each other supply
    text = block_drive("Varactor segments against their own taps", settings) + "* bias strings at the other supplies\n"
    for j in others:
        text += (f"vsup{j} vdd{j} 0 {supplies[j]:.4f}\n"
                 f"ven{j} en{j} 0 {supplies[j]:.4f}\n"
                 f"xbias{j} en{j} vb1_{j} vb2_{j} vb3_{j} vboff{j} vdd{j} 0 var_bias\n")

    # the unmoved varactor and one with each segment moved
    text += "\n* tuning voltage\nvtune vtune 0 0.2\n\n* unmoved varactor\nvpc tp tpc 0\nvnc tn tnc 0\n" \
            "xvarc tpc tnc vtune vb1 vb2 vb3 0 vco_varactor\n\n* each segment on another supply's tap\n"
    currents = ["i(vpc)", "i(vnc)"]
    for k in range(SEGMENTS):
        for j in others:
            taps = [f"vb{n + 1}_{j}" if n == k else f"vb{n + 1}" for n in range(SEGMENTS)]
            text += (f"vp{k}_{j} tp tp{k}_{j} 0\nvn{k}_{j} tn tn{k}_{j} 0\n"
                     f"xvar{k}_{j} tp{k}_{j} tn{k}_{j} vtune {' '.join(taps)} 0 vco_varactor\n")
            currents += [f"i(vp{k}_{j})", f"i(vn{k}_{j})"]
    taps = [f"v(vb{n + 1})" for n in range(SEGMENTS)] + \
           [f"v(vb{n + 1}_{j})" for j in others for n in range(SEGMENTS)]
    start = BLOCK_RUN - BLOCK_PERIODS / frequency - 0.1e-9
    lines = ["op", f"wrdata segment_taps.txt {' '.join(taps)}", "destroy all", f"alterparam fd={frequency:.6e}"]
    for m, amplitude in enumerate(SEGMENT_AMPLITUDES):
        lines += [f"alterparam amp={amplitude}", "reset"]
        for i, point in enumerate(rows):
            lines += [f"alter vtune dc={point:.6f}",
                      f"tran {BLOCK_STEP} {BLOCK_RUN:.4e} {start:.4e} {BLOCK_STEP}",
                      f"wrdata segment_{m}_{i}.txt v(tp) v(tn) {' '.join(currents)}",
                      "destroy all"]
    run_ngspice(folder, "segments", text + "\n" + control(lines))

    # read the taps
    path = os.path.join(folder, "segment_taps.txt")
    levels = model_fit.read_wrdata(path)
    corner_taps = [float(model_fit.column(levels, f"v(vb{n + 1})", path)[0]) for n in range(SEGMENTS)]
    fractions = [tap / vdd for tap in corner_taps]
    biases = [[0.0] * len(supplies) for _ in range(SEGMENTS)]
    for n in range(SEGMENTS):
        biases[n][corner] = corner_taps[n]
        for j in others:
            biases[n][j] = float(model_fit.column(levels, f"v(vb{n + 1}_{j})", path)[0])
    progress("taps at " + ", ".join(f"{fraction:.4f}" for fraction in fractions) + " of the supply")

    # read each segment's change against the unmoved varactor
    change = np.zeros((SEGMENTS, len(supplies), len(rows), len(SEGMENT_AMPLITUDES)))
    for m in range(len(SEGMENT_AMPLITUDES)):
        for i in range(len(rows)):
            path = os.path.join(folder, f"segment_{m}_{i}.txt")
            columns = model_fit.read_wrdata(path)
            t = model_fit.column(columns, "time", path)
            differential = model_fit.column(columns, "v(tp)", path) - model_fit.column(columns, "v(tn)", path)

            def capacitance(name):
                current = 0.5 * (model_fit.column(columns, f"i(vp{name})", path)
                                 - model_fit.column(columns, f"i(vn{name})", path))
                y = model_fit.admittance(t, differential, current, frequency, t[-1], BLOCK_PERIODS)
                return model_fit.susceptance_capacitance(y, frequency)

            unmoved = capacitance("c")
            for k in range(SEGMENTS):
                for j in others:
                    change[k, j, i, m] = capacitance(f"{k}_{j}") - unmoved
            os.remove(path)
        middle = min(range(len(rows)), key=lambda i: abs(rows[i] - vdd / 2))
        progress(f"segments at {SEGMENT_AMPLITUDES[m]:.2f} V, vtune {rows[middle]:.2f} V: " + ", ".join(
            f"{k + 1} {change[k, j, middle, m] * 1e15:+.2f} fF at {supplies[j]:.2f} V"
            for k in range(SEGMENTS) for j in others))
    return fractions, biases, supplies, rows, change


# core driven in place

def residual_drives(settings, folder, name, points, inductance, resistance):
    """Drive the core at each point and return its capacitance and net conductance there.

    A point is a dict of code, vtune, supply, frequency, amplitude and harmonics. The net conductance
    is the drive's real admittance with the inductor, which the model's own balance makes
    zero at its operating point."""
    lines = []
    for n, point in enumerate(points):
        frequency = point["frequency"]
        start = RESIDUAL_RUN - 2 * CORE_PERIODS / frequency - 0.1e-9
        supply = point["supply"]
        for order in HARMONICS:
            peak, phase = point["harmonics"][order]
            lines += [f"alterparam amp{order}={peak:.6e}", f"alterparam phase{order}={phase:.4f}"]
        lines += [f"alterparam fd={frequency:.6e}", f"alterparam amp={point['amplitude']:.6f}",
                  f"alterparam vdd={supply:.6f}", f"alterparam vlogic={supply:.6f}", "reset",
                  f"alter vtune dc={point['vtune']:.6f}",
                  f"alter vband0 dc={supply * int(point['code'][1]):.6f}",
                  f"alter vband1 dc={supply * int(point['code'][0]):.6f}",
                  f"tran {CORE_STEP} {RESIDUAL_RUN:.4e} {start:.4e} {CORE_STEP}",
                  f"wrdata {name}_{n}.txt v(tp) v(tn) i(vdrv)",
                  "destroy all"]
    run_ngspice(folder, name, core_circuit(settings, "Core driven in place") + control(lines))

    results = []
    for n, point in enumerate(points):
        path = os.path.join(folder, f"{name}_{n}.txt")
        columns = model_fit.read_wrdata(path)
        t = model_fit.column(columns, "time", path)
        differential = model_fit.column(columns, "v(tp)", path) - model_fit.column(columns, "v(tn)", path)
        current = -model_fit.column(columns, "i(vdrv)", path)
        frequency = point["frequency"]
        series = model_fit.series_admittance(frequency, inductance, resistance)
        total = model_fit.admittance(t, differential, current, frequency, t[-1], CORE_PERIODS)
        earlier = model_fit.admittance(t, differential, current, frequency,
                                       t[-1] - CORE_PERIODS / frequency, CORE_PERIODS)
        capacitance = model_fit.susceptance_capacitance(total - series, frequency)
        drift = abs(capacitance / model_fit.susceptance_capacitance(earlier - series, frequency) - 1)
        if drift > SETTLE_TOLERANCE:
            raise ModelError(f"{path}: core capacitance still drifts by {drift * 100:.2f} % between windows")
        results.append({"capacitance": capacitance, "net_conductance": total.real})
        progress(f"core in place, code {point['code']}, vtune {point['vtune']:.2f} V, {point['supply']:.2f} V, "
                 f"{frequency / 1e9:.5f} GHz, {point['amplitude']:.3f} V: {capacitance * 1e15:.2f} fF, "
                 f"net {total.real * 1e3:+.4f} mS")
    return results


def harmonic_drive(core, frequency, amplitude, capacitance, inductance, resistance):
    """Return each harmonic's peak and phase in degrees for the drive's sources.

    Each is the voltage that the core's harmonic current, read with a pure sine of the
    same swing at mid vtune, sets across the core's capacitance and the inductor at that
    harmonic. The fundamental is sin(wt), so the k-th harmonic's phasor turns by (-j)^k."""
    drive = {}
    for order in HARMONICS:
        source = complex(float(np.interp(amplitude, AMPLITUDES, [row["sources"][order].real for row in core])),
                         float(np.interp(amplitude, AMPLITUDES, [row["sources"][order].imag for row in core])))
        omega = 2 * math.pi * frequency * order
        tank = 1j * omega * capacitance + 1.0 / (resistance + 1j * omega * inductance)
        voltage = -source / tank * (-1j) ** order
        drive[order] = (abs(voltage), math.degrees(cmath.phase(voltage)) + 90.0)
    return drive


# parameter file

def parameters(settings, inductance, resistance, fixed, core, unit, sweep, cv, grid, delay, parts):
    """Return the model's parameters as (name, value) pairs.

    parts holds the segments (fractions, biases, supplies, rows, change), the core's shift
    in place along each band's tuning range (vtunes, cap[band][i], conductance[band][i])
    and at the segment supplies with no unit and with three (cap[c][j], conductance[c][j])."""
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

    # segments against their own taps
    fractions, biases, supplies, rows, change = parts["segments"]
    pairs += [("segment_supply_points", len(supplies)), ("segment_vtune_points", len(rows)),
              ("segment_amplitude_points", len(SEGMENT_AMPLITUDES))]
    pairs += [(f"segment_vtune_v[{i}]", row) for i, row in enumerate(rows)]
    pairs += [(f"segment_amplitude_v[{m}]", amplitude) for m, amplitude in enumerate(SEGMENT_AMPLITUDES)]
    for k in range(SEGMENTS):
        pairs.append((f"tap_fraction[{k}]", fractions[k]))
        for j in range(len(supplies)):
            pairs.append((f"segment_bias_v[{k}][{j}]", biases[k][j]))
            for i in range(len(rows)):
                for m in range(len(SEGMENT_AMPLITUDES)):
                    pairs.append((f"segment_change_f[{k}][{j}][{i}][{m}]", change[k, j, i, m]))

    # core in place along the tuning range and at the other supplies
    vtunes, tuning_cap, tuning_conductance = parts["tuning"]
    pairs.append(("tuning_points", len(vtunes)))
    for i, point in enumerate(vtunes):
        pairs.append((f"tuning_vtune_v[{i}]", point))
        for c in range(len(BANDS)):
            pairs += [(f"tuning_cap_shift_f[{c}][{i}]", tuning_cap[c][i]),
                      (f"tuning_conductance_shift_s[{c}][{i}]", tuning_conductance[c][i])]
    supply_cap, supply_conductance = parts["supply"]
    pairs.append(("supply_points", len(supplies)))
    for j, supply in enumerate(supplies):
        pairs.append((f"supply_grid_v[{j}]", supply))
        for c in range(2):
            pairs += [(f"supply_cap_shift_f[{c}][{j}]", supply_cap[c][j]),
                      (f"supply_conductance_shift_s[{c}][{j}]", supply_conductance[c][j])]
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


def compile_model(folder):
    """Compile the model and its testbench, and return the binary's path."""
    binary = os.path.join(folder, "haulo_vco_tb.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise ModelError(f"iverilog: {(result.stderr or result.stdout).strip()[:400]}")
    return binary


def run_model(folder, binary, parameter_path, points, name):
    """Return the model's figures at each (band, supply, vtune) point."""
    results = {}
    for code, supply, vtune in points:
        arguments = ["vvp", "-n", binary, f"+haulo_params={parameter_path}", f"+band={code}",
                     f"+vdd={supply}", f"+vtune={vtune}",
                     f"+window_start_ns={WINDOW_START * 1e9}", f"+stop_ns={MID_STOP * 1e9}"]
        result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
        stem = f"{name}_{code}_{supply:.3f}_{vtune:.3f}".replace(".", "p")
        with open(os.path.join(folder, f"{stem}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelError(f"model, band {code}, {supply} V, vtune {vtune} V: vvp exit status "
                             f"{result.returncode}: {(result.stdout + result.stderr).strip()[-400:]}")
        figures = read_figures(result.stdout)
        needed = ("f_model_ghz", "swing_vppd", "startup_ns", "crossings", "amplitude_v", "capacitance_f", "frequency_hz")
        missing = [figure for figure in needed if figure not in figures]
        if missing:
            raise ModelError(f"model, band {code}, {supply} V, vtune {vtune} V: no {', '.join(missing)} in its output")
        results[(code, supply, vtune)] = figures
    progress(f"model: {len(points)} {name} points run")
    return results


# transistors

def kvco_vtunes(vdd):
    """Return the KVCO points, mid vtune and steps either side."""
    return [round(vdd / 2 + KVCO_STEP * k, 6) for k in range(-KVCO_SIDE, KVCO_SIDE + 1)]


def schedule(vdd, code):
    """Return a band's transient as (vtune, supply, start, stop) points.

    Mid vtune comes first, from the en edge. The points below follow downward, then
    those above upward, and for the pushing bands vtune held at 0.9 V at each supply,
    the corner's first. Every time falls on whole nanoseconds."""
    middle = round(vdd / 2, 6)
    vtunes = kvco_vtunes(vdd)
    order = [v for v in reversed(vtunes) if v < middle] + [v for v in vtunes if v > middle]
    wanted = [(v, vdd) for v in order]
    if code in PUSHING_BANDS:
        others = sorted((s for s in segment_supplies(vdd) if abs(s - vdd) > 1e-3), key=lambda s: (abs(s - vdd), s))
        wanted += [(PUSHING_VTUNE, supply) for supply in [vdd] + others]
    points = [(middle, vdd, 0.0, MID_STOP)]
    for vtune, supply in wanted:
        if any(abs(vtune - v) < 1e-6 and abs(supply - s) < 1e-6 for v, s, _, _ in points):
            continue
        previous = points[-1]
        settle = SETTLE_BASE + SETTLE_PER_VTUNE * abs(vtune - previous[0]) + SETTLE_PER_SUPPLY * abs(supply - previous[1])
        start = previous[3]
        stop = start + round((settle + READ_TIME) * 1e9) * 1e-9
        points.append((vtune, supply, start, stop))
    return points


def pwl(points, value, before=None):
    """Return a PWL vector that holds value(point) over each point, with EDGE ramps between.

    before gives (time, value) pairs ahead of the first point, for the pins' en edge."""
    pairs = list(before or [(0.0, value(points[0]))])
    for previous, point in zip(points, points[1:]):
        pairs += [(point[2], value(previous)), (point[2] + EDGE, value(point))]
    return "[ " + " ".join(f"{t:.6e} {v:.6f}" for t, v in pairs) + " ]"


def transistor_deck(settings, code, points):
    """Return the whole oscillator's deck for one band, vtune and the supply stepped."""
    fixture = os.path.join(ROOT, "benches", "fixture.inc")
    text = deck_head(f"Whole oscillator in band {code}, stepped", settings) + f"""\
.param bit0={code[1]} bit1={code[0]} ts={STEP:.3g} pins_set=0
.include {fixture}

* vtune through its steps
* A source holds the pin itself, since the fixture's 10 kohm and 5 pF would take 50 ns
* to follow each step.
vvt vtune_src 0 pwl{pwl(points, lambda point: point[0]).replace("[", "(").replace("]", ")")}
vstiff vtune vtune_src 0

"""
    lines = ["save v(tp) v(tn) v(vtune) v(vdd)"]

    # step the supplies, with the pins following them
    if any(abs(point[1] - points[0][1]) > 1e-6 for point in points):
        supply = lambda point: point[1]
        lines += [f"alter @vdd[pwl] = {pwl(points, supply)}",
                  f"alter @vdiv[pwl] = {pwl(points, supply)}",
                  f"alter @ven[pwl] = {pwl(points, supply, [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, points[0][1])])}"]
        for bit, name in ((code[1], "vband0"), (code[0], "vband1")):
            if bit == "1":
                lines.append(f"alter @{name}[pwl] = {pwl(points, supply, [(0.0, 0.0), (0.5e-9, 0.0), (0.6e-9, points[0][1])])}")
    lines += [f"tran {STEP:.3g} {points[-1][3]:.4e} 0 {STEP:.3g}",
              f"wrdata vco_{code}.txt v(tp) v(tn) v(vtune) v(vdd)"]
    return text + control(lines)


def transistor_band(settings, folder, code):
    """Return one band's whole-oscillator figures at mid vtune and its frequency at every point."""
    points = schedule(settings["vdd"], code)
    run_ngspice(folder, f"transistors_{code}", transistor_deck(settings, code, points))
    path = os.path.join(folder, f"vco_{code}.txt")
    columns = model_fit.read_wrdata(path)
    t = model_fit.column(columns, "time", path)
    differential = model_fit.column(columns, "v(tp)", path) - model_fit.column(columns, "v(tn)", path)

    # mid vtune: frequency, swing and start-up
    frequency, count = model_fit.trace_frequency(t, differential, WINDOW_START, MID_STOP)
    periods = int(0.9 * (MID_STOP - WINDOW_START) * frequency)
    mid = {
        "frequency": frequency,
        "swing": 2 * abs(model_fit.harmonic(t, differential, frequency, 1, MID_STOP, periods)),
        "startup": model_fit.first_time_above(t, differential, STARTUP_LEVEL, EN_EDGE) - EN_EDGE,
    }

    # every point, read over its last periods, with its pins checked
    steps = model_fit.step_frequencies(t, differential, [point[3] for point in points], READ_TIME)
    frequencies = {}
    for (vtune, supply, start, stop), (f, drift) in zip(points, steps):
        inside = (t >= stop - READ_TIME) & (t <= stop)
        held = float(np.mean(model_fit.column(columns, "v(vtune)", path)[inside]))
        fed = float(np.mean(model_fit.column(columns, "v(vdd)", path)[inside]))
        if abs(held - vtune) > 1e-3 or abs(fed - supply) > 1e-3:
            raise ModelError(f"{path}: at {stop * 1e9:.0f} ns vtune reads {held:.4f} V and vdd {fed:.4f} V, "
                             f"set to {vtune} and {supply} V")
        if abs(drift) > DRIFT_TOLERANCE:
            raise ModelError(f"{path}: band {code}, vtune {vtune} V, {supply} V: the frequency still drifts "
                             f"by {drift * 1e6:.0f} ppm across its read window")
        frequencies[(vtune, supply)] = f
        progress(f"transistors band {code}, vtune {vtune:.2f} V, {supply:.2f} V: {f / 1e9:.5f} GHz "
                 f"(drift {drift * 1e6:+.0f} ppm)")
    progress(f"transistors band {code}: {frequency / 1e9:.5f} GHz at mid vtune from {count} crossings, "
             f"{mid['swing']:.3f} Vppd, start-up {mid['startup'] * 1e9:.1f} ns")
    return {"mid": mid, "points": frequencies}


class Lane:
    """Hand out queued runs to whichever thread asks, and keep their results.

    A helper that drains the lane waits for more runs until the lane is closed, since
    the calibration's passes queue their drives only as each pass begins."""

    def __init__(self, jobs):
        self.jobs = list(jobs)
        self.results = {}
        self.failure = None
        self.closed = False
        self.condition = threading.Condition()

    def add_first(self, jobs):
        with self.condition:
            self.jobs[:0] = jobs
            self.condition.notify_all()

    def close(self):
        """Let drain return once the queue is empty."""
        with self.condition:
            self.closed = True
            self.condition.notify_all()

    def run(self, job):
        key, work = job
        try:
            value = work()
        except BaseException as error:
            with self.condition:
                self.failure = error
                self.jobs.clear()
                self.condition.notify_all()
            raise
        with self.condition:
            self.results[key] = value
            self.condition.notify_all()

    def drain(self):
        """Run queued jobs until the lane is closed and none is left, or a job fails."""
        while True:
            with self.condition:
                while not self.jobs and not self.closed and self.failure is None:
                    self.condition.wait()
                if not self.jobs:
                    return
                job = self.jobs.pop(0)
            self.run(job)

    def wait_for(self, keys):
        """Run queued jobs until every key has its result, and return them."""
        while True:
            with self.condition:
                if self.failure is not None:
                    raise ModelError(f"a run beside this one failed: {self.failure}")
                if all(key in self.results for key in keys):
                    return [self.results[key] for key in keys]
                job = self.jobs.pop(0) if self.jobs else None
                if job is None:
                    # another thread holds the runs still missing
                    self.condition.wait()
                    continue
            self.run(job)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Set the model's parameters from block runs and compare it with the transistors")
    parser.parse_args(argv)
    began = time.monotonic()
    settings = environment()
    folder = settings["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    progress(f"model bench at {settings['SIGNOFF_CORNER']}, {settings['vdd']} V, {settings['temp']} C")
    return compare(settings, folder, began)


def model_parameters(settings, folder, blocks, parts, name):
    """Write a parameter file and return its path."""
    pairs = parameters(settings, *blocks, parts)
    path = os.path.join(folder, f"{name}.txt")
    model_fit.write_parameters(path, pairs,
                               [f"Haulo model parameters at {settings['SIGNOFF_CORNER']}, from the model bench's block runs"])
    return path


def tuning_shifts(vtunes, residuals):
    """Return each band's shift along the tuning range from the residuals in place.

    residuals maps a band to its residual at each vtune. Bands 00 and 11 take theirs
    whole. Bands 01 and 10 take only their change from mid vtune, on an offset shared
    out by the units on between 00's and 11's at mid vtune, so that a unit driven from
    the wrong bit still shows at mid vtune."""
    middle = len(vtunes) // 2
    rows = []
    for units, code in enumerate(BANDS):
        row = list(residuals[code])
        if code not in ("00", "11"):
            offset = residuals["00"][middle] + units / 3 * (residuals["11"][middle] - residuals["00"][middle])
            row = [value - row[middle] + offset for value in row]
        rows.append(row)
    return rows


def drive_point(figures, point, blocks):
    """Return the core drive at a model point: its code, vtune, supply, frequency, swing and harmonics."""
    code, supply, vtune = point
    inductance, resistance, core = blocks[0], blocks[1], blocks[3]
    frequency, amplitude = figures["frequency_hz"], figures["amplitude_v"]
    return {"code": code, "vtune": vtune, "supply": supply, "frequency": frequency, "amplitude": amplitude,
            "harmonics": harmonic_drive(core, frequency, amplitude, figures["capacitance_f"], inductance, resistance)}


def calibrate(settings, folder, binary, blocks, parts, inductance, resistance, lane):
    """Add the core's shift in place along each band's tuning range and at the other supplies.

    The core is driven along each band's tuning range at the model's own frequency and
    swing, and at codes 00 and 11 and mid vtune at the other supplies; the model takes
    what the drive adds to its own capacitance and conductance there. Each pass drives
    the core where the previous pass left the model and adds what is still missing."""
    vdd = settings["vdd"]
    vtunes = kvco_vtunes(vdd)
    supplies = parts["segments"][2]
    for number in range(1, CALIBRATION_PASSES + 1):
        progress(f"calibration pass {number} of {CALIBRATION_PASSES}")

        # along the tuning range
        path = model_parameters(settings, folder, blocks, parts, f"model_params_pass{number}")
        points = [(code, vdd, vtune) for code in BANDS for vtune in vtunes]
        model = run_model(folder, binary, path, points, f"pass{number}_tuning")
        drive_points = [drive_point(model[point], point, blocks) for point in points]

        # two halves, so that either thread may take one
        half = len(drive_points) // 2
        names = [f"core_tuning_low_pass{number}", f"core_tuning_high_pass{number}"]
        lane.add_first([(name, functools.partial(residual_drives, settings, folder, name, part, inductance, resistance))
                        for name, part in zip(names, (drive_points[:half], drive_points[half:]))])
        low, high = lane.wait_for(names)
        cap = {code: [0.0] * len(vtunes) for code in BANDS}
        conductance = {code: [0.0] * len(vtunes) for code in BANDS}
        for (code, _, vtune), drive in zip(points, low + high):
            i = vtunes.index(vtune)
            cap[code][i] = drive["capacitance"] - model[(code, vdd, vtune)]["capacitance_f"]
            conductance[code][i] = drive["net_conductance"]
        _, cap_rows, conductance_rows = parts["tuning"]
        parts["tuning"] = (vtunes, accumulate(cap_rows, tuning_shifts(vtunes, cap)),
                           accumulate(conductance_rows, tuning_shifts(vtunes, conductance)))
        for code in BANDS:
            progress(f"core in place along band {code}, pass {number}: " + ", ".join(
                f"{vtune:.2f} V {cap[code][i] * 1e15:+.2f} fF {conductance[code][i] * 1e3:+.4f} mS"
                for i, vtune in enumerate(vtunes)))

        # at the other supplies
        path = model_parameters(settings, folder, blocks, parts, f"model_params_pass{number}_supply")
        others = [supply for supply in supplies if abs(supply - vdd) > 1e-3]
        points = [(code, supply, vdd / 2) for code in ("00", "11") for supply in others]
        model = run_model(folder, binary, path, points, f"pass{number}_supply")
        drives = residual_drives(settings, folder, f"core_supply_pass{number}",
                                 [drive_point(model[point], point, blocks) for point in points], inductance, resistance)
        supply_cap = [[0.0] * len(supplies) for _ in range(2)]
        supply_conductance = [[0.0] * len(supplies) for _ in range(2)]
        for (code, supply, vtune), drive in zip(points, drives):
            c, j = (0 if code == "00" else 1), supplies.index(supply)
            supply_cap[c][j] = drive["capacitance"] - model[(code, supply, vtune)]["capacitance_f"]
            supply_conductance[c][j] = drive["net_conductance"]
        cap_rows, conductance_rows = parts["supply"]
        parts["supply"] = (accumulate(cap_rows, supply_cap), accumulate(conductance_rows, supply_conductance))
        progress(f"core in place at the other supplies, pass {number}: " + ", ".join(
            f"code {code} {supply:.2f} V {supply_cap[c][j] * 1e15:+.2f} fF, {supply_conductance[c][j] * 1e3:+.4f} mS"
            for c, code in enumerate(("00", "11")) for j, supply in enumerate(supplies)))


def accumulate(rows, additions):
    """Return rows with each row of additions added point by point."""
    if len(rows) != len(additions) or any(len(row) != len(added) for row, added in zip(rows, additions)):
        raise ModelError("a pass's shifts and the earlier passes' differ in shape")
    return [[value + addition for value, addition in zip(row, added)] for row, added in zip(rows, additions)]


def compare(settings, folder, began):
    """Set the parameters from the block runs, run the model and compare it with the transistors."""
    vdd = settings["vdd"]

    # Queue the whole oscillator's bands, the longest runs, on a second thread. The main
    # thread runs the blocks, then helps with whatever bands are left.
    lane = Lane([(code, functools.partial(transistor_band, settings, folder, code))
                 for code in ("00", "11", "10", "01")])
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        helper = pool.submit(lane.drain)
        try:
            parameter_path = build(settings, folder, lane)
        except BaseException:
            with lane.condition:
                lane.jobs.clear()
            lane.close()
            raise
        lane.close()
        model = final_model_runs(settings, folder, parameter_path)
        lane.drain()
        helper.result()
    circuit = {code: lane.results[code] for code in BANDS}
    report(settings, model, circuit)
    progress(f"run took {time.monotonic() - began:.0f} s")
    return 0


def build(settings, folder, lane):
    """Simulate the blocks, drive the core in place and write the final parameter file."""
    inductance, resistance, fixed = passives(settings, folder)
    lowest, highest = drive_frequencies(settings, folder, inductance, resistance)
    core = core_drive(settings, folder, highest, inductance, resistance)
    unit = units(settings, folder, highest)
    grid = vtune_grid(settings["vdd"])
    cv = varactor(settings, folder, highest, grid)
    delay = bias_delay(settings, folder)
    parts = {"segments": segments(settings, folder, highest, grid)}

    # sweep the core's frequency at band 00's swing
    swing = model_fit.loss_amplitude(AMPLITUDES, [row["conductance"] for row in core],
                                     model_fit.series_admittance(highest, inductance, resistance).real)
    progress(f"band 00's swing from the core's conductance: {swing:.3f} V")
    frequencies = np.linspace(lowest * (1 - FREQUENCY_MARGIN), highest * (1 + FREQUENCY_MARGIN), FREQUENCY_POINTS)
    sweep = core_sweep(settings, folder, frequencies, swing, inductance, resistance)

    # drive the core in place, then write and print the parameters
    blocks = (inductance, resistance, fixed, core, unit, sweep, cv, grid, delay)
    supplies = parts["segments"][2]
    vtunes = kvco_vtunes(settings["vdd"])
    parts["tuning"] = (vtunes, [[0.0] * len(vtunes)] * len(BANDS), [[0.0] * len(vtunes)] * len(BANDS))
    parts["supply"] = ([[0.0] * len(supplies)] * 2, [[0.0] * len(supplies)] * 2)
    binary = compile_model(folder)
    calibrate(settings, folder, binary, blocks, parts, inductance, resistance, lane)
    parameter_path = model_parameters(settings, folder, blocks, parts, "model_params")
    progress(f"parameters in {parameter_path}:")
    with open(parameter_path) as handle:
        for line in handle:
            progress(f"  {line.rstrip()}")
    return parameter_path


def comparison_points(vdd):
    """Return the model's points: every band at the KVCO points, the pushing bands at 0.9 V."""
    points = [(code, vdd, vtune) for code in BANDS for vtune in kvco_vtunes(vdd)]
    points += [(code, supply, PUSHING_VTUNE) for code in PUSHING_BANDS for supply in segment_supplies(vdd)]
    return list(dict.fromkeys(points))


def final_model_runs(settings, folder, parameter_path):
    binary = os.path.join(folder, "haulo_vco_tb.vvp")
    return run_model(folder, binary, parameter_path, comparison_points(settings["vdd"]), "final")


def label(value):
    return f"{value:.2f}".replace(".", "v")


def report(settings, model, circuit):
    """Print each band's mid-vtune comparison, then the KVCO and pushing errors."""
    vdd = settings["vdd"]
    middle = round(vdd / 2, 6)
    missing = [code for code in BANDS if code not in circuit]
    if missing:
        raise ModelError(f"no transistor run for band(s) {', '.join(missing)}")

    # mid vtune
    errors, worst = model_fit.band_errors({code: model[(code, vdd, middle)]["f_model_ghz"] * 1e9 for code in BANDS},
                                          {code: circuit[code]["mid"]["frequency"] for code in BANDS})
    for code in BANDS:
        ours, theirs = model[(code, vdd, middle)], circuit[code]["mid"]
        print(f"f_model_{code}_ghz = {ours['f_model_ghz']:.6f}")
        print(f"f_transistor_{code}_ghz = {theirs['frequency'] / 1e9:.6f}")
        print(f"err_{code}_pct = {errors[code]:.4f}")
        print(f"swing_model_{code}_vppd = {ours['swing_vppd']:.4f}")
        print(f"swing_transistor_{code}_vppd = {theirs['swing']:.4f}")
        print(f"startup_model_{code}_ns = {ours['startup_ns']:.2f}")
        print(f"startup_transistor_{code}_ns = {theirs['startup'] * 1e9:.2f}")

    # KVCO along each band at the corner's supply
    vtunes = kvco_vtunes(vdd)
    ours = {code: model_fit.slopes({v: model[(code, vdd, v)]["f_model_ghz"] * 1e9 for v in vtunes}) for code in BANDS}
    theirs = {code: model_fit.slopes({v: circuit[code]["points"][(v, vdd)] for v in vtunes}) for code in BANDS}
    kvco_errors, kvco_worst = model_fit.slope_errors(ours, theirs)
    for code in BANDS:
        for (centre, slope), (_, reference) in zip(ours[code], theirs[code]):
            print(f"kvco_model_{code}_{label(centre)}_mhz_v = {slope / 1e6:.2f}")
            print(f"kvco_transistor_{code}_{label(centre)}_mhz_v = {reference / 1e6:.2f}")

    # pushing at vtune held
    supplies = segment_supplies(vdd)
    ours = {code: model_fit.slopes({s: model[(code, s, PUSHING_VTUNE)]["f_model_ghz"] * 1e9 for s in supplies})
            for code in PUSHING_BANDS}
    theirs = {code: model_fit.slopes({s: circuit[code]["points"][(PUSHING_VTUNE, s)] for s in supplies})
              for code in PUSHING_BANDS}
    pushing_errors, pushing_worst = model_fit.slope_errors(ours, theirs)
    for code in PUSHING_BANDS:
        for (centre, slope), (_, reference) in zip(ours[code], theirs[code]):
            print(f"pushing_model_{code}_{label(centre)}_mhz_v = {slope / 1e6:.2f}")
            print(f"pushing_transistor_{code}_{label(centre)}_mhz_v = {reference / 1e6:.2f}")

    progress(f"worst band {worst}; worst KVCO band {kvco_worst[0]} at {kvco_worst[1]:.2f} V; "
             f"worst pushing band {pushing_worst[0]} at {pushing_worst[1]:.2f} V")
    print(f"model_err_pct = {abs(errors[worst]):.4f}")
    print(f"kvco_err_pct = {abs(kvco_errors[kvco_worst]):.4f}")
    print(f"pushing_err_pct = {abs(pushing_errors[pushing_worst]):.4f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        sys.exit(1)
