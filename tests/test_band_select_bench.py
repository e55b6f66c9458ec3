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
STEP_GHZ = 0.010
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


def test_figures_known_answer():
    print("reading the figures of a corner's run")
    lines = ["band 00: 2.4710..2.6400 GHz", "checks = 55", "outside_checks = 6", "gap_targets = 0",
             "failures = 3", "target 2.4 GHz, count 300, band 10, inside"]
    figures = band_select_bench.parse_figures(lines, band_select_bench.CORNER_FIGURES)
    assert figures == {"checks": 55, "outside_checks": 6, "gap_targets": 0, "failures": 3}


@pytest.mark.parametrize("lines, message", [
    (["checks = 55", "outside_checks = 6", "gap_targets = 0"], "no line for failures"),
    (["checks = 55", "outside_checks = 6", "gap_targets = 0", "failures = x"], "not a count"),
    (["checks = 55", "outside_checks = 6", "gap_targets = 0", "failures = -1"], "not a count"),
    (["checks = 55", "outside_checks = 6", "gap_targets = 0", "failures = 0", "failures = 2"], "twice"),
])
def test_figures_missing_or_garbled(lines, message):
    print(f"reading a run whose figures are wrong: {message}")
    with pytest.raises(band_select_bench.BenchError, match=message):
        band_select_bench.parse_figures(lines, band_select_bench.CORNER_FIGURES)


def test_margin_known_answer():
    print("reading the switch margin of a corner's run")
    assert band_select_bench.parse_margin(["checks = 3", "switch_margin_mhz = 12.5"]) == 12.5
    assert band_select_bench.parse_margin(["checks = 3", "no band switch inside the union"]) is None


@pytest.mark.parametrize("lines, message", [
    (["switch_margin_mhz = 1.0", "switch_margin_mhz = 2.0"], "printed 2 times"),
    (["switch_margin_mhz = wide"], "not a number"),
])
def test_margin_garbled(lines, message):
    print(f"reading a run whose switch margin is wrong: {message}")
    with pytest.raises(band_select_bench.BenchError, match=message):
        band_select_bench.parse_margin(lines)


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
    result, figures = run(tmp_path / "model", tmp_path / "out", "--corners", TYPICAL)
    assert result.returncode != 0
    assert "unknown parameter" in result.stderr
    assert "failures" not in figures


@needs_icarus
def test_known_bands(tmp_path):
    print("searching a model with linear bands, whose midpoints are their centres")
    write_model(tmp_path / "model")
    result, figures = run(tmp_path / "model", tmp_path / "out", "--corners", TYPICAL)
    assert result.returncode == 0, result.stderr
    margin = float(figures.pop("switch_margin_mhz"))
    assert figures == {"checks": str(expected_checks()), "failures": "0", "unknown_outputs": "0"}
    assert "band 00: 2.4710..2.6400 GHz" in result.stdout

    # one switch between each pair of neighbouring bands, inside their overlap
    switches = re.findall(r"switch from band (\d\d) to (\d\d) near ([\d.]+) GHz, "
                          r"overlap ([\d.]+)\.\.([\d.]+) GHz", result.stdout)
    assert [(lower, upper) for lower, upper, *_ in switches] == [("11", "10"), ("10", "01"), ("01", "00")]
    for lower, upper, switch, low, high in switches:
        assert BANDS[upper][0] < float(switch) < BANDS[lower][1]
        assert margin <= 1000 * min(float(switch) - float(low), float(high) - float(switch)) + 0.1
    assert margin > 0.0


@needs_icarus
def test_skewed_bands_fail(tmp_path):
    print("searching a model whose midpoints sit near the bottom of each band")
    write_model(tmp_path / "model", shape=4.0)
    result, figures = run(tmp_path / "model", tmp_path / "out", "--corners", TYPICAL)
    assert result.returncode == 0, result.stderr
    assert int(figures["failures"]) > 0
    assert float(figures["switch_margin_mhz"]) < 0

    # each verdict agrees with the printed range
    verdicts = TARGET_LINE.findall(result.stdout)
    assert len(verdicts) > int(figures["checks"])
    for target, band, low, high, verdict in verdicts:
        inside = float(low) <= float(target) <= float(high)
        if verdict == "inside":
            assert inside, (target, band, low, high)
        elif verdict == "FAIL, outside the chosen band":
            assert not inside, (target, band, low, high)
    assert sum(verdict.startswith("FAIL") for *_, verdict in verdicts) == int(figures["failures"])
