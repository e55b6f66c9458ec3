"""Start-up record tests."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "startup_record.py")
LIMITS = os.path.join(ROOT, "tests", "cases", "startup_record", "limits.toml")

BASE = {"startup_ns": 70.0, "swing_vppd": 1.2, "out_vppd": 1.1, "div_tail_vds_v": 0.45, "stress_v": 1.7,
        "freq_settle_ns": 120.0, "band_settle_ns": 15.0, "band_swing_vppd": 1.0}


def write_run(folder, name, figures, extra=""):
    """Write one run folder whose log prints the figures."""
    path = os.path.join(folder, name)
    os.makedirs(path)
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write("Circuit: start-up\nt_cross             =  1.96e-07\n")
        for name_, value in figures.items():
            handle.write(f"{name_} = {value}\n")
        handle.write(extra)


def write_samples(folder, corner, samples):
    """Write a nominal run and the numbered samples, each a dict of changed figures or None."""
    write_run(folder, corner, BASE)
    for number, change in enumerate(samples, 1):
        if change is None:
            write_run(folder, f"{corner}_sample_{number}", {}, "Error: timestep too small\n")
        else:
            write_run(folder, f"{corner}_sample_{number}", {**BASE, **change})


def run_record(folder, *extra):
    print(f"running the record on {folder}", flush=True)
    result = subprocess.run([sys.executable, SCRIPT, str(folder), "--config", LIMITS, *extra],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def table_row(stdout, corner, figure):
    """Return the cells of one figure's row under a corner's heading."""
    section = stdout.split(f"## {corner}")[1].split("## ")[0]
    for line in section.splitlines():
        if line.startswith(f"| {figure} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row for {figure} under {corner}")


# known answers
def test_statistics_and_worst(tmp_path):
    write_samples(tmp_path, "ss_n40C_1v62", [{"startup_ns": 60.0, "swing_vppd": 1.0},
                                             {"startup_ns": 80.0, "swing_vppd": 1.4},
                                             {"startup_ns": 70.0, "swing_vppd": 1.2}])
    code, stdout, stderr = run_record(tmp_path)
    assert code == 0, stderr
    assert "3 samples, 3 finished, 0 failed to run." in stdout
    row = table_row(stdout, "ss_n40C_1v62", "startup_ns")
    assert row[1:6] == ["60", "70", "8.16", "80", "2 (80)"]
    row = table_row(stdout, "ss_n40C_1v62", "swing_vppd")
    assert row[1] == "1" and row[4] == "1.4" and row[5] == "1 (1)"
    assert row[6] == "at least 0.8 (swing)"


def test_worst_in_the_other_order(tmp_path):
    write_samples(tmp_path, "ss_n40C_1v62", [{"startup_ns": 80.0, "swing_vppd": 1.4},
                                             {"startup_ns": 60.0, "swing_vppd": 1.0}])
    code, stdout, stderr = run_record(tmp_path)
    assert code == 0, stderr
    assert table_row(stdout, "ss_n40C_1v62", "startup_ns")[5] == "1 (80)"
    assert table_row(stdout, "ss_n40C_1v62", "swing_vppd")[5] == "2 (1)"


def test_misses_counted_against_bounds(tmp_path):
    write_samples(tmp_path, "ss_085C_1v62", [{"swing_vppd": 0.7}, {"stress_v": 2.0}, {"startup_ns": 250.0}, {}])
    code, stdout, stderr = run_record(tmp_path)
    assert code == 0, stderr
    assert table_row(stdout, "ss_085C_1v62", "swing_vppd")[7] == "1"
    assert table_row(stdout, "ss_085C_1v62", "stress_v")[7] == "1"
    assert table_row(stdout, "ss_085C_1v62", "startup_ns")[7] == "1"
    assert "samples failed or outside a bound: 3" in stderr


def test_corner_bound_only_at_its_corner(tmp_path):
    write_samples(tmp_path, "ss_n40C_1v62", [{"out_vppd": 0.6}])
    write_samples(tmp_path, "tt_027C_1v80", [{"out_vppd": 0.6}])
    code, stdout, stderr = run_record(tmp_path)
    assert code == 0, stderr
    assert table_row(stdout, "ss_n40C_1v62", "out_vppd")[6:8] == ["none", "0"]
    assert table_row(stdout, "tt_027C_1v80", "out_vppd")[6:8] == ["at least 0.9 (lo_drive_tt)", "1"]


def test_failed_run_is_listed(tmp_path):
    write_samples(tmp_path, "ss_n40C_1v62", [{}, None, {}])
    code, stdout, stderr = run_record(tmp_path)
    assert code == 0, stderr
    assert "3 samples, 2 finished, 1 failed to run." in stdout
    assert "Samples that printed no figures: 2." in stdout
    assert "samples failed or outside a bound: 1" in stderr


def test_csv_keeps_every_sample(tmp_path):
    runs = tmp_path / "runs"
    write_samples(runs, "ss_n40C_1v62", [{"startup_ns": 61.5}, None])
    code, stdout, stderr = run_record(runs, "--csv", str(tmp_path / "samples.csv"))
    assert code == 0, stderr
    lines = (tmp_path / "samples.csv").read_text().splitlines()
    assert lines[0].startswith("corner,sample,status,startup_ns,swing_vppd")
    assert lines[1].startswith("ss_n40C_1v62,1,finished,61.5,1.2,")
    assert lines[2] == "ss_n40C_1v62,2,failed" + "," * 8


# broken inputs
def test_missing_folder(tmp_path):
    code, stdout, stderr = run_record(tmp_path / "nothing")
    assert code != 0 and "missing" in stderr


def test_no_samples(tmp_path):
    write_run(tmp_path, "ss_n40C_1v62", BASE)
    code, stdout, stderr = run_record(tmp_path)
    assert code != 0 and "no mismatch samples" in stderr


def test_garbled_figure(tmp_path):
    write_samples(tmp_path, "ss_n40C_1v62", [{"swing_vppd": "1.2x"}])
    code, stdout, stderr = run_record(tmp_path)
    assert code != 0 and "not a number" in stderr


def test_figure_missing_from_a_run(tmp_path):
    write_samples(tmp_path, "ss_n40C_1v62", [{}])
    log = tmp_path / "ss_n40C_1v62_sample_1" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("stress_v")))
    code, stdout, stderr = run_record(tmp_path)
    assert code != 0 and "stress_v missing" in stderr


def test_nan_figure(tmp_path):
    write_samples(tmp_path, "ss_n40C_1v62", [{"startup_ns": "nan"}])
    code, stdout, stderr = run_record(tmp_path)
    assert code != 0 and "not finite" in stderr
