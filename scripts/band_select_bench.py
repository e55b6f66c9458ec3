#!/usr/bin/env python3
"""Band selection bench"""

import argparse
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
CORNER_FIGURES = ("checks", "outside_checks", "gap_targets", "failures")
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


def parse_margin(lines):
    """Return the least distance in MHz between a band switch and the end of its overlap."""
    values = [match.group(2) for match in map(FIGURE.match, lines)
              if match and match.group(1) == "switch_margin_mhz"]
    if not values:
        return None
    if len(values) > 1:
        raise BenchError(f"switch_margin_mhz printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"switch_margin_mhz is not a number: {values[0]!r}") from None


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


def run_bench(arguments, log_path, timeout):
    """Run a compiled bench, echoing its lines as they come, and return them."""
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
                if not FIGURE.match(line):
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default="model", help="folder of haulo_vco.sv and params/")
    parser.add_argument("--limits", default=LIMITS, help="limits file that names the corners")
    parser.add_argument("--corners", help="corners to run, with commas between them")
    parser.add_argument("--step-mhz", type=float, help="step between targets")
    parser.add_argument("--out", help="folder for compiled benches and logs")
    parser.add_argument("--timeout", type=float, default=600.0, help="seconds for each run")
    options = parser.parse_args()

    out = options.out or os.environ.get("SIGNOFF_DIR") or os.path.join("build", "band_select")
    os.makedirs(out, exist_ok=True)

    try:
        # corners and their model parameters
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

        # search at every corner
        totals = dict.fromkeys(CORNER_FIGURES, 0)
        summary = []
        margins = []
        for name, vdd in corners:
            print(f"== searches at {name}, vdd {vdd:.2f} V, {params[name]}", flush=True)
            arguments = [bench, f"+haulo_params={params[name]}", f"+vdd={vdd}", f"+corner={name}"]
            if options.step_mhz is not None:
                arguments.append(f"+step_mhz={options.step_mhz}")
            lines = run_bench(arguments, os.path.join(out, f"{name}.log"), options.timeout)
            figures = parse_figures(lines, CORNER_FIGURES)
            margins.append(parse_margin(lines))
            if figures["checks"] == 0:
                raise BenchError(f"{name}: no target inside the union")
            for key in CORNER_FIGURES:
                totals[key] += figures[key]
            switch = "no band switch" if margins[-1] is None else \
                f"switches at least {margins[-1]:.1f} MHz inside the overlaps"
            summary.append(f"{name}: {figures['checks']} checks, {figures['outside_checks']} "
                           f"outside the union, {figures['gap_targets']} in gaps, "
                           f"{figures['failures']} failed, {switch}")
    except BenchError as error:
        print(f"band_select_bench: {error}", file=sys.stderr, flush=True)
        return 1

    # totals
    print("== totals", flush=True)
    for line in summary:
        print(line)
    print(f"checks = {totals['checks']}")
    print(f"failures = {totals['failures']}")
    if None not in margins:
        print(f"switch_margin_mhz = {min(margins):.1f}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
