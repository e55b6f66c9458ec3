#!/usr/bin/env python3
"""Band selection bench"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import configs  # noqa: E402

DESIGN = "rtl/band_select.sv"
BENCH = "rtl/tb/band_select_tb.sv"
RESET_BENCH = "rtl/tb/band_select_reset_tb.sv"
LIMITS = "signoff/haulo.limits.toml"
CORNER_FIGURES = ("checks", "outside_checks", "gap_targets", "failures", "search_cycles")
COUNTED_FIGURES = ("checks", "outside_checks", "gap_targets", "failures")
NO_OVERLAP = "no target inside two bands"
NO_SWITCH = "no band switch inside the union"
OFFSETS_MV = "-50,0,50"
REFERENCE_HZ = 32.0e6
RESET_FIGURES = ("unknown_outputs",)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
RUN_ERROR = re.compile(r"^\s*(FATAL|ERROR|VVP ERROR|.*: error:)")


class BenchError(Exception):
    pass


def read_corners(path):
    """Return the name and supply of every corner in a limits file, in its order."""
    try:
        tables = configs.load_with_includes(path)
    except configs.ConfigError as error:
        raise BenchError(str(error)) from None
    corners = []
    for corner in (corner for data in tables for corner in data.get("corner", [])):
        name = corner.get("name")
        vdd = corner.get("vdd")
        if not isinstance(name, str) or not isinstance(vdd, (int, float)) or not 1.0 < vdd < 2.5:
            raise BenchError(f"{path}: a corner lacks a name or a supply in volts: {corner}")
        corners.append((name, float(vdd)))
    if not corners:
        raise BenchError(f"{path}: no corner")
    return corners


def parse_figures(lines, names):
    """Return the named figures of a run, each printed exactly once as a count."""
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", text):
            raise BenchError(f"{name} is not a count: {text!r}")
        figures[name] = int(text)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return figures


def parse_number(lines, name):
    """Return a real figure printed at most once, or None where the run printed none."""
    values = [match.group(2) for match in map(FIGURE.match, lines) if match and match.group(1) == name]
    if not values:
        return None
    if len(values) > 1:
        raise BenchError(f"{name} printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a number: {values[0]!r}")
    return value


def parse_offsets(text):
    """Return the held vtune's offsets in mV from a list with commas between them."""
    try:
        offsets = [float(item) for item in text.split(",")]
    except ValueError:
        raise BenchError(f"offsets are not numbers in mV: {text!r}") from None
    if not all(math.isfinite(offset) and abs(offset) <= 500.0 for offset in offsets):
        raise BenchError(f"offsets lie outside -500..500 mV: {text!r}")
    if len(set(offsets)) != len(offsets):
        raise BenchError(f"an offset is given twice: {text!r}")
    return offsets


def read_run(lines):
    """Return a run's counted figures, its least margin and its switches' distance from centre."""
    figures = parse_figures(lines, CORNER_FIGURES)
    margin = parse_number(lines, "margin_counts")
    if margin is None and NO_OVERLAP not in lines:
        raise BenchError("no line for margin_counts")
    distance = parse_number(lines, "centre_distance_mhz")
    if distance is None and NO_SWITCH not in lines:
        raise BenchError("no line for centre_distance_mhz")
    return figures, margin, distance


def summarise(runs):
    """Total the runs, given as (corner, offset in mV, figures, margin, distance) each.

    Return the summed tallies, the least margin with its corner and offset (None where a run
    had no target inside two bands), the largest switch distance from its overlap's centre at
    the held midpoint with its corner (None without a switch there), and the longest search.
    """
    if not runs:
        raise BenchError("no run to total")
    totals = dict.fromkeys(COUNTED_FIGURES, 0)
    for _, _, figures, _, _ in runs:
        for key in COUNTED_FIGURES:
            totals[key] += figures[key]
    least = None
    if all(margin is not None for *_, margin, _ in runs):
        corner, offset, _, margin, _ = min(runs, key=lambda run: run[3])
        least = (margin, corner, offset)
    farthest = None
    centred = [(distance, corner) for corner, offset, _, _, distance in runs if offset == 0.0]
    if centred and all(distance is not None for distance, _ in centred):
        farthest = max(centred, key=lambda item: item[0])
    longest = max(figures["search_cycles"] for _, _, figures, _, _ in runs)
    return totals, least, farthest, longest


def compile_bench(sources, output):
    """Compile a bench with Icarus, and stop on an error."""
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"{source}: missing")
    command = ["iverilog", "-g2012", "-Wall", "-o", output, *sources]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"iverilog: {line}", flush=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog exited with {result.returncode} on {output}")


def run_bench(arguments, log_path, timeout, echo=True):
    """Run a compiled bench, echoing its lines as they come if asked, and return them."""
    command = ["vvp", "-n", *arguments]
    print(" ".join(command), flush=True)
    lines = []
    errors = []
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            for line in process.stdout:
                log.write(line)
                line = line.rstrip("\n")
                lines.append(line)
                # stop at the first error, which Icarus may not pass on as an exit code
                if RUN_ERROR.match(line):
                    errors.append(line.strip())
                    process.kill()

                # keep figures for the totals, so each is printed once
                if echo and not FIGURE.match(line):
                    print(line, flush=True)
            process.wait()
        finally:
            timer.cancel()
    if expired.is_set():
        raise BenchError(f"{arguments[0]} timed out after {timeout} s")
    if errors:
        raise BenchError(f"{arguments[0]}: {errors[0]}")
    if process.returncode != 0:
        raise BenchError(f"{arguments[0]} exited with {process.returncode}")
    return lines


def shown(line):
    """Tell whether a sweep's line goes to the output, and not only to its log."""
    if FIGURE.match(line):
        return False
    return not line.startswith("target ") or ", FAIL" in line


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default="model", help="folder of haulo_vco.sv and params/")
    parser.add_argument("--limits", default=LIMITS, help="limits file that names the corners")
    parser.add_argument("--corners", help="corners to run, with commas between them")
    parser.add_argument("--offsets", default=OFFSETS_MV,
                        help="held vtune's offsets from its midpoint in mV, with commas between them")
    parser.add_argument("--step-mhz", type=float, help="step between targets")
    parser.add_argument("--jobs", type=int, default=2, help="sweeps run at once")
    parser.add_argument("--out", help="folder for compiled benches and logs")
    parser.add_argument("--timeout", type=float, default=600.0, help="seconds for each run")
    options = parser.parse_args()

    out = options.out or os.environ.get("SIGNOFF_DIR") or os.path.join("build", "band_select")
    os.makedirs(out, exist_ok=True)

    try:
        # corners, offsets and model parameters
        if not 1 <= options.jobs <= 8:
            raise BenchError(f"{options.jobs} jobs is outside 1..8")
        offsets = parse_offsets(options.offsets)
        corners = read_corners(options.limits)
        if options.corners:
            wanted = options.corners.split(",")
            unknown = [name for name in wanted if name not in dict(corners)]
            if unknown:
                raise BenchError(f"unknown corner {', '.join(unknown)}")
            corners = [corner for corner in corners if corner[0] in wanted]
        model = os.path.join(options.model, "haulo_vco.sv")
        params = {name: os.path.join(options.model, "params", f"{name}.txt") for name, _ in corners}
        missing = [path for path in [model, *params.values()] if not os.path.isfile(path)]
        if missing:
            raise BenchError(f"missing {', '.join(missing)}")

        # compile both benches
        print("== compiling", flush=True)
        bench = os.path.join(out, "band_select_tb.vvp")
        reset_bench = os.path.join(out, "band_select_reset_tb.vvp")
        compile_bench([model, BENCH, DESIGN], bench)
        compile_bench([RESET_BENCH, DESIGN], reset_bench)

        # reset test
        print("== reset test", flush=True)
        lines = run_bench([reset_bench], os.path.join(out, "reset.log"), options.timeout)
        unknown_outputs = parse_figures(lines, RESET_FIGURES)["unknown_outputs"]

        # Sweep the targets at every corner and held vtune, a few sweeps at a time. Each
        # sweep's lines go to its log; failed targets and the switches are shown here too.
        sweeps = [(name, vdd, offset) for name, vdd in corners for offset in offsets]
        print(f"== {len(sweeps)} sweeps, {options.jobs} at a time, vtune offsets "
              f"{', '.join(f'{offset:+g}' for offset in offsets)} mV", flush=True)

        def sweep(name, vdd, offset):
            arguments = [bench, f"+haulo_params={params[name]}", f"+vdd={vdd}", f"+corner={name}",
                         f"+offset_mv={offset}"]
            if options.step_mhz is not None:
                arguments.append(f"+step_mhz={options.step_mhz}")
            log = os.path.join(out, f"{name}_{offset:+g}mV.log")
            return run_bench(arguments, log, options.timeout, echo=False)

        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as executor:
            futures = {executor.submit(sweep, *item): item for item in sweeps}
            try:
                for future in concurrent.futures.as_completed(futures):
                    name, _, offset = futures[future]
                    lines = future.result()
                    print(f"== sweep at {name}, vtune {offset:+g} mV", flush=True)
                    for line in filter(shown, lines):
                        print(line, flush=True)
                    try:
                        results[name, offset] = read_run(lines)
                    except BenchError as error:
                        raise BenchError(f"{name} at {offset:+g} mV: {error}") from None
                    if results[name, offset][0]["checks"] == 0:
                        raise BenchError(f"{name} at {offset:+g} mV: no target inside the union")
            except BaseException:
                executor.shutdown(cancel_futures=True)
                raise
        runs = [(name, offset, *results[name, offset]) for name, _, offset in sweeps]
        totals, least, farthest, longest = summarise(runs)
    except BenchError as error:
        print(f"band_select_bench: {error}", file=sys.stderr, flush=True)
        return 1

    # each offset's least margin over the corners, then the totals
    print("== totals", flush=True)
    for offset in offsets:
        at_offset = [run for run in runs if run[1] == offset]
        failed = sum(run[2]["failures"] for run in at_offset)
        least_here = summarise(at_offset)[1]
        margin = "no least margin" if least_here is None else \
            f"least margin {least_here[0]:.2f} counts at {least_here[1]}"
        print(f"vtune {offset:+g} mV: {failed} failed, {margin}")
    if least is None:
        print("a sweep had no target inside two bands, so no least margin")
    else:
        print(f"least margin {least[0]:.2f} counts at {least[1]}, vtune {least[2]:+g} mV")
    if farthest is not None:
        print(f"switches at most {farthest[0]:.2f} MHz from their overlaps' centres at the held "
              f"midpoint, at {farthest[1]}")
    print(f"longest search {longest} cycles, {longest / REFERENCE_HZ * 1e6:.2f} us")
    print(f"checks = {totals['checks']}")
    print(f"failures = {totals['failures']}")
    if least is not None:
        print(f"margin_counts = {least[0]:.2f}")
    if farthest is not None:
        print(f"centre_distance_mhz = {farthest[0]:.2f}")
    print(f"search_cycles = {longest}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
