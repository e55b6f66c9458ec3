"""Flow figures tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "scripts" / "flow_figures.py"


def run(route_log, *reports):
    result = subprocess.run([sys.executable, str(SCRIPT), "--route-log", str(route_log), *map(str, reports)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def write_report(folder, corner, setup, hold):
    """Write a corner's report with the given worst slacks, in the shape of the case files."""
    text = (CASES / "slow.rpt").read_text()
    text = text.replace("corner slow", f"corner {corner}")
    text = text.replace("worst slack max 0.5580", f"worst slack max {setup}")
    text = text.replace("worst slack min 0.5925", f"worst slack min {hold}")
    path = folder / f"{corner}.rpt"
    path.write_text(text)
    return path


def damaged(folder, source, old, new):
    """Copy a case file with one line changed or dropped."""
    text = (CASES / source).read_text()
    assert old in text
    path = folder / f"damaged_{source}"
    path.write_text(text.replace(old, new))
    return path


def test_known_answer():
    print("reading the case logs and reports")
    result, figures = run(CASES / "route.log", CASES / "slow.rpt", CASES / "fast.rpt")
    assert result.returncode == 0, result.stderr
    assert figures == {"route_violations": 3, "setup_slack_ns": 0.558, "hold_slack_ns": 0.1445}
    assert "worst setup at slow, worst hold at fast" in result.stdout


def test_last_iteration_counts(tmp_path):
    print("ending detailed routing on more violations than an earlier iteration")
    log = damaged(tmp_path, "route.log", "Number of violations = 23.", "Number of violations = 0.")
    log.write_text(log.read_text().replace("Number of violations = 3.", "Number of violations = 7."))
    result, figures = run(log, CASES / "slow.rpt", CASES / "fast.rpt")
    assert result.returncode == 0, result.stderr
    assert figures["route_violations"] == 7


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_worst_of_unequal_corners_in_both_orders(tmp_path, order):
    print(f"picking the worst slacks, {order}, each corner worst at one of them")
    slow = write_report(tmp_path, "slow", -0.25, 0.31)
    fast = write_report(tmp_path, "fast", 2.5, -0.04)
    reports = (slow, fast) if order == "slow first" else (fast, slow)
    result, figures = run(CASES / "route.log", *reports)
    assert result.returncode == 0, result.stderr
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == -0.04
    print("swapping which corner is worse")
    slow = write_report(tmp_path, "slow", 2.5, -0.04)
    fast = write_report(tmp_path, "fast", -0.25, 0.31)
    reports = (slow, fast) if order == "slow first" else (fast, slow)
    result, figures = run(CASES / "route.log", *reports)
    assert result.returncode == 0, result.stderr
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (-0.25, -0.04)
    assert "worst setup at fast, worst hold at slow" in result.stdout


@pytest.mark.parametrize("source, old, new", [
    ("route.log", "[INFO DRT-0199]", "[INFO DRT-0000]"),
    ("route.log", "Number of violations = 3.", "Number of violations = many."),
    ("slow.rpt", "worst slack min 0.5925\n", ""),
    ("slow.rpt", "worst slack max 0.5580", "worst slack max 0.5580x"),
    ("slow.rpt", "worst slack max 0.5580", "worst slack max INF"),
    ("slow.rpt", "worst slack max 0.5580", "worst slack max 1e+30"),
    ("slow.rpt", "corner slow\n", ""),
    ("fast.rpt", "worst slack min 0.1445", "worst slack min 0.1445\nworst slack min 0.2000"),
])
def test_garbled_input_fails(tmp_path, source, old, new):
    print(f"changing {old.strip()!r} to {new.strip()!r} in {source}")
    path = damaged(tmp_path, source, old, new)
    inputs = {"route.log": CASES / "route.log", "slow.rpt": CASES / "slow.rpt", "fast.rpt": CASES / "fast.rpt"}
    inputs[source] = path
    result, figures = run(inputs["route.log"], inputs["slow.rpt"], inputs["fast.rpt"])
    assert result.returncode == 1
    assert figures == {}
    assert "flow_figures:" in result.stderr


def test_missing_input_fails(tmp_path):
    print("reading a missing routing log")
    result, figures = run(tmp_path / "absent.log", CASES / "slow.rpt", CASES / "fast.rpt")
    assert result.returncode == 1 and figures == {}
    print("reading a missing corner report")
    result, figures = run(CASES / "route.log", CASES / "slow.rpt", tmp_path / "absent.rpt")
    assert result.returncode == 1 and figures == {}
    print("reading an empty corner report")
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    result, figures = run(CASES / "route.log", CASES / "slow.rpt", empty)
    assert result.returncode == 1 and figures == {}
