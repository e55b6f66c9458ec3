"""Pair-finding and margin tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "pair_gm"))
import pair_cases  # noqa: E402
import pair_gm  # noqa: E402

SCRIPT = ROOT / "scripts" / "pair_gm.py"
CASES = ROOT / "tests" / "cases" / "pair_gm"
BANDS = [(band, end) for band in ("00", "01", "10", "11") for end in ("0", "1")]


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder)], capture_output=True, text=True)
    margins = [float(line.split(" = ")[1]) for line in result.stdout.splitlines() if line.startswith("margin = ")]
    return result, margins


def losses(worst_first):
    """Unequal tank losses, the largest first or last."""
    values = [2.0e-3 + 0.1e-3 * k for k in range(len(BANDS))]
    if worst_first:
        values.reverse()
    return dict(zip(BANDS, values))


def test_fingers_summed_and_decoys_left_out(tmp_path):
    print("finding the pair in the hand-made listing")
    listing = tmp_path / "listing.txt"
    listing.write_text(pair_cases.listing_text())
    mosfets = pair_gm.read_listing(listing)
    gm, sides = pair_gm.pair_gm(mosfets, pair_gm.read_show(CASES / "gm.txt"))
    assert gm == pytest.approx(pair_cases.PAIR_GM_S, rel=1e-9)
    assert sorted(len(names) for names in sides.values()) == [2, 3]


@pytest.mark.parametrize("reverse", [False, True])
def test_either_listing_order(tmp_path, reverse):
    print(f"reading the listing {'reversed' if reverse else 'in order'}")
    listing = tmp_path / "listing.txt"
    listing.write_text(pair_cases.listing_text(reverse=reverse))
    first, second, sides = pair_gm.find_pair(pair_gm.read_listing(listing))
    assert {first, second} == {"tp", "tn"}
    assert len(sides["tp"]) == 3 and len(sides["tn"]) == 2


def test_pair_found_on_inner_nets(tmp_path):
    print("moving the pair onto nets behind the tank rails")
    listing = tmp_path / "listing.txt"
    listing.write_text(pair_cases.listing_text(rename={"tp": "xdut.tpc", "tn": "xdut.tnc"}))
    first, second, _ = pair_gm.find_pair(pair_gm.read_listing(listing))
    assert {first, second} == {"xdut.tpc", "xdut.tnc"}


@pytest.mark.parametrize("worst_first", [False, True])
def test_margin_known_answer(tmp_path, worst_first):
    print("computing margins from a known pair gm and tank loss")
    case = losses(worst_first)
    pair_cases.write_margin_case(tmp_path, case, reverse=worst_first)
    result, margins = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert margins == pytest.approx(pair_cases.expected_margins(case), rel=1e-3)
    assert min(margins) == pytest.approx(pair_cases.PAIR_GM_S / 2 / 2.7e-3, rel=1e-3)


def band_step(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("band_step_mhz = ")]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split(" = ")[1])


# resonances in MHz of bands 00, 01, 10 and 11: steps of 80, 70 and 60 MHz at end 0, and
# 90, 45 and 75 MHz at end 1
STEPPED = {"0": (2600, 2520, 2450, 2390), "1": (2750, 2660, 2615, 2540)}


def resonances(table):
    return {(band, end): mhz * 1e6 for end, row in table.items() for band, mhz in zip(("00", "01", "10", "11"), row)}


@pytest.mark.parametrize("swap_ends", [False, True])
def test_band_step_known_answer(tmp_path, swap_ends):
    print("reading the least band step, 45 MHz at one vtune end and 60 at the other")
    table = {"0": STEPPED["1"], "1": STEPPED["0"]} if swap_ends else STEPPED
    pair_cases.write_margin_case(tmp_path, losses(False), resonances=resonances(table))
    result, _ = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert band_step(result) == pytest.approx(45.0, abs=0.01)


def test_band_out_of_order_reads_negative(tmp_path):
    print("swapping bands 01 and 10, as a unit on the wrong driver would")
    table = {end: (row[0], row[2], row[1], row[3]) for end, row in STEPPED.items()}
    pair_cases.write_margin_case(tmp_path, losses(False), resonances=resonances(table))
    result, _ = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert band_step(result) == pytest.approx(-70.0, abs=0.01)


def test_no_pair_fails(tmp_path):
    print("removing the pair from the listing")
    case = losses(False)
    pair_cases.write_margin_case(tmp_path, case)
    kept = [line for line in pair_cases.listing_text().splitlines(keepends=True) if "xcore.x" not in line]
    (tmp_path / "listing.txt").write_text("".join(kept))
    result, margins = run(tmp_path)
    assert result.returncode != 0
    assert margins == []
    assert "no cross-coupled pair" in result.stderr


def test_second_pair_fails(tmp_path):
    print("adding a latch whose devices also cross-couple")
    case = losses(False)
    pair_cases.write_margin_case(tmp_path, case)
    latch = ("  2588 : m.xdiv.xl1.msky130_fd_pr__nfet_01v8 xdiv.q xdiv.qb xdiv.lt 0 xdiv.xl1:nshort_model l=0.15\n"
             "  2588 : m.xdiv.xl2.msky130_fd_pr__nfet_01v8 xdiv.qb xdiv.q xdiv.lt 0 xdiv.xl2:nshort_model l=0.15\n")
    (tmp_path / "listing.txt").write_text(pair_cases.listing_text() + latch)
    result, margins = run(tmp_path)
    assert result.returncode != 0
    assert margins == []


def test_missing_listing_fails(tmp_path):
    print("running without a listing")
    pair_cases.write_margin_case(tmp_path, losses(False))
    (tmp_path / "listing.txt").unlink()
    result, margins = run(tmp_path)
    assert result.returncode != 0
    assert margins == []


def test_missing_finger_gm_fails(tmp_path):
    print("dropping one finger's gm")
    pair_cases.write_margin_case(tmp_path, losses(False))
    lines = (CASES / "gm.txt").read_text().splitlines(keepends=True)
    start = lines.index("m.xdut.xmacro.xcore.x12.msky130_fd_pr__nfet_01v8_lvt:\n")
    (tmp_path / "gm_10_1.txt").write_text("".join(lines[:start] + lines[start + 3:]))
    result, margins = run(tmp_path)
    assert result.returncode != 0
    assert margins == []


def test_garbled_gm_fails(tmp_path):
    print("garbling one gm value")
    pair_cases.write_margin_case(tmp_path, losses(False))
    text = (CASES / "gm.txt").read_text().replace("0.0045", "?????????")
    (tmp_path / "gm_00_0.txt").write_text(text)
    result, margins = run(tmp_path)
    assert result.returncode != 0
    assert margins == []


def test_failed_resonance_fails(tmp_path):
    print("leaving one case without a resonance")
    pair_cases.write_margin_case(tmp_path, losses(False))
    (tmp_path / "tank_11_0.txt").write_text("f0 0\ng_total -0.002\n")
    result, margins = run(tmp_path)
    assert result.returncode != 0
    assert margins == []


def test_missing_case_fails(tmp_path):
    print("deleting one band's tank file")
    pair_cases.write_margin_case(tmp_path, losses(False))
    (tmp_path / "tank_01_1.txt").unlink()
    result, margins = run(tmp_path)
    assert result.returncode != 0
    assert margins == []
