#!/usr/bin/env python3
"""Tuning curves from the tuning bench."""

import argparse
import os
import sys

import numpy as np

BANDS = ("00", "01", "10", "11")
COLUMNS = ("time", "tp", "tn", "vtune")
RANGE_MARGIN = 0.2
WINDOW = 0.05
STEP = 0.025
MIN_PERIODS = 20
END_TOLERANCE = 0.005
# Crossings need the differential voltage to pass +/-20 mV between them, so noise
# near zero on a dead tank is never counted as oscillation.
HYSTERESIS = 0.02


class TuningError(Exception):
    pass


def column_key(name):
    """Return the bare node name of a wrdata column, such as tp for v(tp)."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_trace(path):
    """Read one wrdata file and return its time, tp, tn and vtune columns."""
    if not os.path.isfile(path):
        raise TuningError(f"missing file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()

    # drop trailing blank lines
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise TuningError(f"{path}: no data rows")

    # locate columns by name
    header = [column_key(name) for name in lines[0].split()]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TuningError(f"{path}: header lacks column(s) {', '.join(missing)}: {lines[0].strip()}")
    width = len(header)

    # check every row's field count
    counts = np.fromiter((len(line.split()) for line in lines[1:]), dtype=int, count=len(lines) - 1)
    bad = np.flatnonzero(counts != width)
    if bad.size:
        row = bad[0] + 2
        raise TuningError(f"{path}: line {row} has {counts[bad[0]]} fields, expected {width}: "
                          f"{lines[row - 1].strip()[:80]!r}")

    # convert, naming the first unreadable line
    try:
        data = np.array(" ".join(lines[1:]).split(), dtype=float).reshape(-1, width)
    except ValueError:
        for row, line in enumerate(lines[1:], start=2):
            try:
                [float(field) for field in line.split()]
            except ValueError:
                raise TuningError(f"{path}: line {row} is not numeric: {line.strip()[:80]!r}") from None
        raise
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0]) + 2
        raise TuningError(f"{path}: line {row} holds NaN or infinity")

    columns = [data[:, header.index(name)] for name in COLUMNS]
    if np.any(np.diff(columns[0]) < 0):
        raise TuningError(f"{path}: time runs backwards")
    return columns


def rising_crossings(time, voltage):
    """Return the rising zero-crossing times, linearly interpolated, with hysteresis."""
    # track a Schmitt-trigger state that holds between the thresholds
    level = np.where(voltage > HYSTERESIS, 1, np.where(voltage < -HYSTERESIS, -1, 0))
    index = np.where(level != 0, np.arange(level.size), 0)
    np.maximum.accumulate(index, out=index)
    state = level[index]

    # find where the state turns from low to high
    turns = np.flatnonzero((state[:-1] == -1) & (state[1:] == 1)) + 1

    # take the last sign change before each turn
    changes = np.flatnonzero((voltage[:-1] < 0) & (voltage[1:] >= 0))
    if turns.size == 0 or changes.size == 0:
        return np.empty(0)
    pick = np.searchsorted(changes, turns, side="left") - 1
    pick = pick[pick >= 0]
    i = np.unique(changes[pick])

    # interpolate each crossing
    t0, t1 = time[i], time[i + 1]
    v0, v1 = voltage[i], voltage[i + 1]
    return t0 + (0.0 - v0) * (t1 - t0) / (v1 - v0)


def window_starts(low, high):
    """Return the lower edges of the 50 mV windows, the last one flush with the top."""
    count = int(np.floor((high - low - WINDOW) / STEP + 1e-9)) + 1
    starts = low + STEP * np.arange(count)
    if starts[-1] + WINDOW < high - 1e-9:
        starts = np.append(starts, high - WINDOW)
    return starts


def measure_band(path, vdd, after):
    """Return the window slopes and the band's ends for one tuning trace."""
    slopes, band_low, band_high, _ = measure_curve(path, vdd, after)
    return slopes, band_low, band_high


def measure_curve(path, vdd, after):
    """Return the window slopes, the band's ends and each window's centre and frequency."""
    time, tp, tn, vtune = read_trace(path)
    low, high = RANGE_MARGIN, vdd - RANGE_MARGIN

    # one frequency per period at its mid-time
    crossings = rising_crossings(time, tp - tn)
    if crossings.size < 2:
        raise TuningError(f"{path}: no oscillation ({crossings.size} rising crossings)")
    middle = 0.5 * (crossings[:-1] + crossings[1:])
    frequency = 1.0 / np.diff(crossings)

    # average the pin over each period
    # A sample at mid-period would alias the tank's ripple on the pin into a fixed offset.
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (vtune[1:] + vtune[:-1]) * np.diff(time))))
    pin = np.diff(np.interp(crossings, time, charge)) / np.diff(crossings)

    # keep periods after the start-up and inside the range
    keep = (middle >= after) & (pin >= low - 1e-6) & (pin <= high + 1e-6)
    middle, frequency, pin = middle[keep], frequency[keep], pin[keep]
    if frequency.size < MIN_PERIODS:
        raise TuningError(f"{path}: only {frequency.size} periods inside the vtune range after {after:g} s")

    # check that vtune covers the whole range
    if pin.min() > low + END_TOLERANCE or pin.max() < high - END_TOLERANCE:
        raise TuningError(f"{path}: vtune spans {pin.min():.4f} to {pin.max():.4f} V, "
                          f"not within {END_TOLERANCE * 1e3:.0f} mV of {low:.3f} and {high:.3f} V")

    # fit a line in each window
    slopes, fits, curve = [], [], []
    for start in window_starts(low, high):
        inside = (pin >= start - 1e-9) & (pin <= start + WINDOW + 1e-9)
        if np.count_nonzero(inside) < MIN_PERIODS:
            raise TuningError(f"{path}: {np.count_nonzero(inside)} periods in the window "
                              f"{start:.3f} to {start + WINDOW:.3f} V, at least {MIN_PERIODS} needed")
        if np.ptp(pin[inside]) < WINDOW / 2:
            raise TuningError(f"{path}: vtune moves only {np.ptp(pin[inside]) * 1e3:.1f} mV in the window "
                              f"{start:.3f} to {start + WINDOW:.3f} V")
        slope, offset = np.polyfit(pin[inside], frequency[inside], 1)
        slopes.append(slope)
        fits.append((slope, offset))
        centre = start + WINDOW / 2
        curve.append((centre, slope * centre + offset, slope))

    # evaluate the end windows at the range ends
    band_low = fits[0][0] * low + fits[0][1]
    band_high = fits[-1][0] * high + fits[-1][1]
    return np.array(slopes), band_low, band_high, curve


def parse_arguments():
    parser = argparse.ArgumentParser(description="Tuning figures from the four band traces.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder holding tune_00.txt to tune_11.txt (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"),
                        help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--after", type=float, default=100e-9,
                        help="ignore periods before this time in seconds (default 100e-9)")
    parser.add_argument("--curve", help="also write each window's vtune, frequency and slope to this CSV file")
    arguments = parser.parse_args()
    if not arguments.dir:
        raise TuningError("no run folder: give --dir or set SIGNOFF_DIR")
    if arguments.vdd is None or str(arguments.vdd).strip() == "":
        raise TuningError("no supply value: give --vdd or set SIGNOFF_VDD")
    try:
        arguments.vdd = float(arguments.vdd)
    except ValueError:
        raise TuningError(f"supply value {arguments.vdd!r} is not a number") from None
    if not np.isfinite(arguments.vdd) or arguments.vdd - 2 * RANGE_MARGIN < WINDOW:
        raise TuningError(f"supply value {arguments.vdd} V leaves no vtune range")
    return arguments


def main():
    arguments = parse_arguments()

    # measure each band
    bands, curves = {}, {}
    for code in BANDS:
        path = os.path.join(arguments.dir, f"tune_{code}.txt")
        print(f"reading {path}", flush=True)
        slopes, band_low, band_high, curve = measure_curve(path, arguments.vdd, arguments.after)
        bands[code] = (slopes, band_low, band_high)
        curves[code] = curve
        print(f"band {code}: {band_low / 1e9:.4f} to {band_high / 1e9:.4f} GHz, "
              f"slope {slopes.min() / 1e6:.1f} to {slopes.max() / 1e6:.1f} MHz/V "
              f"over {slopes.size} windows", flush=True)

    # compare adjacent bands
    overlaps = []
    for upper, lower in zip(BANDS[:-1], BANDS[1:]):
        _, low_a, high_a = bands[upper]
        _, low_b, high_b = bands[lower]
        wider = max(high_a - low_a, high_b - low_b)
        if wider <= 0:
            raise TuningError(f"bands {upper} and {lower} both have no width, so their overlap has no scale")
        overlap = 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / wider
        overlaps.append(overlap)
        print(f"bands {upper} and {lower}: overlap {overlap:.1f} % of the wider band", flush=True)

    # write the curves
    if arguments.curve:
        with open(arguments.curve, "w") as handle:
            handle.write("band,vtune_v,f_ghz,kvco_mhz_v\n")
            for code in BANDS:
                for centre, frequency, slope in curves[code]:
                    handle.write(f"{code},{centre:.4f},{frequency / 1e9:.5f},{slope / 1e6:.2f}\n")
        print(f"wrote {arguments.curve}", flush=True)

    # report the figures
    for code in BANDS:
        print(f"kvco_min_{code}_mhz_v = {bands[code][0].min() / 1e6:.3f}")
        print(f"kvco_max_{code}_mhz_v = {bands[code][0].max() / 1e6:.3f}")
    all_slopes = np.concatenate([bands[code][0] for code in BANDS])
    print(f"f_low_ghz = {min(bands[code][1] for code in BANDS) / 1e9:.5f}")
    print(f"f_high_ghz = {max(bands[code][2] for code in BANDS) / 1e9:.5f}")
    print(f"overlap_pct = {min(overlaps):.3f}")
    print(f"kvco_max_mhz_v = {all_slopes.max() / 1e6:.3f}")
    print(f"kvco_min_mhz_v = {all_slopes.min() / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except TuningError as error:
        print(f"tuning: error: {error}", file=sys.stderr)
        sys.exit(1)
