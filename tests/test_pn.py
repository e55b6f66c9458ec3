"""Phase-noise estimate tests"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "pn"))
sys.path.insert(0, str(ROOT / "scripts"))
import pn  # noqa: E402
import pn_cases  # noqa: E402

SCRIPT = ROOT / "scripts" / "pn.py"
KVCO = re.compile(r"estimate at (\w+): K ([\d.]+) MHz/V small-signal, ([\d.]+) MHz/V large-signal")


def run(folder, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder), *extra],
                            capture_output=True, text=True)
    figures, places = {}, {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value.split()[0])
            place = re.search(r" at (b\d\d_\w+)", value)
            places[name] = place.group(1) if place else None
    return result, figures, places


def assert_fails(folder):
    result, figures, _ = run(folder, "--temp", "27")
    assert result.returncode != 0
    assert "pn_1mhz_dbc" not in figures
    return result


def test_stationary_noise_keeps_the_balanced_factor(tmp_path):
    print("estimating a tank whose pair and tail make the same noise at every theta")
    pn_cases.write_all(tmp_path)
    result, figures, _ = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert figures["f_noise"] == pytest.approx(2.0, abs=0.002)
    assert figures["f_noise_balanced"] == pytest.approx(2.0, abs=0.002)
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(2.0, 120e6), abs=0.05)
    assert figures["pn_balanced_1mhz_dbc"] == pytest.approx(
        pn_cases.expected_dbc(2.0, pn_cases.small_signal_kvco()), abs=0.05)
    assert all("estimat" in line for line in result.stdout.splitlines())


def test_noise_at_the_peaks_adds_nothing(tmp_path):
    print("putting the active noise only at theta 0 and pi, the class-B limit")
    pn_cases.write_all(tmp_path, common={"profile": "class_b"})
    result, figures, _ = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert figures["f_noise"] == pytest.approx(1.0, abs=0.002)
    assert figures["f_noise_balanced"] == pytest.approx(2.0, abs=0.002)
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(1.0, 120e6), abs=0.05)


@pytest.mark.parametrize("profile, factor", [("stationary", 1.8), ("class_b", 0.8)])
def test_tank_noise_taken_from_the_balanced_point(tmp_path, profile, factor):
    print(f"giving the tank's own devices 0.8 of 4kTG, {profile} active noise")
    pn_cases.write_all(tmp_path, common={"own": 0.8, "profile": profile})
    result, figures, _ = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert figures["f_noise"] == pytest.approx(factor, abs=0.002)
    assert figures["f_noise_balanced"] == pytest.approx(1.8, abs=0.002)


def test_noise_at_the_crossing_counts_twice(tmp_path):
    print("putting the active noise only at theta pi/2, where the tank is most sensitive")
    pn_cases.write_all(tmp_path, common={"profile": "crest"})
    result, figures, _ = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert figures["f_noise"] == pytest.approx(3.0, abs=0.003)
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(3.0, 120e6), abs=0.05)


def test_large_signal_kvco_from_the_traces(tmp_path):
    print("reading an 80 MHz/V step from two sine windows")
    pn_cases.write_all(tmp_path, common={"kvco_large": 80e6})
    result, figures, _ = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    slopes = {point: (float(small), float(large)) for point, small, large in KVCO.findall(result.stdout)}
    assert set(slopes) == set(pn_cases.POINTS)
    for small, large in slopes.values():
        assert small == pytest.approx(pn_cases.small_signal_kvco() / 1e6, abs=0.1)
        assert large == pytest.approx(80.0, abs=0.2)
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(2.0, 80e6), abs=0.05)


@pytest.mark.parametrize("worse", ["b11_low", "b00_high"])
def test_worst_point_either_way(tmp_path, worse):
    print(f"making {worse} the worst point")
    pn_cases.write_all(tmp_path, **{worse: {"vppd": 1.0}})
    result, figures, places = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(2.0, 120e6, vppd=1.0), abs=0.05)
    assert places["pn_1mhz_dbc"] == worse


@pytest.mark.parametrize("balanced, cycle", [("b11_low", "b00_high"), ("b00_high", "b11_low")])
def test_each_estimate_takes_its_own_worst_point(tmp_path, balanced, cycle):
    print(f"making {balanced} worst at balance and {cycle} worst over the cycle")
    tank = 4 * pn_cases.kt_of(27.0) * 2.6e-3
    pn_cases.write_all(tmp_path, **{balanced: {"active": 3 * tank, "profile": "class_b"},
                                    cycle: {"profile": "crest"}})
    result, figures, places = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert figures["pn_balanced_1mhz_dbc"] == pytest.approx(
        pn_cases.expected_dbc(4.0, pn_cases.small_signal_kvco()), abs=0.05)
    assert places["pn_balanced_1mhz_dbc"] == balanced
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(3.0, 120e6), abs=0.05)
    assert places["pn_1mhz_dbc"] == cycle
    assert figures["f_noise"] == pytest.approx(3.0, abs=0.003)
    assert figures["f_noise_balanced"] == pytest.approx(2.0, abs=0.002)


def test_vtune_step_counts(tmp_path):
    print("halving the vtune step of one point, which doubles its small-signal KVCO")
    pn_cases.write_all(tmp_path, b10_steep={"dv": 0.025})
    result, figures, _ = run(tmp_path, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert figures["pn_balanced_1mhz_dbc"] == pytest.approx(
        pn_cases.expected_dbc(2.0, pn_cases.small_signal_kvco(dv=0.025)), abs=0.05)
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(2.0, 120e6), abs=0.05)


def test_temperature_counts(tmp_path):
    print("estimating at 85 C")
    pn_cases.write_all(tmp_path, common={"temp_c": 85.0})
    result, figures, _ = run(tmp_path, "--temp", "85")
    assert result.returncode == 0, result.stderr
    assert figures["f_noise"] == pytest.approx(2.0, abs=0.002)
    assert figures["pn_1mhz_dbc"] == pytest.approx(pn_cases.expected_dbc(2.0, 120e6, temp_c=85.0), abs=0.05)


def test_window_halves_show_a_drift():
    print("reading a window whose frequency moves from 2.40 to 2.41 GHz halfway")
    time = np.arange(0, 20e-9, 20e-12)
    frequency = np.where(time < 10e-9, 2.40e9, 2.41e9)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(time))])
    pin = np.where(time < 10e-9, 1.0, 1.2)
    whole, halves, level = pn.window_frequency(time, np.sin(phase + 0.3), pin, 0, 20e-9, "drift")
    assert halves[0] == pytest.approx(2.40e9, rel=2e-4)
    assert halves[1] == pytest.approx(2.41e9, rel=2e-4)
    assert 2.40e9 < whole < 2.41e9
    assert level == pytest.approx(1.1, abs=0.01)


def test_cycle_average_needs_an_even_grid():
    print("averaging over an odd and an uneven grid")
    with pytest.raises(pn.MeasurementError):
        pn.cycle_average(np.linspace(0, np.pi, 24), np.ones(24))
    theta = np.linspace(0, np.pi, 25)
    theta[5] += 0.01
    with pytest.raises(pn.MeasurementError):
        pn.cycle_average(theta, np.ones(25))
    assert pn.cycle_average(np.linspace(0, np.pi, 25), np.full(25, 3.0)) == pytest.approx(3.0)


def test_point_off_the_steepest_step_fails(tmp_path):
    print("moving band 01's steepest grid step away from its evaluated point")
    pn_cases.write_all(tmp_path)
    pn_cases.write_grid(tmp_path, "01", steep_vtune=0.525, steep_slope=500e6)
    assert "band 01" in assert_fails(tmp_path).stderr


def test_grid_without_resonance_fails(tmp_path):
    print("zeroing one grid frequency, as a failed measure leaves it")
    pn_cases.write_all(tmp_path)
    path = tmp_path / "pn_grid_10.txt"
    lines = path.read_text().splitlines()
    words = lines[7].split()
    lines[7] = f"{words[0]} {words[1]} 0"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path)


@pytest.mark.parametrize("name", ["pn_b01_steep_balanced.raw", "pn_b10_steep_hold_7.raw", "pn_b11_steep_hold.txt",
                                  "pn_b00_steep_tran.txt", "gm_b00_steep.txt", "listing.txt", "pn_grid_11.txt"])
def test_missing_file_fails(tmp_path, name):
    print(f"deleting {name}")
    pn_cases.write_all(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(tmp_path)


def test_garbled_impedance_fails(tmp_path):
    print("garbling one impedance file")
    pn_cases.write_all(tmp_path)
    garbled = (ROOT / "tests" / "cases" / "pn" / "garbled_ac.txt").read_text()
    (tmp_path / "pn_b00_high_ac.txt").write_text(garbled)
    assert_fails(tmp_path)


def test_cut_noise_file_fails(tmp_path):
    print("cutting the last value off one held point's noise file")
    pn_cases.write_all(tmp_path)
    path = tmp_path / "pn_b01_steep_hold_12.raw"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    assert "values for" in assert_fails(tmp_path).stderr


def test_missing_tail_vector_fails(tmp_path):
    print("dropping a tail resistor's noise from one held point")
    pn_cases.write_all(tmp_path)
    path = tmp_path / "pn_b10_steep_hold_3.raw"
    text = path.read_text().replace("onoise_r.xdut.xmacro.xcore.x9.x0.rbody\t", "onoise_r.xdut.xmacro.xcore.x9.x0.rbodyx\t")
    path.write_text(text)
    assert "x9.x0.rbody" in assert_fails(tmp_path).stderr


def test_garbled_trace_fails(tmp_path):
    print("garbling a line of one transient")
    pn_cases.write_all(tmp_path)
    path = tmp_path / "pn_b11_low_tran.txt"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path)


def test_swapped_vtune_windows_fail(tmp_path):
    print("stepping vtune down instead of up in one transient")
    pn_cases.write_all(tmp_path)
    pn_cases.write_trace(tmp_path / "pn_b01_steep_tran.txt", 2.0, 1.79, 2.6e9, 2.59e9, 1.125, 1.025)
    assert "vtune moves" in assert_fails(tmp_path).stderr


def test_swapped_hold_sides_fail(tmp_path):
    print("holding one point with tp and tn swapped")
    pn_cases.write_all(tmp_path)
    path = tmp_path / "pn_b00_steep_hold.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows[1:]:
        row[2] = f"{-float(row[2]):.6g}"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    assert "A cos(theta)" in assert_fails(tmp_path).stderr


def test_pair_without_tail_fails(tmp_path):
    print("listing the pair with its sources on vss and no tail")
    pn_cases.write_all(tmp_path)
    text = pn_cases.LISTING.replace("xdut.xmacro.xcore.tail xdut.vss_macro xdut.xmacro.xcore.x1",
                                    "xdut.vss_macro xdut.vss_macro xdut.xmacro.xcore.x1")
    text = text.replace("xdut.xmacro.xcore.tail tp tn xdut.vss_macro", "xdut.vss_macro tp tn xdut.vss_macro")
    pn_cases.write_listing(tmp_path, text)
    assert "supply" in assert_fails(tmp_path).stderr


def test_missing_temperature_fails(tmp_path):
    print("running without a temperature")
    pn_cases.write_all(tmp_path)
    result, figures, _ = run(tmp_path)
    assert result.returncode != 0
    assert figures == {}
