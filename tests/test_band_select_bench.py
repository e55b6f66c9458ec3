"""Band selection bench tests"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import band_select_bench  # noqa: E402

SCRIPT = ROOT / "scripts" / "band_select_bench.py"
TEST_MODEL = ROOT / "tests" / "cases" / "band_select" / "haulo_vco.sv"
TYPICAL = "tt_027C_1v80"

# ends of each band in GHz, at a typical corner of the drawn core
BANDS = {"00": (2.471, 2.640), "01": (2.386, 2.537), "10": (2.307, 2.445), "11": (2.234, 2.361)}

# grid and edge targets as the bench places them
STEP_GHZ = 0.001
BEYOND_GHZ = 0.020
EDGE_GHZ = 0.001

TARGET_LINE = re.compile(r"target ([\d.]+) GHz, count \d+, band (\d\d) ([\d.]+)\.\.([\d.]+) GHz, (.*)")

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


def write_model(folder, shape=1.0, corners=(TYPICAL,), extra=""):
    """Write the test model and its parameters for some corners."""
    (folder / "params").mkdir(parents=True)
    shutil.copy(TEST_MODEL, folder / "haulo_vco.sv")
    lines = [f"{end}_ghz_{code} {value}" for code, ends in BANDS.items()
             for end, value in zip(("low", "high"), ends)]
    text = "\n".join(lines) + f"\nshape {shape}\n" + extra
    for corner in corners:
        (folder / "params" / f"{corner}.txt").write_text(text)


def run(model, out, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), "--model", str(model), "--out", str(out), *extra],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = band_select_bench.FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return result, figures


def expected_checks():
    """Count the targets inside the union, as the bench places them."""
    low = min(ends[0] for ends in BANDS.values())
    high = max(ends[1] for ends in BANDS.values())
    count = int((high - low + 2 * BEYOND_GHZ) / STEP_GHZ + 1e-9) + 1
    targets = [low - BEYOND_GHZ + (index + 0.5) * STEP_GHZ for index in range(count)]
    for band_low, band_high in BANDS.values():
        targets += [band_low - EDGE_GHZ, band_low + EDGE_GHZ, band_high - EDGE_GHZ, band_high + EDGE_GHZ]
    targets.sort()
    kept = [target for index, target in enumerate(targets)
            if index == 0 or target - targets[index - 1] > 0.1 * EDGE_GHZ]
    return sum(any(band_low <= target <= band_high for band_low, band_high in BANDS.values())
               for target in kept)


# the logic's split of each band pair, from the lower band's held count up
SPLITS = {("11", "10"): 17 / 32, ("10", "01"): 14 / 32, ("01", "00"): 11 / 32}


def expected_margin(offset_mv, vdd=1.8):
    """Return the least margin in MHz that the splits leave to the linear bands' edges."""
    position = 0.5 + offset_mv * 1e-3 / (vdd - 0.4)
    held = {code: 1000 * (low + (high - low) * position) for code, (low, high) in BANDS.items()}
    least = None
    for (lower, upper), split in SPLITS.items():
        switch = held[lower] + split * (held[upper] - held[lower])
        margin = min(switch - 1000 * BANDS[upper][0], 1000 * BANDS[lower][1] - switch)
        least = margin if least is None else min(least, margin)
    return least


def test_figures_known_answer():
    print("reading the figures of a sweep")
    lines = ["band 00: 2.4710..2.6400 GHz", "checks = 55", "outside_checks = 6", "gap_targets = 0",
             "failures = 3", "search_cycles = 1563", "target 2.4 GHz, count 2400, band 10, inside"]
    figures = band_select_bench.parse_figures(lines, band_select_bench.CORNER_FIGURES)
    assert figures == {"checks": 55, "outside_checks": 6, "gap_targets": 0, "failures": 3,
                       "search_cycles": 1563}


@pytest.mark.parametrize("lines, message", [
    (["checks = 55", "outside_checks = 6", "gap_targets = 0", "search_cycles = 9"], "no line for failures"),
    (["checks = 55", "outside_checks = 6", "gap_targets = 0", "failures = x", "search_cycles = 9"],
     "not a count"),
    (["checks = 55", "outside_checks = 6", "gap_targets = 0", "failures = -1", "search_cycles = 9"],
     "not a count"),
    (["checks = 55", "outside_checks = 6", "gap_targets = 0", "failures = 0", "failures = 2",
      "search_cycles = 9"], "twice"),
])
def test_figures_missing_or_garbled(lines, message):
    print(f"reading a sweep whose figures are wrong: {message}")
    with pytest.raises(band_select_bench.BenchError, match=message):
        band_select_bench.parse_figures(lines, band_select_bench.CORNER_FIGURES)


COUNTED = ["checks = 3", "outside_checks = 1", "gap_targets = 0", "failures = 0", "search_cycles = 1042"]


def test_run_known_answer():
    print("reading a sweep's margin and its switches' distance from centre")
    figures, margin, distance = band_select_bench.read_run(
        COUNTED + ["margin_counts = 12.50", "centre_distance_mhz = -0.25"])
    assert (figures["search_cycles"], margin, distance) == (1042, 12.5, -0.25)
    figures, margin, distance = band_select_bench.read_run(
        COUNTED + ["no target inside two bands", "no band switch inside the union"])
    assert (margin, distance) == (None, None)


@pytest.mark.parametrize("lines, message", [
    (COUNTED + ["centre_distance_mhz = 1.0"], "no line for margin_counts"),
    (COUNTED + ["margin_counts = 1.0"], "no line for centre_distance_mhz"),
    (COUNTED + ["margin_counts = 1.0", "margin_counts = 2.0", "centre_distance_mhz = 1.0"], "printed 2 times"),
    (COUNTED + ["margin_counts = wide", "centre_distance_mhz = 1.0"], "not a number"),
    (COUNTED + ["margin_counts = nan", "centre_distance_mhz = 1.0"], "not a number"),
])
def test_run_missing_or_garbled(lines, message):
    print(f"reading a sweep whose margin or distance is wrong: {message}")
    with pytest.raises(band_select_bench.BenchError, match=message):
        band_select_bench.read_run(lines)


def sweep(corner, offset, margin, distance, failures=0, cycles=1563):
    figures = {"checks": 10, "outside_checks": 2, "gap_targets": 1, "failures": failures,
               "search_cycles": cycles}
    return corner, offset, figures, margin, distance


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_known_answer(reverse):
    print(f"totalling three sweeps{' in reverse order' if reverse else ''}")
    runs = [sweep("tt", 0.0, 9.0, 3.0, cycles=1042), sweep("ss", 0.0, 7.5, 6.0, failures=2),
            sweep("ss", 50.0, 2.25, 9.0)]
    if reverse:
        runs.reverse()
    totals, least, farthest, longest = band_select_bench.summarise(runs)
    assert totals == {"checks": 30, "outside_checks": 6, "gap_targets": 3, "failures": 2}
    assert least == (2.25, "ss", 50.0)
    # the distance at 50 mV is left out, since only the held midpoint is judged for centring
    assert farthest == (6.0, "ss")
    assert longest == 1563


def test_summary_negative_margin():
    print("totalling sweeps where a chosen band misses its target")
    runs = [sweep("tt", 0.0, 3.0, 1.0), sweep("ff", 0.0, -4.0, 2.0), sweep("ss", 0.0, -1.0, 0.5)]
    assert band_select_bench.summarise(runs)[1] == (-4.0, "ff", 0.0)


def test_summary_without_overlap_or_runs():
    print("totalling a sweep with no target inside two bands, and no sweep at all")
    runs = [sweep("tt", 0.0, 3.0, 1.0), sweep("ss", 0.0, None, None)]
    _, least, farthest, _ = band_select_bench.summarise(runs)
    assert least is None and farthest is None
    with pytest.raises(band_select_bench.BenchError, match="no run"):
        band_select_bench.summarise([])


def test_offsets():
    print("reading the held vtune's offsets")
    assert band_select_bench.parse_offsets("-50,0,50") == [-50.0, 0.0, 50.0]
    assert band_select_bench.parse_offsets("25") == [25.0]


@pytest.mark.parametrize("text, message", [
    ("-50,,50", "not numbers"), ("low", "not numbers"), ("0,600", "outside"), ("0,0", "twice"),
    ("nan", "outside"),
])
def test_offsets_garbled(text, message):
    print(f"reading garbled offsets {text!r}")
    with pytest.raises(band_select_bench.BenchError, match=message):
        band_select_bench.parse_offsets(text)


def test_corners_of_the_project():
    print("reading the corners of the project's limits")
    corners = band_select_bench.read_corners(str(ROOT / "signoff" / "haulo.limits.toml"))
    assert dict(corners) == {"tt_027C_1v80": 1.8, "ss_n40C_1v62": 1.62, "ss_085C_1v62": 1.62,
                             "ff_n40C_1v98": 1.98, "ff_085C_1v98": 1.98}


def test_corners_garbled(tmp_path):
    print("reading a limits file whose corner has no supply")
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(band_select_bench.BenchError, match="supply"):
        band_select_bench.read_corners(str(path))


def test_missing_corner_parameters(tmp_path):
    print("running with one corner's parameter file missing")
    write_model(tmp_path / "model", corners=(TYPICAL, "ss_n40C_1v62", "ss_085C_1v62", "ff_n40C_1v98"))
    result, figures = run(tmp_path / "model", tmp_path / "out")
    assert result.returncode != 0
    assert "ff_085C_1v98.txt" in result.stderr
    assert "failures" not in figures


@needs_icarus
def test_garbled_parameters(tmp_path):
    print("running a model that rejects its parameter file")
    write_model(tmp_path / "model", extra="band_gap_ghz 1.0\n")
    result, figures = run(tmp_path / "model", tmp_path / "out", "--corners", TYPICAL, "--offsets", "0")
    assert result.returncode != 0
    assert "unknown parameter" in result.stderr
    assert "failures" not in figures


@needs_icarus
def test_known_bands(tmp_path):
    print("searching a model with linear bands at three held vtunes")
    write_model(tmp_path / "model")
    result, figures = run(tmp_path / "model", tmp_path / "out", "--corners", TYPICAL, "--offsets=-50,0,50")
    assert result.returncode == 0, result.stderr
    margin = float(figures.pop("margin_counts"))
    distance = float(figures.pop("centre_distance_mhz"))
    assert figures == {"checks": str(3 * expected_checks()), "failures": "0", "unknown_outputs": "0",
                       "search_cycles": "1563"}
    assert "band 00: 2.4710..2.6400 GHz" in result.stdout

    # One count is 1 MHz. The splits' margin is least with vtune held away from its
    # midpoint, and the grid and the counts each move it by up to one count.
    expected = min(expected_margin(offset) for offset in (-50, 0, 50))
    assert expected < expected_margin(0) - 3
    assert expected - 1.5 < margin < expected + 1.5

    # one switch between each pair of neighbouring bands at the midpoint, inside their overlap
    text = (tmp_path / "out" / f"{TYPICAL}_+0mV.log").read_text()
    switches = re.findall(r"switch from band (\d\d) to (\d\d) near ([\d.]+) GHz, "
                          r"overlap ([\d.]+)\.\.([\d.]+) GHz, centre ([\d.]+) GHz", text)
    assert [(lower, upper) for lower, upper, *_ in switches] == [("11", "10"), ("10", "01"), ("01", "00")]
    for lower, upper, switch, low, high, centre in switches:
        assert BANDS[upper][0] < float(switch) < BANDS[lower][1]
        assert float(centre) == pytest.approx(0.5 * (BANDS[upper][0] + BANDS[lower][1]), abs=1e-4)
        assert abs(float(switch) - float(centre)) * 1000 <= distance + 0.01
    assert distance > 1.0


@needs_icarus
def test_skewed_bands_fail(tmp_path):
    print("searching a model whose midpoints sit near the bottom of each band")
    write_model(tmp_path / "model", shape=4.0)
    result, figures = run(tmp_path / "model", tmp_path / "out", "--corners", TYPICAL, "--offsets", "0")
    assert result.returncode == 0, result.stderr
    assert int(figures["failures"]) > 0
    assert float(figures["margin_counts"]) < 0

    # each verdict in the sweep's log agrees with the printed range, and each failure is shown
    text = (tmp_path / "out" / f"{TYPICAL}_+0mV.log").read_text()
    verdicts = TARGET_LINE.findall(text)
    assert len(verdicts) > int(figures["checks"])
    for target, band, low, high, verdict in verdicts:
        inside = float(low) <= float(target) <= float(high)
        if verdict.startswith("inside"):
            assert inside, (target, band, low, high)
        elif verdict.startswith("FAIL, outside the chosen band"):
            assert not inside, (target, band, low, high)
    failed = sum(verdict.startswith("FAIL") for *_, verdict in verdicts)
    assert failed == int(figures["failures"])
    assert len(re.findall(r"^target .*, FAIL", result.stdout, re.MULTILINE)) == failed


def test_garbled_offsets_fail(tmp_path):
    print("running with a garbled list of offsets")
    write_model(tmp_path / "model")
    result, figures = run(tmp_path / "model", tmp_path / "out", "--offsets=-50,zero")
    assert result.returncode != 0
    assert "not numbers" in result.stderr
    assert "failures" not in figures
