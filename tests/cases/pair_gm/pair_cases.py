"""Pair-finding bench cases"""

import shutil
from pathlib import Path

HERE = Path(__file__).resolve().parent

# each side's gm in the hand-made listing, three fingers on tp and two on tn
SIDE_TP_S = 0.002 + 0.003 + 0.004
SIDE_TN_S = 0.0045 + 0.005
PAIR_GM_S = (SIDE_TP_S + SIDE_TN_S) / 2


def listing_text(reverse=False, rename=None):
    """The hand-made listing, its lines reversed or its nets renamed if asked."""
    lines = (HERE / "listing.txt").read_text().splitlines(keepends=True)
    if reverse:
        lines = lines[:2] + lines[:1:-1]
    text = "".join(lines)
    for old, new in (rename or {}).items():
        text = text.replace(f" {old} ", f" {new} ")
    return text


def write_margin_case(folder, losses, reverse=False, resonances=None):
    """Write a gm_margin run folder whose tank loss in each band and end is given, in S,
    and whose resonance is 2.4 GHz or as given for each band and end, in Hz."""
    (folder / "listing.txt").write_text(listing_text(reverse))
    for (band, end), loss in losses.items():
        shutil.copy(HERE / "gm.txt", folder / f"gm_{band}_{end}.txt")
        g_total = loss - PAIR_GM_S / 2
        f0 = (resonances or {}).get((band, end), 2.4e9)
        (folder / f"tank_{band}_{end}.txt").write_text(f"f0 {f0!r}\ng_total {g_total!r}\n")


def expected_margins(losses):
    return [PAIR_GM_S / 2 / loss for loss in losses.values()]
