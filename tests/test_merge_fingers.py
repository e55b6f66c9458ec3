"""Finger merge tests"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "merge_fingers" / "fingers.spice"


def run(source, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(output)], capture_output=True, text=True)


def cards(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines() if line.startswith(("X", "C"))}


def sizes(card):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in card if "=" in word}


def test_parallel_fingers_merge(tmp_path):
    output = tmp_path / "merged.spice"
    result = run(CASE, output)
    assert result.returncode == 0, result.stderr
    merged = cards(output)
    assert set(merged) == {"X0", "X2", "X3", "Cw0"}
    first = sizes(merged["X0"])
    assert merged["X0"][1:4] == ["d1", "g", "s"]
    assert first["w"] == 10 and first["nf"] == 2 and first["l"] == 0.18
    # the reversed finger's source area is the group's drain area
    assert first["ad"] == 5 and first["as"] == 5
    assert first["pd"] == 14 and first["ps"] == 14


def test_other_drain_stays_apart(tmp_path):
    output = tmp_path / "merged.spice"
    assert run(CASE, output).returncode == 0
    lone = sizes(cards(output)["X2"])
    assert lone["w"] == 5 and lone["nf"] == 1


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "merged.spice")
    assert result.returncode != 0
    assert not (tmp_path / "merged.spice").exists()


def test_garbled_size_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("w=5 l=0.18\nX2", "w=five l=0.18\nX2"))
    result = run(garbled, tmp_path / "merged.spice")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_size_fails(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text(CASE.read_text().replace(" ps=4 w=5 l=0.18", " w=5 l=0.18"))
    result = run(short, tmp_path / "merged.spice")
    assert result.returncode != 0
    assert "lacks ps" in result.stderr
