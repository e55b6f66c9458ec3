"""Tuning sweep tests."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT, linear, write_set

SCRIPT = os.path.join(ROOT, "scripts", "tuning_sweep.py")
CONFIG = "tests/cases/tuning_sweep/corners.toml"
BANDS = {"00": linear(2.50, 150), "01": linear(2.40, 120), "10": linear(2.32, 100), "11": linear(2.25, 80)}


def run_sweep(folder, *extra):
    print(f"running the sweep on {folder}", flush=True)
    result = subprocess.run([sys.executable, SCRIPT, str(folder), "--config", CONFIG, "--after", "100e-9", *extra],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout, result.stderr


@pytest.fixture(scope="module")
def sweep_folder(tmp_path_factory):
    base = tmp_path_factory.mktemp("sweep")
    write_set(str(base / "tt_027C_1v80"), 1.8, BANDS)
    write_set(str(base / "low_1v62"), 1.62, {code: linear(low - 0.02, slope) for code, (low, slope) in
                                             {"00": (2.50, 150), "01": (2.40, 120), "10": (2.32, 100),
                                              "11": (2.25, 80)}.items()})
    return base


# known answers
def test_rows_per_corner(sweep_folder):
    code, stdout, stderr = run_sweep(sweep_folder, "--command", "signoff sim test")
    assert code == 0, stderr
    lines = stdout.splitlines()
    assert lines[1] == "# runs: signoff sim test"
    assert lines[2] == "corner,band,vtune_v,f_ghz,kvco_mhz_v,failure"
    rows = [line.split(",") for line in lines[3:]]
    typical = [row for row in rows if row[0] == "tt_027C_1v80" and row[1] == "01"]
    low = [row for row in rows if row[0] == "low_1v62" and row[1] == "01"]
    assert float(typical[-1][2]) == pytest.approx(1.575, abs=1e-4)
    assert float(low[-1][2]) == pytest.approx(1.395, abs=1e-4)
    for vtune, frequency, slope in ((float(r[2]), float(r[3]), float(r[4])) for r in typical):
        assert slope == pytest.approx(120, rel=0.01)
        assert frequency == pytest.approx(2.40 + 0.12 * (vtune - 0.2), abs=1e-3)
    assert float(low[0][3]) == pytest.approx(2.38 + 0.12 * 0.025, abs=1e-3)


def test_failed_band_is_a_row(sweep_folder, tmp_path):
    broken = tmp_path / "broken"
    write_set(str(broken / "tt_027C_1v80"), 1.8, BANDS)
    (broken / "tt_027C_1v80" / "tune_10.txt").write_text("time v(tp) v(tn) v(vtune)\n")
    code, stdout, stderr = run_sweep(broken)
    assert code == 0, stderr
    failed = [line for line in stdout.splitlines() if line.startswith("tt_027C_1v80,10,")]
    assert len(failed) == 1 and ",failed: " in failed[0]
    assert "bands that failed to measure: 1" in stderr


# broken inputs
def test_missing_folder(tmp_path):
    code, stdout, stderr = run_sweep(tmp_path / "none")
    assert code != 0 and "missing" in stderr


def test_unknown_corner(tmp_path):
    write_set(str(tmp_path / "nokit_corner"), 1.8, BANDS)
    code, stdout, stderr = run_sweep(tmp_path)
    assert code != 0 and "not a corner" in stderr


def test_corners_through_an_include(sweep_folder):
    print("running the sweep with an included corner file", flush=True)
    result = subprocess.run([sys.executable, SCRIPT, str(sweep_folder), "--config",
                             "tests/cases/tuning_sweep/with_include.toml", "--after", "100e-9"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert any(line.startswith("low_1v62,11,") for line in result.stdout.splitlines())


def test_missing_include(sweep_folder):
    result = subprocess.run([sys.executable, SCRIPT, str(sweep_folder), "--config",
                             "tests/cases/tuning_sweep/broken_include.toml"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "nowhere.toml: missing" in result.stderr
