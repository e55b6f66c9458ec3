"""Supply pushing tests."""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "pushing.py")
SUPPLIES = {"x_tt_027C_1v62": 1.62, "tt_027C_1v80": 1.80, "x_tt_027C_1v98": 1.98}


def write_sweep(path, pushing, corners=SUPPLIES, extra=""):
    """Write a sweep whose bands are straight lines in vtune, each pushed by pushing[band] MHz/V."""
    lines = ["# test sweep", "corner,band,vtune_v,f_ghz,kvco_mhz_v,failure"]
    for corner, vdd in corners.items():
        for index, (band, push) in enumerate(pushing.items()):
            for step in range(57):
                vtune = 0.225 + 0.025 * step
                frequency = 2.5 - 0.08 * index + 0.1 * vtune + push * 1e-3 * (vdd - 1.8)
                lines.append(f"{corner},{band},{vtune:.4f},{frequency:.6f},100,")
    path.write_text("\n".join(lines) + "\n" + extra)
    return str(path)


def run_pushing(path):
    print(f"running pushing on {path}", flush=True)
    result = subprocess.run([sys.executable, SCRIPT, str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def figure(stdout, name):
    return float(re.search(rf"^{name} = (\S+)", stdout, re.M).group(1))


# known answers
def test_known_pushing(tmp_path):
    code, stdout, stderr = run_pushing(write_sweep(tmp_path / "s.csv", {"00": -50, "01": -120, "10": 30, "11": 10}))
    assert code == 0, stderr
    assert "| 01 | -120 / -120 |" in stdout
    assert "| 10 | 30 / 30 |" in stdout
    assert figure(stdout, "steepest_pushing_mhz_v") == pytest.approx(120, abs=0.1)
    assert "band 01" in stdout
    # 2 df^2 10^(-11) / K^2 at K = 120 MHz/V
    assert figure(stdout, "supply_noise_for_limit_nv_rthz") == pytest.approx(37.3, abs=0.1)
    assert figure(stdout, "ripple_spur_dbc") == pytest.approx(-24.44, abs=0.05)


def test_steepest_in_the_other_order(tmp_path):
    code, stdout, stderr = run_pushing(write_sweep(tmp_path / "s.csv", {"00": 120, "01": -50, "10": 30, "11": -10}))
    assert code == 0, stderr
    assert figure(stdout, "steepest_pushing_mhz_v") == pytest.approx(120, abs=0.1)
    assert "band 00" in stdout


# broken inputs
def test_missing_file(tmp_path):
    code, stdout, stderr = run_pushing(tmp_path / "none.csv")
    assert code != 0 and "No such file" in stderr


def test_missing_supply(tmp_path):
    corners = {name: vdd for name, vdd in SUPPLIES.items() if name != "x_tt_027C_1v98"}
    code, stdout, stderr = run_pushing(write_sweep(tmp_path / "s.csv", {"00": 1, "01": 1, "10": 1, "11": 1}, corners))
    assert code != 0 and "no curve" in stderr


def test_garbled_row(tmp_path):
    path = write_sweep(tmp_path / "s.csv", {"00": 1, "01": 1, "10": 1, "11": 1}, extra="tt_027C_1v80,00,0.5x,2.4,100,\n")
    code, stdout, stderr = run_pushing(path)
    assert code != 0 and "not numeric" in stderr


def test_failed_band_leaves_no_curve(tmp_path):
    path = tmp_path / "s.csv"
    write_sweep(path, {"00": 1, "01": 1, "10": 1, "11": 1})
    kept = [line for line in path.read_text().splitlines() if not line.startswith("tt_027C_1v80,11,")]
    path.write_text("\n".join(kept + ["tt_027C_1v80,11,,,,failed: no oscillation"]) + "\n")
    code, stdout, stderr = run_pushing(path)
    assert code != 0 and "no curve for band 11 at tt_027C_1v80" in stderr
