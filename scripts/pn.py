#!/usr/bin/env python3
"""Phase noise estimate"""

import argparse
import math
import os
import sys

import numpy as np

import pair_gm

BOLTZMANN = 1.380649e-23
BANDS = ("11", "10", "01", "00")
POINTS = ("b11_low", "b11_steep", "b10_steep", "b01_steep", "b00_steep", "b00_high")
OFFSET_HZ = 1e6
TAPS = ("vb1", "vb2", "vb3")
GATES = ("gp1", "gp2", "gp3")


MeasurementError = pair_gm.MeasurementError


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


def estimate(directory, point, temp_c, mosfets):
    """Leeson and FM terms at one tuning point, in linear units."""
    prefix = os.path.join(directory, f"pn_{point}")

    # locate resonance and tank capacitance
    f0, y0, slope = resonance(prefix + "_ac.txt")
    capacitance = slope / 2
    if capacitance <= 0:
        raise MeasurementError(f"{prefix}_ac.txt: tank capacitance not positive")

    # refer output noise to a tank current
    noise = read_table(prefix + "_noise.txt", 2)
    if not noise[0, 0] <= f0 <= noise[-1, 0]:
        raise MeasurementError(f"{prefix}_noise.txt: sweep does not span f0 = {f0:.4g} Hz")
    density_v = np.interp(f0, noise[:, 0], noise[:, 1])
    current_psd = density_v ** 2 * abs(y0) ** 2

    # take swing, vtune step and FM node densities
    names = ("vtune", "dv", "vpp") + tuple("sv_" + n for n in TAPS + GATES)
    scalars = pair_gm.read_scalars(prefix + ".txt", names)
    amplitude = scalars["vpp"] / 2
    if amplitude <= 0:
        raise MeasurementError(f"{prefix}.txt: no swing")
    if scalars["dv"] <= 0:
        raise MeasurementError(f"{prefix}.txt: vtune step not positive")

    # remove the pair's own -gm/2 from the tank's conductance
    gm, _ = pair_gm.pair_gm(mosfets, pair_gm.read_show(os.path.join(directory, f"gm_{point}.txt")))
    loss = y0.real + gm / 2
    if loss <= 0:
        raise MeasurementError(f"{prefix}.txt: tank loss not positive ({loss:.4g} S)")

    # apply Leeson's expression
    kt = BOLTZMANN * (temp_c + 273.15)
    factor = current_psd / (4 * kt * loss)
    power = amplitude ** 2 * loss / 2
    q_loaded = 2 * math.pi * f0 * capacitance / loss
    leeson = (2 * factor * kt / power) * (f0 / (2 * q_loaded * OFFSET_HZ)) ** 2

    # derive KVCO from resonances either side of the point
    f_minus = resonance(prefix + "_acm.txt")[0]
    f_plus = resonance(prefix + "_acp.txt")[0]
    kvco = (f_plus - f_minus) / scalars["dv"]

    # add the FM term: taps move both sides, gate resistors one side each
    tap_psd = max(scalars["sv_" + n] ** 2 for n in TAPS)
    own_psd = max(max(scalars["sv_" + g] ** 2 - scalars["sv_" + t] ** 2, 0.0) for t, g in zip(TAPS, GATES))
    fm = kvco ** 2 * (tap_psd + own_psd / 2) / (2 * OFFSET_HZ ** 2)
    fm_taps = kvco ** 2 * tap_psd / (2 * OFFSET_HZ ** 2)

    return {
        "vtune": scalars["vtune"], "f0": f0, "vppd": scalars["vpp"], "factor": factor, "q_loaded": q_loaded,
        "kvco": kvco, "leeson": leeson, "fm": fm, "fm_taps": fm_taps,
        "total": leeson + fm,
    }


def dbc(value):
    return 10 * math.log10(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leeson phase-noise estimate from the phase_noise bench")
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
        # find the pair in the simulated netlist
        mosfets = pair_gm.read_listing(os.path.join(args.dir, "listing.txt"))

        # estimate every point
        results = {}
        for point in POINTS:
            print(f"pn.py: estimating {point}")
            results[point] = estimate(args.dir, point, temp, mosfets)

        # check that each band was taken at its steepest step
        # The bench picks the step from rounded text, so a near tie may fall either way.
        for band in BANDS:
            vtune, slope = steepest(args.dir, band)
            taken = results[f"b{band}_steep"]
            print(f"band {band}: steepest grid step {slope / 1e6:.1f} MHz/V at vtune {vtune:.3f} V")
            if abs(taken["vtune"] - vtune) > 1e-3 and taken["kvco"] < 0.99 * slope:
                raise MeasurementError(f"band {band}: evaluated at {taken['vtune']:.3f} V, "
                                       f"but the steepest step is at {vtune:.3f} V")
    except MeasurementError as error:
        print(f"pn.py: {error}", file=sys.stderr)
        return 1

    # report each part, then the worst total
    print("Phase noise at 1 MHz, Leeson estimate with the FM term of the IP's own bias noise;")
    print("the loop filter's noise is the PLL's and is left out.")
    for point, r in results.items():
        print(f"point {point}, vtune {r['vtune']:.3f} V: f0 {r['f0'] / 1e9:.4f} GHz, "
              f"swing {r['vppd']:.3f} Vppd, F {r['factor']:.2f}, "
              f"QL {r['q_loaded']:.2f}, K {r['kvco'] / 1e6:.0f} MHz/V, Leeson {dbc(r['leeson']):.1f}, "
              f"FM {dbc(r['fm']):.1f} (taps {dbc(r['fm_taps']):.1f}), total {dbc(r['total']):.1f} dBc/Hz")
    worst = max(results.values(), key=lambda r: r["total"])
    print(f"pn_1mhz_dbc = {dbc(worst['total']):.2f}")
    print(f"f_noise = {worst['factor']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
