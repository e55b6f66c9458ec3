#!/usr/bin/env python3
"""Phase noise estimate"""

import argparse
import math
import os
import sys

import numpy as np

import pair_gm
import tuning

BOLTZMANN = 1.380649e-23
BANDS = ("11", "10", "01", "00")
POINTS = ("b11_low", "b11_steep", "b10_steep", "b01_steep", "b00_steep", "b00_high")
OFFSET_HZ = 1e6
TAPS = ("vb1", "vb2", "vb3")
GATES = ("gp1", "gp2", "gp3")
# The held differential voltage may sit below its target by the feeds' 1 mohm drop.
HOLD_TOLERANCE = 0.005
# The noise is taken at the bench's rounded f0, within this share of the resonance.
FREQUENCY_TOLERANCE = 1e-3


MeasurementError = pair_gm.MeasurementError


class Resistor:
    def __init__(self, name, first, second):
        self.name = name
        self.first = first
        self.second = second


def read_table(path, columns):
    """Read a wrdata file with a header line; return its rows as an array."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")
    if len(lines[0]) != columns:
        raise MeasurementError(f"{path}: header has {len(lines[0])} columns, expected {columns}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != columns:
        raise MeasurementError(f"{path}: a data row does not have {columns} numbers")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value is not finite")
    return rows


def resonance(path):
    """Find f0 where the tank's admittance turns from inductive to capacitive.

    Returns f0, the admittance there and dB/domega there."""
    rows = read_table(path, 3)
    frequency = rows[:, 0]
    admittance = 1.0 / (rows[:, 1] + 1j * rows[:, 2])
    susceptance = admittance.imag
    crossings = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(crossings) != 1:
        raise MeasurementError(f"{path}: {len(crossings)} resonances in the sweep, expected one")
    k = crossings[0]
    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    f0 = frequency[k] + share * (frequency[k + 1] - frequency[k])
    y0 = admittance[k] + share * (admittance[k + 1] - admittance[k])
    slope = (susceptance[k + 1] - susceptance[k]) / (2 * math.pi * (frequency[k + 1] - frequency[k]))
    return f0, y0, slope


def steepest(directory, band):
    """Return the steepest step of a band's resonance grid as (vtune at its middle, K)."""
    path = os.path.join(directory, f"pn_grid_{band}.txt")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.shape[0] < 3 or rows.shape[1] != 3:
        raise MeasurementError(f"{path}: expected rows of step, vtune and f0")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 2] <= 0):
        raise MeasurementError(f"{path}: a grid point has no resonance")
    steps = np.diff(rows[:, 1])
    if np.any(steps <= 0):
        raise MeasurementError(f"{path}: vtune does not rise along the grid")
    slopes = np.diff(rows[:, 2]) / steps
    k = int(np.argmax(slopes))
    return (rows[k, 1] + rows[k + 1, 1]) / 2, slopes[k]


def read_resistors(path):
    """Return the resistors of an ngspice 'listing e' file."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    resistors = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            match = pair_gm.LISTING_CARD.match(line)
            if not match:
                continue
            words = match.group(1).lower().split()
            if not words[0].startswith("r"):
                continue
            if len(words) < 4 or "=" in "".join(words[1:3]):
                raise MeasurementError(f"{path}:{number}: resistor card without two nodes and a value")
            resistors.append(Resistor(*words[:3]))
    return resistors


def read_noise(path):
    """Read a one-frequency ngspice noise plot written as an ASCII raw file.

    Returns the frequency and each vector's density in V/sqrt(Hz)."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            try:
                count = int(header.get("No. Variables", "0"))
                names = [words.split()[1] for words in lines[number + 1:number + 1 + count]]
            except (ValueError, IndexError):
                raise MeasurementError(f"{path}: unreadable variable list") from None
            body = lines[number + 1 + len(names):]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    else:
        raise MeasurementError(f"{path}: no variable list")
    if header.get("Flags") != "real" or not header.get("Plotname", "").startswith("Noise Spectral Density"):
        raise MeasurementError(f"{path}: not a real noise plot")
    if header.get("No. Points") != "1":
        raise MeasurementError(f"{path}: expected one frequency, found {header.get('No. Points')}")
    if not names or not body or body[0].strip() != "Values:":
        raise MeasurementError(f"{path}: variable list and values do not match its header")
    words = " ".join(body[1:]).split()
    if len(words) != len(names) + 1:
        raise MeasurementError(f"{path}: {len(words) - 1} values for {len(names)} variables")
    try:
        values = dict(zip((name.lower() for name in names), (float(word) for word in words[1:])))
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not all(math.isfinite(value) and value >= 0 for value in values.values()):
        raise MeasurementError(f"{path}: a density is negative or not finite")
    if "frequency" not in values or "onoise_spectrum" not in values:
        raise MeasurementError(f"{path}: no frequency or output noise")
    return values["frequency"], values


def device_density(values, name, path):
    """Return one device's output noise density; ngspice names MOSFETs onoise.X and resistors onoise_X."""
    found = [values[key] for key in ("onoise." + name, "onoise_" + name) if key in values]
    if len(found) != 1:
        raise MeasurementError(f"{path}: no single noise vector for {name}")
    return found[0]


def find_tail(mosfets, resistors):
    """Find the pair's devices and the tail's: the devices between the pair's sources and a supply.

    A supply is any MOSFET's bulk net. Returns (pair names, tail names)."""
    first, second, sides = pair_gm.find_pair(mosfets)
    pair = {name for names in sides.values() for name in names}
    by_name = {mosfet.name: mosfet for mosfet in mosfets}

    # take the pair's far channel end as the tail node
    tails = set()
    for net, names in sides.items():
        for name in names:
            ends = {by_name[name].drain, by_name[name].source} - {net}
            if len(ends) != 1:
                raise MeasurementError(f"pair device {name} has both channel ends on {net}")
            tails |= ends
    if len(tails) != 1:
        raise MeasurementError(f"the pair's sources are on {len(tails)} nets ({', '.join(sorted(tails))})")
    tail = tails.pop()

    # walk resistors and channels from the tail node to the supplies
    stops = {mosfet.bulk for mosfet in mosfets} | {first, second}
    if tail in stops:
        raise MeasurementError(f"the pair's sources sit on the supply {tail}")
    links = [(r.name, r.first, r.second) for r in resistors]
    links += [(m.name, m.drain, m.source) for m in mosfets if m.name not in pair]
    devices, seen, frontier = set(), {tail}, [tail]
    while frontier:
        net = frontier.pop()
        for name, one, other in links:
            if net not in (one, other):
                continue
            devices.add(name)
            far = other if net == one else one
            if far not in stops and far not in seen:
                seen.add(far)
                frontier.append(far)
    if not devices:
        raise MeasurementError(f"no tail device on {tail}")
    return sorted(pair), sorted(devices)


def active_psd(values, devices, impedance, path):
    """Refer the listed devices' output noise to a differential current at the tank, A^2/Hz.

    Each device's density at v(tp,tn) over the differential impedance at the same
    frequency and operating point is the tank current that would make it."""
    return sum(device_density(values, name, path) ** 2 for name in devices) / abs(impedance) ** 2


def cycle_average(theta, psd):
    """Average a noise current over the cycle, weighted by the tank's impulse sensitivity 2 sin^2(theta).

    The factor 2 keeps a stationary source at its own value. theta runs evenly over half
    a cycle, from 0 to pi; the other half repeats it."""
    intervals = len(theta) - 1
    if intervals < 2 or intervals % 2:
        raise MeasurementError(f"expected an even number of steps over half a cycle, found {intervals}")
    if abs(theta[0]) > 1e-4 or abs(theta[-1] - math.pi) > 1e-4 or np.ptp(np.diff(theta)) > 1e-4:
        raise MeasurementError("theta does not run evenly from 0 to pi")
    weights = np.ones(len(theta))
    weights[[0, -1]] = 0.5
    return float(np.sum(weights * 2 * np.sin(theta) ** 2 * psd) / intervals)


def held_noise(prefix, devices, amplitude, f0):
    """Return theta and the active noise current at each held point of the swing."""
    rows = read_table(prefix + "_hold.txt", 5)
    steps, theta, held = rows[:, 0], rows[:, 1], rows[:, 2]
    if not np.array_equal(steps, np.arange(len(steps))):
        raise MeasurementError(f"{prefix}_hold.txt: steps are not 0, 1, 2, ...")
    target = amplitude * np.cos(theta)
    miss = np.abs(held - target)
    if np.any(miss > HOLD_TOLERANCE * amplitude + 1e-3):
        k = int(np.argmax(miss))
        raise MeasurementError(f"{prefix}_hold.txt: step {k} held at {held[k]:.4f} V, "
                               f"not at A cos(theta) = {target[k]:.4f} V")
    psd = []
    for k, row in enumerate(rows):
        path = f"{prefix}_hold_{k}.raw"
        frequency, values = read_noise(path)
        if abs(frequency - f0) > FREQUENCY_TOLERANCE * f0:
            raise MeasurementError(f"{path}: noise at {frequency:.6g} Hz, not at f0 = {f0:.6g} Hz")
        psd.append(active_psd(values, devices, complex(row[3], row[4]), path))
    return theta, np.array(psd)


def window_frequency(time, voltage, pin, start, stop, path):
    """Return a window's frequency from its rising crossings, the same from each half, and the mean pin."""
    inside = (time >= start) & (time <= stop)
    crossings = tuning.rising_crossings(time[inside], voltage[inside])
    if crossings.size < tuning.MIN_PERIODS + 1:
        raise MeasurementError(f"{path}: {max(crossings.size - 1, 0)} periods from {start:.4g} to {stop:.4g} s, "
                               f"at least {tuning.MIN_PERIODS} needed")
    frequency = (crossings.size - 1) / (crossings[-1] - crossings[0])
    half = crossings.size // 2
    halves = [(part.size - 1) / (part[-1] - part[0]) for part in (crossings[:half + 1], crossings[half:])]

    # average the pin over whole periods
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (pin[1:] + pin[:-1]) * np.diff(time))))
    span = np.interp(crossings[[0, -1]], time, charge)
    level = (span[1] - span[0]) / (crossings[-1] - crossings[0])
    return frequency, halves, level


def large_signal_kvco(prefix, scalars, dv):
    """Slope between the transient's two windows, a vtune step either side of the point.

    Returns K, the frequency error's share of the slope (from the spread of each window's
    two halves), and the windows' frequencies."""
    path = prefix + "_tran.txt"
    try:
        time, tp, tn, pin = tuning.read_trace(path)
    except tuning.TuningError as error:
        raise MeasurementError(str(error)) from None
    low = window_frequency(time, tp - tn, pin, scalars["low_from"], scalars["low_to"], path)
    high = window_frequency(time, tp - tn, pin, scalars["high_from"], scalars["high_to"], path)
    step = high[2] - low[2]
    if not step > dv:
        raise MeasurementError(f"{path}: vtune moves {step * 1e3:.1f} mV between the windows, "
                               f"expected about {2 * dv * 1e3:.1f} mV")
    change = high[0] - low[0]
    error = abs(low[1][0] - low[1][1]) + abs(high[1][0] - high[1][1])
    share = error / abs(change) if change else math.inf
    return change / step, share, low[0], high[0]


def leeson(factor, kt, amplitude, loss, f0, q_loaded):
    """Leeson's expression at 1 MHz, linear."""
    power = amplitude ** 2 * loss / 2
    return (2 * factor * kt / power) * (f0 / (2 * q_loaded * OFFSET_HZ)) ** 2


def fm_term(kvco, tap_psd, own_psd):
    """FM term at 1 MHz: taps move both sides, gate resistors one side each. Returns (taps, gates)."""
    return kvco ** 2 * tap_psd / (2 * OFFSET_HZ ** 2), kvco ** 2 * own_psd / 2 / (2 * OFFSET_HZ ** 2)


def estimate(directory, point, temp_c, mosfets, devices):
    """Both estimates at one tuning point, in linear units."""
    prefix = os.path.join(directory, f"pn_{point}")
    pair, tail = devices

    # locate resonance and tank capacitance
    f0, y0, slope = resonance(prefix + "_ac.txt")
    capacitance = slope / 2
    if capacitance <= 0:
        raise MeasurementError(f"{prefix}_ac.txt: tank capacitance not positive")

    # take swing, vtune step, windows and FM node densities
    names = ("vtune", "dv", "z_re", "z_im", "vpp_low", "vpp_high", "vcm_low", "vcm_high",
             "low_from", "low_to", "high_from", "high_to") + tuple("sv_" + n for n in TAPS + GATES)
    scalars = pair_gm.read_scalars(prefix + ".txt", names)
    if min(scalars["vpp_low"], scalars["vpp_high"]) <= 0:
        raise MeasurementError(f"{prefix}.txt: no swing in a window")
    vppd = (scalars["vpp_low"] + scalars["vpp_high"]) / 2
    amplitude = vppd / 2
    if scalars["dv"] <= 0:
        raise MeasurementError(f"{prefix}.txt: vtune step not positive")

    # remove the pair's own -gm/2 from the tank's conductance
    gm, _ = pair_gm.pair_gm(mosfets, pair_gm.read_show(os.path.join(directory, f"gm_{point}.txt")))
    loss = y0.real + gm / 2
    if loss <= 0:
        raise MeasurementError(f"{prefix}.txt: tank loss not positive ({loss:.4g} S)")
    kt = BOLTZMANN * (temp_c + 273.15)
    tank_psd = 4 * kt * loss

    # split the balanced point's noise into the pair's and tail's and the rest
    frequency, values = read_noise(prefix + "_balanced.raw")
    if abs(frequency - f0) > FREQUENCY_TOLERANCE * f0:
        raise MeasurementError(f"{prefix}_balanced.raw: noise at {frequency:.6g} Hz, not at f0 = {f0:.6g} Hz")
    impedance = complex(scalars["z_re"], scalars["z_im"])
    total_psd = values["onoise_spectrum"] ** 2 / abs(impedance) ** 2
    balanced_active = active_psd(values, pair + tail, impedance, prefix + "_balanced.raw")
    rest_psd = total_psd - balanced_active
    if rest_psd <= 0:
        raise MeasurementError(f"{prefix}_balanced.raw: the pair and tail make all the noise")

    # average the pair's and tail's noise over the held swing
    theta, psd = held_noise(prefix, pair + tail, amplitude, f0)
    cycle_active = cycle_average(theta, psd)
    coarse_active = cycle_average(theta[::2], psd[::2])
    factor_balanced = total_psd / tank_psd
    factor_cycle = (rest_psd + cycle_active) / tank_psd
    factor_coarse = (rest_psd + coarse_active) / tank_psd

    # apply Leeson's expression
    q_loaded = 2 * math.pi * f0 * capacitance / loss
    leeson_balanced = leeson(factor_balanced, kt, amplitude, loss, f0, q_loaded)
    leeson_cycle = leeson(factor_cycle, kt, amplitude, loss, f0, q_loaded)

    # derive both KVCOs
    f_minus = resonance(prefix + "_acm.txt")[0]
    f_plus = resonance(prefix + "_acp.txt")[0]
    kvco_small = (f_plus - f_minus) / scalars["dv"]
    kvco_large, kvco_error, f_low, f_high = large_signal_kvco(prefix, scalars, scalars["dv"])

    # add the FM terms
    tap_psd = max(scalars["sv_" + n] ** 2 for n in TAPS)
    own_psd = max(max(scalars["sv_" + g] ** 2 - scalars["sv_" + t] ** 2, 0.0) for t, g in zip(TAPS, GATES))
    fm_balanced = fm_term(kvco_small, tap_psd, own_psd)
    fm_cycle = fm_term(kvco_large, tap_psd, own_psd)

    return {
        "vtune": scalars["vtune"], "f0": f0, "vppd": vppd, "q_loaded": q_loaded, "loss": loss,
        "factor_balanced": factor_balanced, "factor_cycle": factor_cycle, "factor_coarse": factor_coarse,
        "tank_share": rest_psd / tank_psd, "kvco_small": kvco_small, "kvco_large": kvco_large,
        "kvco_error": kvco_error, "f_low": f_low, "f_high": f_high,
        "balanced": {"leeson": leeson_balanced, "taps": fm_balanced[0], "gates": fm_balanced[1],
                     "total": leeson_balanced + sum(fm_balanced)},
        "cycle": {"leeson": leeson_cycle, "taps": fm_cycle[0], "gates": fm_cycle[1],
                  "total": leeson_cycle + sum(fm_cycle)},
    }


def dbc(value):
    return 10 * math.log10(value) if value > 0 else -math.inf


def limiting(terms):
    return "Leeson" if terms["leeson"] >= terms["taps"] + terms["gates"] else "FM"


def report(point, r):
    """Print one point's parts and both estimates."""
    print(f"estimate at {point}, vtune {r['vtune']:.3f} V: f0 {r['f0'] / 1e9:.4f} GHz, "
          f"swing {r['vppd']:.3f} Vppd, QL {r['q_loaded']:.2f}, tank loss {r['loss'] * 1e3:.3f} mS, "
          f"F {r['factor_balanced']:.2f} at balance and {r['factor_cycle']:.2f} over the cycle "
          f"({r['factor_coarse']:.2f} on every other theta); the tank's own noise, all but the pair's and "
          f"tail's at balance, is {r['tank_share']:.2f} of 4kTG")
    print(f"estimate at {point}: K {r['kvco_small'] / 1e6:.1f} MHz/V small-signal, "
          f"{r['kvco_large'] / 1e6:.1f} MHz/V large-signal ({r['f_low'] / 1e9:.5f} to {r['f_high'] / 1e9:.5f} GHz, "
          f"frequency error {100 * r['kvco_error']:.1f} % of the slope)")
    for key, label in (("balanced", "balanced-point estimate"), ("cycle", "cycle-averaged estimate")):
        terms = r[key]
        print(f"{label} at {point}: Leeson {dbc(terms['leeson']):.1f}, "
              f"FM {dbc(terms['taps'] + terms['gates']):.1f} (taps {dbc(terms['taps']):.1f}, "
              f"gates {dbc(terms['gates']):.1f}), total {dbc(terms['total']):.1f} dBc/Hz, "
              f"limited by the {limiting(terms)} term")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leeson phase-noise estimates from the phase_noise bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, default=None, help="temperature, C")
    args = parser.parse_args(argv)
    temp = args.temp
    if temp is None and os.environ.get("SIGNOFF_TEMP") is not None:
        temp = float(os.environ["SIGNOFF_TEMP"])
    if not args.dir or temp is None:
        print("pn.py: needs --dir and --temp, or SIGNOFF_DIR and SIGNOFF_TEMP", file=sys.stderr)
        return 2

    try:
        # find the pair and the tail in the simulated netlist
        listing = os.path.join(args.dir, "listing.txt")
        mosfets = pair_gm.read_listing(listing)
        devices = find_tail(mosfets, read_resistors(listing))
        print(f"pn.py: estimates from a pair of {len(devices[0])} devices and a tail of {len(devices[1])}")

        # estimate every point
        results = {}
        for point in POINTS:
            print(f"pn.py: estimating {point}")
            results[point] = estimate(args.dir, point, temp, mosfets, devices)

        # check that each band was taken at its steepest step
        # The bench picks the step from rounded text, so a near tie may fall either way.
        for band in BANDS:
            vtune, slope = steepest(args.dir, band)
            taken = results[f"b{band}_steep"]
            print(f"band {band}: steepest grid step {slope / 1e6:.1f} MHz/V at vtune {vtune:.3f} V, "
                  f"where its estimates are taken")
            if abs(taken["vtune"] - vtune) > 1e-3 and taken["kvco_small"] < 0.99 * slope:
                raise MeasurementError(f"band {band}: evaluated at {taken['vtune']:.3f} V, "
                                       f"but the steepest step is at {vtune:.3f} V")
    except MeasurementError as error:
        print(f"pn.py: {error}", file=sys.stderr)
        return 1

    # report each part, then the worst totals
    print("Phase noise at 1 MHz, Leeson estimates with the FM term of the IP's own bias noise;")
    print("the loop filter's noise is the PLL's and is left out of these estimates.")
    for point, r in results.items():
        report(point, r)
    worst = max(results, key=lambda p: results[p]["cycle"]["total"])
    worst_balanced = max(results, key=lambda p: results[p]["balanced"]["total"])
    print(f"pn_1mhz_dbc = {dbc(results[worst]['cycle']['total']):.2f} dBc/Hz "
          f"(cycle-averaged estimate at {worst})")
    print(f"pn_balanced_1mhz_dbc = {dbc(results[worst_balanced]['balanced']['total']):.2f} dBc/Hz "
          f"(balanced-point estimate at {worst_balanced}, a bound)")
    print(f"f_noise = {results[worst]['factor_cycle']:.3f} (estimate over the cycle at {worst})")
    print(f"f_noise_balanced = {results[worst]['factor_balanced']:.3f} (estimate at balance at {worst})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
