"""Goal-figures tests"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "goal_figures"))
import goal_cases  # noqa: E402

SCRIPT = ROOT / "scripts" / "goal_figures.py"


def run(runs, pending=None, config=goal_cases.CONFIG):
    arguments = [sys.executable, str(SCRIPT), str(config), str(runs), "--pending", str(pending or runs / "none")]
    result = subprocess.run(arguments, capture_output=True, text=True)
    lines = {line.split(" = ")[0]: line for line in result.stdout.splitlines()}
    return result, lines


def test_worst_of_each_goal_in_both_orders(tmp_path):
    for order, figures in (("given", goal_cases.MET), ("reversed", goal_cases.reversed_corners(goal_cases.MET))):
        print(f"judging the met case, corners {order}")
        runs = goal_cases.write_runs(tmp_path / order, figures)
        result, lines = run(runs)
        assert result.returncode == 0, result.stderr
        worst_tail = min(figures, key=lambda corner: figures[corner]["div_tail_vds_v"])
        worst_stress = max(figures, key=lambda corner: figures[corner]["stress_v"])
        assert lines["startup.div_tail_vds_v"].startswith(f"startup.div_tail_vds_v = 0.41 (at least 0.2) at {worst_tail}: met")
        assert lines["startup.stress_v"].startswith(f"startup.stress_v = 1.9 (at most 1.95) at {worst_stress}: met")
        assert "tuning.kvco_min_mhz_v = 24 " in lines["tuning.kvco_min_mhz_v"]


def test_formula_taken_run_by_run_with_its_sign(tmp_path):
    print("checking the stress margin formula")
    runs = goal_cases.write_runs(tmp_path, goal_cases.MET)
    result, lines = run(runs)
    assert lines["stress_start_margin_v"].startswith("stress_start_margin_v = 0.02 (at least 0) at ss_n40C_1v62: met")
    figures = {corner: dict(values) for corner, values in goal_cases.MET.items()}
    figures["tt_027C_1v80"]["stress_start_v"] = 1.85
    runs = goal_cases.write_runs(tmp_path / "start_higher", figures)
    result, lines = run(runs)
    assert result.returncode == 1
    assert lines["stress_start_margin_v"].startswith("stress_start_margin_v = -0.05 (at least 0) at tt_027C_1v80: MISSED")


def test_miss_fails_unless_listed_as_unmet(tmp_path):
    figures = {corner: dict(values) for corner, values in goal_cases.MET.items()}
    figures["ff_n40C_1v98"]["stress_v"] = 2.38
    figures["ff_n40C_1v98"]["stress_start_v"] = 2.0
    runs = goal_cases.write_runs(tmp_path, figures)
    print("judging a stress miss with no pending row")
    result, lines = run(runs)
    assert result.returncode == 1
    assert lines["startup.stress_v"].endswith("at ff_n40C_1v98: MISSED")
    print("judging it with a tool row only")
    pending = tmp_path / "pending"
    pending.write_text("demo:goals:*  tool: the goals check sees no bench figure\n")
    assert run(runs, pending)[0].returncode == 1
    print("judging it listed as unmet")
    pending.write_text("demo:goals:startup.stress_v  unmet: 2.38 V at ff_n40C_1v98\n")
    result, lines = run(runs, pending)
    assert result.returncode == 0
    assert lines["startup.stress_v"].endswith("unmet, listed as pending")


def test_missing_or_garbled_input_fails(tmp_path):
    cases = {
        "garbled": {"garble": ("ss_n40C_1v62", "div_tail_vds_v")},
        "dropped": {"drop": ("tt_027C_1v80", "stress_start_v")},
    }
    for name, damage in cases.items():
        print(f"running on {name} logs")
        runs = goal_cases.write_runs(tmp_path / name, goal_cases.MET, **damage)
        assert run(runs)[0].returncode == 1
    print("running on an empty folder and a missing configuration")
    assert run(tmp_path / "empty")[0].returncode == 1
    runs = goal_cases.write_runs(tmp_path / "met", goal_cases.MET)
    assert run(runs, config=tmp_path / "absent.toml")[0].returncode == 1
