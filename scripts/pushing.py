#!/usr/bin/env python3
"""Supply pushing from tuning curves"""

import argparse
import csv
import math
import sys

BANDS = ("00", "01", "10", "11")
SUPPLIES = (("x_tt_027C_1v62", 1.62), ("tt_027C_1v80", 1.80), ("x_tt_027C_1v98", 1.98))
POINTS = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3)
OFFSET_HZ = 1e6
LIMIT_DBC = -110.0
RIPPLE_V = 1e-3


class PushingError(Exception):
    pass


def read_curves(path):
    """Return each corner's and band's (vtune, f in Hz) points from a tuning sweep file."""
    curves = {}
    try:
        handle = open(path)
    except OSError as error:
        raise PushingError(f"{path}: {error.strerror}") from None
    with handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    rows = csv.DictReader(lines)
    needed = {"corner", "band", "vtune_v", "f_ghz"}
    if rows.fieldnames is None or not needed <= set(rows.fieldnames):
        raise PushingError(f"{path}: header lacks {', '.join(sorted(needed))}")
    for number, row in enumerate(rows, 2):
        if row.get("failure"):
            continue
        try:
            vtune, frequency = float(row["vtune_v"]), float(row["f_ghz"]) * 1e9
        except (TypeError, ValueError):
            raise PushingError(f"{path}: row {number} is not numeric: {row}") from None
        if not (math.isfinite(vtune) and math.isfinite(frequency)):
            raise PushingError(f"{path}: row {number} is not finite")
        curves.setdefault((row["corner"], row["band"]), []).append((vtune, frequency))
    for points in curves.values():
        points.sort()
    return curves


def frequency_at(points, vtune, label):
    """Interpolate a curve's frequency at vtune, which must lie inside it."""
    if not points or vtune < points[0][0] or vtune > points[-1][0]:
        raise PushingError(f"{label}: vtune {vtune} V lies outside the curve")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= vtune <= v1:
            return f0 + (f1 - f0) * (vtune - v0) / (v1 - v0)
    return points[0][1]


def pushing_table(curves):
    """Return pushing in Hz/V over the low and high halves of the supply, by band and vtune."""
    table = {}
    for band in BANDS:
        for vtune in POINTS:
            frequencies = []
            for corner, _ in SUPPLIES:
                if (corner, band) not in curves:
                    raise PushingError(f"no curve for band {band} at {corner}")
                frequencies.append(frequency_at(curves[(corner, band)], vtune, f"{corner} band {band}"))
            (_, v_low), (_, v_mid), (_, v_high) = SUPPLIES
            low = (frequencies[1] - frequencies[0]) / (v_mid - v_low)
            high = (frequencies[2] - frequencies[1]) / (v_high - v_mid)
            table[(band, vtune)] = (low, high)
    return table


def main():
    parser = argparse.ArgumentParser(description="Supply pushing from the tuning sweep at three supplies.")
    parser.add_argument("sweep", help="the tuning sweep CSV file")
    arguments = parser.parse_args()

    print(f"reading {arguments.sweep}", file=sys.stderr, flush=True)
    table = pushing_table(read_curves(arguments.sweep))

    # pushing by band and vtune
    print("| Band | " + " | ".join(f"{vtune:.1f} V" for vtune in POINTS) + " |")
    print("|---|" + "---|" * len(POINTS))
    for band in BANDS:
        cells = [f"{table[(band, vtune)][0] / 1e6:.0f} / {table[(band, vtune)][1] / 1e6:.0f}" for vtune in POINTS]
        print(f"| {band} | " + " | ".join(cells) + " |")

    # the steepest point and its budget
    worst_key = max(table, key=lambda key: max(abs(value) for value in table[key]))
    worst = max(abs(value) for value in table[worst_key])
    density = math.sqrt(2 * OFFSET_HZ ** 2 * 10 ** (LIMIT_DBC / 10)) / worst
    spur = 20 * math.log10(worst * RIPPLE_V / (2 * OFFSET_HZ))
    print()
    print(f"steepest_pushing_mhz_v = {worst / 1e6:.1f}  (band {worst_key[0]}, vtune {worst_key[1]:.1f} V)")
    print(f"supply_noise_for_limit_nv_rthz = {density * 1e9:.1f}  (alone gives {LIMIT_DBC:g} dBc/Hz at 1 MHz)")
    print(f"ripple_spur_dbc = {spur:.1f}  (1 mV at 1 MHz)")


if __name__ == "__main__":
    try:
        main()
    except PushingError as error:
        print(f"pushing: error: {error}", file=sys.stderr)
        sys.exit(1)
