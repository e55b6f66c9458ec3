"""Tuning measurement tests."""

import os
import re
import shutil

import numpy as np
import pytest

from conftest import linear, run_tuning, write_band

VDD = 1.8

# Band 10/11 holds the least overlap, band 00 the steepest slope, band 11 the shallowest.
ORDER_A = {"00": linear(2.50, 150), "01": linear(2.40, 120), "10": linear(2.32, 100), "11": linear(2.25, 80)}
ENDS_A = {"00": (2.50, 2.71), "01": (2.40, 2.568), "10": (2.32, 2.46), "11": (2.25, 2.362)}

# Band 00/01 holds the least overlap, band 11 the steepest slope, band 00 the shallowest.
ORDER_B = {"00": linear(2.55, 80), "01": linear(2.45, 100), "10": linear(2.35, 120), "11": linear(2.24, 150)}


def band_ends(stdout):
    """Return each band's printed low and high frequency in GHz."""
    pattern = re.compile(r"band (\d\d): ([\d.]+) to ([\d.]+) GHz")
    return {code: (float(low), float(high)) for code, low, high in pattern.findall(stdout)}


@pytest.fixture(scope="module")
def order_a(traces):
    return traces("order_a", VDD, ORDER_A)


def broken_copy(source, target, code, edit):
    """Copy a trace set and rewrite one file's lines with edit."""
    shutil.copytree(source, target)
    path = os.path.join(target, f"tune_{code}.txt")
    with open(path) as handle:
        lines = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(edit(lines)) + "\n")
    return str(target)


def expect_failure(folder, words, *extra):
    code, figures, stdout, stderr = run_tuning("--dir", folder, "--vdd", str(VDD), *extra)
    assert code != 0
    assert not figures, f"printed figures despite failing: {figures}"
    assert re.search(words, stderr), stderr


# known answers

def test_known_chirp(order_a):
    code, figures, stdout, stderr = run_tuning("--dir", order_a, "--vdd", str(VDD))
    assert code == 0, stderr
    assert figures["f_low_ghz"] == pytest.approx(2.25, abs=1e-3)
    assert figures["f_high_ghz"] == pytest.approx(2.71, abs=1e-3)
    assert figures["kvco_max_mhz_v"] == pytest.approx(150, rel=0.01)
    assert figures["kvco_min_mhz_v"] == pytest.approx(80, rel=0.01)
    assert figures["overlap_pct"] == pytest.approx(30.0, abs=0.3)
    ends = band_ends(stdout)
    for band, (low, high) in ENDS_A.items():
        assert ends[band] == pytest.approx((low, high), abs=1e-3), band


def test_slopes_per_band(order_a):
    code, figures, stdout, stderr = run_tuning("--dir", order_a, "--vdd", str(VDD))
    assert code == 0, stderr
    for band, slope in (("00", 150), ("01", 120), ("10", 100), ("11", 80)):
        assert figures[f"kvco_min_{band}_mhz_v"] == pytest.approx(slope, rel=0.01), band
        assert figures[f"kvco_max_{band}_mhz_v"] == pytest.approx(slope, rel=0.01), band


def test_curve_file(order_a, tmp_path):
    path = tmp_path / "curve.csv"
    code, figures, stdout, stderr = run_tuning("--dir", order_a, "--vdd", str(VDD), "--curve", str(path))
    assert code == 0, stderr
    rows = [line.split(",") for line in path.read_text().splitlines()]
    assert rows[0] == ["band", "vtune_v", "f_ghz", "kvco_mhz_v"]
    for band, slope in (("00", 150), ("11", 80)):
        points = [(float(v), float(f), float(k)) for b, v, f, k in rows[1:] if b == band]
        assert points[0][0] == pytest.approx(0.225, abs=1e-4)
        assert points[-1][0] == pytest.approx(1.575, abs=1e-4)
        low, _ = ENDS_A[band]
        for vtune, frequency, kvco in points:
            assert kvco == pytest.approx(slope, rel=0.01), band
            assert frequency == pytest.approx(low + slope * 1e-3 * (vtune - 0.2), abs=1e-3), band


def test_curved_bands_in_both_orders(traces):
    # Band 01 steepens toward the top and band 10 flattens, so their least slopes
    # sit at opposite ends. A window's fit of a parabola returns the slope at its middle.
    def curved(low_ghz, slope_mhz_v, bend_mhz_v2):
        return lambda v: low_ghz * 1e9 + (slope_mhz_v * (v - 0.2) + bend_mhz_v2 * (v - 0.2) ** 2) * 1e6
    bands = dict(ORDER_A, **{"01": curved(2.40, 40, 50), "10": curved(2.32, 200, -60)})
    folder = traces("curved", VDD, bands)
    code, figures, stdout, stderr = run_tuning("--dir", folder, "--vdd", str(VDD))
    assert code == 0, stderr
    assert figures["kvco_min_01_mhz_v"] == pytest.approx(40 + 2 * 50 * 0.025, rel=0.02)
    assert figures["kvco_max_01_mhz_v"] == pytest.approx(40 + 2 * 50 * 1.375, rel=0.02)
    assert figures["kvco_min_10_mhz_v"] == pytest.approx(200 - 2 * 60 * 1.375, rel=0.02)
    assert figures["kvco_max_10_mhz_v"] == pytest.approx(200 - 2 * 60 * 0.025, rel=0.02)
    assert figures["kvco_min_mhz_v"] == pytest.approx(figures["kvco_min_10_mhz_v"])
    assert figures["kvco_max_mhz_v"] == pytest.approx(figures["kvco_max_10_mhz_v"])


def test_worst_in_the_other_order(traces):
    folder = traces("order_b", VDD, ORDER_B)
    code, figures, stdout, stderr = run_tuning("--dir", folder, "--vdd", str(VDD))
    assert code == 0, stderr
    assert figures["f_low_ghz"] == pytest.approx(2.24, abs=1e-3)
    assert figures["f_high_ghz"] == pytest.approx(2.662, abs=1e-3)
    assert figures["overlap_pct"] == pytest.approx(100 * 0.04 / 0.14, abs=0.3)
    assert figures["kvco_max_mhz_v"] == pytest.approx(150, rel=0.01)
    assert figures["kvco_min_mhz_v"] == pytest.approx(80, rel=0.01)
    assert figures["kvco_max_11_mhz_v"] == pytest.approx(150, rel=0.01)
    assert figures["kvco_min_00_mhz_v"] == pytest.approx(80, rel=0.01)


def test_flat_band_with_noise_does_not_fall(traces):
    # 0.2 mV rms a sample is about three times the kT/C noise of a 1 pF tank.
    bands = dict(ORDER_A, **{"11": lambda v: np.full_like(v, 2.30e9)})
    folder = traces("flat", VDD, bands, noise={"11": 0.2e-3})
    code, figures, stdout, stderr = run_tuning("--dir", folder, "--vdd", str(VDD))
    assert code == 0, stderr
    assert -1.0 <= figures["kvco_min_mhz_v"] <= 1.0

    # check that a gap reads as a negative overlap
    assert figures["overlap_pct"] == pytest.approx(-100 * 0.02 / 0.14, abs=0.3)


def test_environment_and_override(order_a, tmp_path):
    environment = {"SIGNOFF_DIR": order_a, "SIGNOFF_VDD": str(VDD)}
    code, figures, _, stderr = run_tuning(env=environment)
    assert code == 0, stderr
    assert figures["f_low_ghz"] == pytest.approx(2.25, abs=1e-3)

    # check that the options win over the environment
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "not a number"}
    code, figures, _, stderr = run_tuning("--dir", order_a, "--vdd", str(VDD), env=environment)
    assert code == 0, stderr


# inputs that must fail

def test_missing_file(order_a, tmp_path):
    folder = shutil.copytree(order_a, tmp_path / "set")
    os.remove(folder / "tune_10.txt")
    expect_failure(str(folder), r"missing file .*tune_10\.txt")


def test_garbled_line(order_a, tmp_path):
    def garble(lines):
        lines[5000] = lines[5000][:20] + "x#" + lines[5000][22:]
        return lines
    folder = broken_copy(order_a, tmp_path / "set", "01", garble)
    expect_failure(folder, r"tune_01\.txt: line 5001 is not numeric")


def test_short_line(order_a, tmp_path):
    def shorten(lines):
        lines[7000] = " ".join(lines[7000].split()[:3])
        return lines
    folder = broken_copy(order_a, tmp_path / "set", "11", shorten)
    expect_failure(folder, r"tune_11\.txt: line 7001 has 3 fields")


def test_nan(order_a, tmp_path):
    def poison(lines):
        fields = lines[9000].split()
        fields[1] = "nan"
        lines[9000] = " ".join(fields)
        return lines
    folder = broken_copy(order_a, tmp_path / "set", "00", poison)
    expect_failure(folder, r"tune_00\.txt: line 9001 holds NaN")


def test_header_without_vtune(order_a, tmp_path):
    def rename(lines):
        lines[0] = lines[0].replace("v(vtune)", "v(vctrl)")
        return lines
    folder = broken_copy(order_a, tmp_path / "set", "10", rename)
    expect_failure(folder, r"header lacks column\(s\) vtune")


def test_no_oscillation(order_a, tmp_path):
    folder = shutil.copytree(order_a, tmp_path / "set")
    write_band(str(folder / "tune_01.txt"), VDD, ORDER_A["01"], amplitude=0.0, noise=1e-3)
    expect_failure(str(folder), r"tune_01\.txt: no oscillation")


def test_too_few_periods_in_a_window(order_a, tmp_path):
    folder = shutil.copytree(order_a, tmp_path / "set")
    write_band(str(folder / "tune_11.txt"), VDD, ORDER_A["11"], ramp=100e-9)
    expect_failure(str(folder), r"tune_11\.txt: \d+ periods in the window")


def test_vtune_short_of_range(order_a, tmp_path):
    folder = shutil.copytree(order_a, tmp_path / "set")
    write_band(str(folder / "tune_00.txt"), VDD, ORDER_A["00"], top=VDD - 0.21)
    expect_failure(str(folder), r"tune_00\.txt: vtune spans")


def test_missing_supply(order_a):
    code, figures, _, stderr = run_tuning("--dir", order_a)
    assert code != 0 and not figures
    assert "no supply value" in stderr


def test_ripple_on_the_pin_averages_out(traces):
    """A 20 mV second-harmonic ripple on vtune must neither shift the ends nor fail the range."""
    folder = traces("ripple", VDD, ORDER_A, ripple=0.02)
    code, figures, stdout, stderr = run_tuning("--dir", folder, "--vdd", str(VDD))
    assert code == 0, stderr
    ends = band_ends(stdout)
    for band, (low, high) in ENDS_A.items():
        assert ends[band][0] == pytest.approx(low, abs=0.002)
        assert ends[band][1] == pytest.approx(high, abs=0.002)
