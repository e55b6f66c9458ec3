#!/usr/bin/env python3
"""Datasheet plots from recorded runs"""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = ("00", "01", "10", "11")
COLOURS = {"00": "tab:blue", "01": "tab:orange", "10": "tab:green", "11": "tab:red"}
CORNERS = ("tt_027C_1v80", "ss_n40C_1v62", "ss_085C_1v62", "ff_n40C_1v98", "ff_085C_1v98")
STYLES = {"tt_027C_1v80": "-", "ss_n40C_1v62": "--", "ss_085C_1v62": ":", "ff_n40C_1v98": "-.",
          "ff_085C_1v98": (0, (5, 1, 1, 1, 1, 1))}


class PlotError(Exception):
    pass


def read_rows(path):
    """Return a CSV file's rows as dicts, skipping comment lines."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    rows = list(csv.DictReader(lines))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def plot_tuning(sweep, tuning_png, kvco_png):
    """Plot f and KVCO against vtune for every band at the five corners."""
    curves = {}
    for row in read_rows(sweep):
        if row["failure"] or row["corner"] not in CORNERS:
            continue
        curves.setdefault((row["corner"], row["band"]), []).append(
            (float(row["vtune_v"]), float(row["f_ghz"]), float(row["kvco_mhz_v"])))
    missing = [f"{corner} band {band}" for corner in CORNERS for band in BANDS if (corner, band) not in curves]
    if missing:
        raise PlotError(f"{sweep}: no curve for {', '.join(missing)}")

    # draw both figures with one legend scheme
    for column, path, label in ((1, tuning_png, "Frequency (GHz)"), (2, kvco_png, "KVCO (MHz/V)")):
        figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
        for (corner, band), points in sorted(curves.items()):
            points.sort()
            axes.plot([point[0] for point in points], [point[column] for point in points],
                      color=COLOURS[band], linestyle=STYLES[corner], linewidth=1.2,
                      label=corner if band == "00" else None)
        if column == 1:
            axes.axhspan(2.38, 2.50, color="0.9", zorder=0)
        for band in BANDS:
            axes.plot([], [], color=COLOURS[band], label=f"band {band}")
        axes.set_xlabel("vtune (V)")
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.4)
        axes.legend(fontsize=7, ncol=2)
        figure.tight_layout()
        figure.savefig(path)
        plt.close(figure)
        print(f"wrote {path}", flush=True)


def plot_startup(samples, path):
    """Plot histograms of start-up time and held swing for each corner."""
    values = {}
    for row in read_rows(samples):
        if row["status"] != "finished":
            continue
        values.setdefault(row["corner"], []).append((float(row["startup_ns"]), float(row["swing_vppd"])))
    if not values:
        raise PlotError(f"{samples}: no finished samples")
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    for corner, points in sorted(values.items()):
        left.hist([point[0] for point in points], bins=20, alpha=0.6, label=f"{corner} ({len(points)})")
        right.hist([point[1] for point in points], bins=20, alpha=0.6, label=corner)
    left.set_xlabel("start-up to 0.8 Vppd (ns)")
    right.set_xlabel("swing at 200 ns (Vppd)")
    left.set_ylabel("samples")
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from recorded runs.")
    parser.add_argument("kind", choices=("tuning", "startup"))
    parser.add_argument("source")
    parser.add_argument("outputs", nargs="+")
    arguments = parser.parse_args()
    if arguments.kind == "tuning":
        if len(arguments.outputs) != 2:
            raise PlotError("tuning needs two outputs: the tuning and the KVCO plot")
        plot_tuning(arguments.source, *arguments.outputs)
    else:
        if len(arguments.outputs) != 1:
            raise PlotError("startup needs one output")
        plot_startup(arguments.source, arguments.outputs[0])


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        sys.exit(1)
