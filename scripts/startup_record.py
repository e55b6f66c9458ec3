#!/usr/bin/env python3
"""Start-up record from mismatch runs"""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import configs  # noqa: E402

FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
RUN_FOLDER = re.compile(r"^(?P<corner>[A-Za-z0-9_]+?)(?:_sample_(?P<sample>\d+))?$")
FIGURES = ("startup_ns", "swing_vppd", "out_vppd", "div_tail_vds_v", "stress_v",
           "freq_settle_ns", "band_settle_ns", "band_swing_vppd")


class RecordError(Exception):
    pass


def read_bounds(config):
    """Return each startup figure's bounds from the configuration's rows."""
    try:
        tables = configs.load_with_includes(config)
    except configs.ConfigError as error:
        raise RecordError(str(error)) from None
    bounds = {}
    for data in tables:
        for entry in data.get("spec", []):
            figure = entry.get("figure", "")
            if not figure.startswith("startup.") or entry.get("stretch"):
                continue
            name = figure.split(".", 1)[1]
            label = entry["name"]
            corners = entry.get("corners")
            for side in ("min", "max"):
                if side in entry:
                    bounds.setdefault(name, []).append((side, float(entry[side]), label, corners))
    return bounds


def read_figures(path):
    """Return the figures of one run's log, or None where the run printed none."""
    if not os.path.isfile(path):
        return None
    figures = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in FIGURES:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: line {number} is not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: line {number} is not finite: {line.strip()!r}")
            figures[match.group(1)] = value
    missing = [name for name in FIGURES if name not in figures]
    if len(missing) == len(FIGURES):
        return None
    if missing:
        raise RecordError(f"{path}: figures {', '.join(missing)} missing")
    return figures


def collect(folder):
    """Return the runs of a startup folder by corner: sample number and figures (None if failed)."""
    if not os.path.isdir(folder):
        raise RecordError(f"{folder}: missing")
    runs = {}
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name)
        if not os.path.isdir(path):
            continue
        match = RUN_FOLDER.match(name)
        if not match:
            raise RecordError(f"{path}: not a run folder name")
        if match.group("sample") is None:
            continue
        sample = int(match.group("sample"))
        runs.setdefault(match.group("corner"), []).append((sample, read_figures(os.path.join(path, "run.log"))))
    if not runs:
        raise RecordError(f"{folder}: no mismatch samples")
    for corner in runs:
        runs[corner].sort()
    return runs


def bounds_at(bounds, corner):
    """Return the bounds that hold at a corner."""
    return [(side, limit, label) for side, limit, label, corners in bounds
            if corners is None or corner in corners]


def misses(value, bounds):
    """Return the labels of the bounds that a value breaks."""
    broken = []
    for side, limit, label in bounds:
        if (side == "min" and value < limit) or (side == "max" and value > limit):
            broken.append(label)
    return broken


def summarise(runs, bounds):
    """Return the record's lines in Markdown and the number of failed or missed samples."""
    lines = []
    bad_samples = 0
    for corner, samples in runs.items():
        passed = [(sample, figures) for sample, figures in samples if figures is not None]
        failed = [sample for sample, figures in samples if figures is None]
        lines += [f"## {corner}", "",
                  f"{len(samples)} samples, {len(passed)} finished, {len(failed)} failed to run."]
        if failed:
            lines.append("Samples that printed no figures: " + ", ".join(str(sample) for sample in failed) + ".")
        lines += ["", "| Figure | Least | Mean | Sigma | Greatest | Worst sample | Bound | Samples outside |",
                  "|---|---|---|---|---|---|---|---|"]
        outside = set(failed)
        for name in FIGURES:
            values = [(figures[name], sample) for sample, figures in passed]
            if not values:
                continue
            numbers = [value for value, _ in values]
            mean = sum(numbers) / len(numbers)
            sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / len(numbers))
            figure_bounds = bounds_at(bounds.get(name, []), corner)
            if any(side == "min" for side, _, _ in figure_bounds):
                worst = min(values)
            else:
                worst = max(values)
            broken = [sample for value, sample in values if misses(value, figure_bounds)]
            outside.update(broken)
            bound_text = ", ".join(f"{'at least' if side == 'min' else 'at most'} {limit:g} ({label})"
                                   for side, limit, label in figure_bounds) or "none"
            lines.append(f"| {name} | {min(numbers):.4g} | {mean:.4g} | {sigma:.3g} | {max(numbers):.4g} | "
                         f"{worst[1]} ({worst[0]:.4g}) | {bound_text} | {len(broken)} |")
        bad_samples += len(outside)
        lines.append("")
    return lines, bad_samples


def write_csv(path, runs):
    """Write every sample's figures, with an empty row for each sample that failed."""
    with open(path, "w") as handle:
        handle.write("corner,sample,status," + ",".join(FIGURES) + "\n")
        for corner, samples in runs.items():
            for sample, figures in samples:
                if figures is None:
                    handle.write(f"{corner},{sample},failed" + "," * len(FIGURES) + "\n")
                else:
                    values = ",".join(f"{figures[name]:.6g}" for name in FIGURES)
                    handle.write(f"{corner},{sample},finished,{values}\n")


def main():
    parser = argparse.ArgumentParser(description="Summarise a mismatch run of the startup bench.")
    parser.add_argument("folder", help="the startup bench's folder of runs, such as OUT/spec/startup")
    parser.add_argument("--config", default="signoff/haulo.toml", help="configuration with the rows")
    parser.add_argument("--csv", help="also write every sample's figures to this CSV file")
    arguments = parser.parse_args()

    print(f"reading bounds from {arguments.config}", file=sys.stderr, flush=True)
    bounds = read_bounds(arguments.config)
    print(f"reading runs in {arguments.folder}", file=sys.stderr, flush=True)
    runs = collect(arguments.folder)
    lines, bad_samples = summarise(runs, bounds)
    print("\n".join(lines))
    if arguments.csv:
        write_csv(arguments.csv, runs)
        print(f"wrote {arguments.csv}", file=sys.stderr, flush=True)
    print(f"samples failed or outside a bound: {bad_samples}", file=sys.stderr, flush=True)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"startup_record: error: {error}", file=sys.stderr)
        sys.exit(1)
