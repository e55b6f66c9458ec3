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


def write_all(folder, **overrides):
    for point in ("low", "mid", "high"):
        pn_cases.write_point(folder, point, **overrides.get(point, {}))


def test_known_tank(tmp_path):
    write_all(tmp_path)
    result, figures = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(), abs=0.1)
    assert figures["f_noise"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_worst_point_either_way(tmp_path, worse):
    write_all(tmp_path, **{worse: {"vppd": 1.0}})
    result, figures = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(vppd=1.0), abs=0.1)


def test_temperature_counts(tmp_path):
    write_all(tmp_path, low={"temp_c": 85}, mid={"temp_c": 85}, high={"temp_c": 85})
    result, figures = run(tmp_path, "--temp", "85")
    assert result.returncode == 0, result.stderr
    assert figures["f_noise"] == pytest.approx(2.0, rel=0.01)


def test_missing_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "pn_mid_noise.txt").unlink()
    result, figures = run(tmp_path, "--temp", "27")
    assert result.returncode != 0
    assert "pn_1mhz_dbc" not in figures


def test_garbled_file_fails(tmp_path):
    write_all(tmp_path)
    garbled = (ROOT / "tests" / "cases" / "pn" / "garbled_ac.txt").read_text()
    (tmp_path / "pn_high_ac.txt").write_text(garbled)
    result, figures = run(tmp_path, "--temp", "27")
    assert result.returncode != 0
    assert "pn_1mhz_dbc" not in figures


def test_missing_temperature_fails(tmp_path):
    write_all(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert figures == {}
