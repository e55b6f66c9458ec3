#!/usr/bin/env python3
"""Tuning-curve sweep over corners"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import configs  # noqa: E402
import tuning  # noqa: E402


class SweepError(Exception):
    pass


def read_supplies(config):
    """Return each corner's supply from a configuration and the files it includes."""
    try:
        tables = configs.load_with_includes(config)
    except configs.ConfigError as error:
        raise SweepError(str(error)) from None
    return {corner["name"]: float(corner["vdd"]) for data in tables for corner in data.get("corner", [])}


def sweep(folder, supplies, after):
    """Return the CSV rows of every corner's run folder, with a row for each band that failed."""
    if not os.path.isdir(folder):
        raise SweepError(f"{folder}: missing")
    corners = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    if not corners:
        raise SweepError(f"{folder}: no run folders")
    rows, failures = [], 0
    for corner in corners:
        if corner not in supplies:
            raise SweepError(f"{corner}: not a corner of the configuration")
        for code in tuning.BANDS:
            path = os.path.join(folder, corner, f"tune_{code}.txt")
            print(f"reading {path}", file=sys.stderr, flush=True)
            try:
                _, _, _, curve = tuning.measure_curve(path, supplies[corner], after)
            except tuning.TuningError as error:
                failures += 1
                reason = str(error).replace(",", ";")
                rows.append(f"{corner},{code},,,,failed: {reason}")
                continue
            for centre, frequency, slope in curve:
                rows.append(f"{corner},{code},{centre:.4f},{frequency / 1e9:.5f},{slope / 1e6:.2f},")
    return rows, failures


def main():
    parser = argparse.ArgumentParser(description="Write every corner's tuning curves as one CSV file.")
    parser.add_argument("folder", help="the tuning bench's folder of runs, such as OUT/spec/tuning")
    parser.add_argument("--config", default="runs/records.toml", help="configuration that names the corners")
    parser.add_argument("--after", type=float, default=250e-9, help="ignore periods before this time (s)")
    parser.add_argument("--command", default="", help="the command that made the runs, for the file's header")
    arguments = parser.parse_args()

    supplies = read_supplies(arguments.config)
    rows, failures = sweep(arguments.folder, supplies, arguments.after)
    print("# Tuning curves: f and KVCO against vtune, each a 50 mV window's fit, written by "
          "scripts/tuning_sweep.py")
    if arguments.command:
        print(f"# runs: {arguments.command}")
    print("corner,band,vtune_v,f_ghz,kvco_mhz_v,failure")
    print("\n".join(rows))
    print(f"bands that failed to measure: {failures}", file=sys.stderr, flush=True)


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"tuning_sweep: error: {error}", file=sys.stderr)
        sys.exit(1)
