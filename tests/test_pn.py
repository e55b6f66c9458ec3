"""Phase-noise estimate tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "pn"))
import pn_cases  # noqa: E402

SCRIPT = ROOT / "scripts" / "pn.py"


def run(folder, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder), *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_known_tank(tmp_path):
    print("estimating a tank with known loss, noise and tuning")
    pn_cases.write_all(tmp_path)
    result, figures = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(), abs=0.1)
    assert figures["f_noise"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("worse", ["b11_low", "b00_high"])
def test_worst_point_either_way(tmp_path, worse):
    print(f"making {worse} the worst point")
    pn_cases.write_all(tmp_path, **{worse: {"vppd": 1.0}})
    result, figures = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(vppd=1.0), abs=0.1)


def test_vtune_step_counts(tmp_path):
    print("halving the vtune step of one point, which doubles its KVCO")
    pn_cases.write_all(tmp_path, b10_steep={"dv": 0.025})
    result, figures = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(dv=0.025), abs=0.1)


def test_temperature_counts(tmp_path):
    print("estimating at 85 C")
    pn_cases.write_all(tmp_path, **{point: {"temp_c": 85} for point in pn_cases.POINTS})
    result, figures = run(tmp_path, "--temp", "85")
    assert result.returncode == 0, result.stderr
    assert figures["f_noise"] == pytest.approx(2.0, rel=0.01)


def test_point_off_the_steepest_step_fails(tmp_path):
    print("moving band 01's steepest grid step away from its evaluated point")
    pn_cases.write_all(tmp_path)
    pn_cases.write_grid(tmp_path, "01", steep_vtune=0.525, steep_slope=500e6)
    result, figures = run(tmp_path, "--temp", "27")
    assert result.returncode != 0
    assert "pn_1mhz_dbc" not in figures
    assert "band 01" in result.stderr


def test_grid_without_resonance_fails(tmp_path):
    print("zeroing one grid frequency, as a failed measure leaves it")
    pn_cases.write_all(tmp_path)
    path = tmp_path / "pn_grid_10.txt"
    lines = path.read_text().splitlines()
    words = lines[7].split()
    lines[7] = f"{words[0]} {words[1]} 0"
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(tmp_path, "--temp", "27")
    assert result.returncode != 0
    assert "pn_1mhz_dbc" not in figures


@pytest.mark.parametrize("name", ["pn_b01_steep_noise.txt", "gm_b00_steep.txt", "listing.txt", "pn_grid_11.txt"])
def test_missing_file_fails(tmp_path, name):
    print(f"deleting {name}")
    pn_cases.write_all(tmp_path)
    (tmp_path / name).unlink()
    result, figures = run(tmp_path, "--temp", "27")
    assert result.returncode != 0
    assert "pn_1mhz_dbc" not in figures


def test_garbled_file_fails(tmp_path):
    print("garbling one impedance file")
    pn_cases.write_all(tmp_path)
    garbled = (ROOT / "tests" / "cases" / "pn" / "garbled_ac.txt").read_text()
    (tmp_path / "pn_b00_high_ac.txt").write_text(garbled)
    result, figures = run(tmp_path, "--temp", "27")
    assert result.returncode != 0
    assert "pn_1mhz_dbc" not in figures


def test_missing_temperature_fails(tmp_path):
    print("running without a temperature")
    pn_cases.write_all(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert figures == {}
