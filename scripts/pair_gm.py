#!/usr/bin/env python3
"""Cross-coupled pair gm and margin"""

import argparse
import math
import os
import re
import sys

BANDS = ("00", "01", "10", "11")
ENDS = ("0", "1")
LISTING_CARD = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")


class MeasurementError(Exception):
    pass


class Mosfet:
    def __init__(self, name, drain, gate, source, bulk):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.bulk = bulk


def read_listing(path):
    """Return the MOSFETs of an ngspice 'listing e' file."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    mosfets = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            match = LISTING_CARD.match(line)
            if not match:
                continue
            words = match.group(1).lower().split()
            if not words[0].startswith("m"):
                continue
            if len(words) < 6 or "=" in "".join(words[1:5]):
                raise MeasurementError(f"{path}:{number}: MOSFET card without four nodes and a model")
            mosfets.append(Mosfet(*words[:5]))
    if not mosfets:
        raise MeasurementError(f"{path}: no MOSFET in the listing")
    return mosfets


def read_show(path):
    """Return each device's gm from an ngspice 'show m : gm' file written with altshow."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    values = {}
    device = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            if not line[0].isspace():
                if not line.rstrip().endswith(":"):
                    raise MeasurementError(f"{path}:{number}: expected a device name ending in ':'")
                device = line.strip()[:-1].lower()
                continue
            words = line.split()
            if words[0] != "gm":
                continue
            if device is None or len(words) != 2:
                raise MeasurementError(f"{path}:{number}: gm line outside a device block")
            try:
                value = float(words[1])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: gm is not a number ({words[1]})") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: gm is not finite")
            values[device] = value
    if not values:
        raise MeasurementError(f"{path}: no gm values")
    return values


def find_pair(mosfets):
    """Find the cross-coupled pair: devices on one net with their gate on the other.

    Returns the two nets and, for each, the devices whose channel ends on it."""
    # collect channel-to-gate links
    # Extraction may swap a symmetric device's drain and source, so either end counts.
    links = {}
    for mosfet in mosfets:
        for end in {mosfet.drain, mosfet.source}:
            if end != mosfet.gate:
                links.setdefault((end, mosfet.gate), []).append(mosfet.name)

    # keep links that also run the other way
    groups = sorted({tuple(sorted(key)) for key in links if (key[1], key[0]) in links})
    if not groups:
        raise MeasurementError("no cross-coupled pair in the netlist")
    if len(groups) > 1:
        names = ", ".join(f"{a}/{b}" for a, b in groups)
        raise MeasurementError(f"more than one cross-coupled pair of nets ({names})")
    first, second = groups[0]
    return first, second, {first: links[(first, second)], second: links[(second, first)]}


def pair_gm(mosfets, gm_values):
    """Return the pair's gm as one device of a side (the mean of both sides' sums)."""
    first, second, sides = find_pair(mosfets)
    sums = {}
    for net, names in sides.items():
        missing = [name for name in names if name not in gm_values]
        if missing:
            raise MeasurementError(f"no gm for {', '.join(missing)}")
        sums[net] = sum(gm_values[name] for name in names)
        if sums[net] <= 0:
            raise MeasurementError(f"pair side on {net} has no gm ({sums[net]:.4g} S)")
    return (sums[first] + sums[second]) / 2, sides


def read_scalars(path, names):
    """Read 'name value' lines and return the named values."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                if len(words) != 2:
                    raise ValueError("expected a name and a number")
                values[words[0]] = float(words[1])
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from None
    for name in names:
        if name not in values:
            raise MeasurementError(f"{path}: no value for {name}")
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{path}: {name} is not finite")
    return values


def margin(directory, band, end, mosfets):
    """Margin of one band and vtune end: the pair's -gm/2 against the rest of the tank."""
    tank = read_scalars(os.path.join(directory, f"tank_{band}_{end}.txt"), ("f0", "g_total"))
    if tank["f0"] <= 0:
        raise MeasurementError(f"band {band}, end {end}: no resonance found")
    gm, sides = pair_gm(mosfets, read_show(os.path.join(directory, f"gm_{band}_{end}.txt")))
    loss = tank["g_total"] + gm / 2
    if loss <= 0:
        raise MeasurementError(f"band {band}, end {end}: tank loss not positive ({loss:.4g} S)")
    devices = sum(len(names) for names in sides.values())
    return {"f0": tank["f0"], "gm": gm, "loss": loss, "margin": gm / 2 / loss, "devices": devices}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Negative-conductance margin from the gm_margin bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("pair_gm.py: needs --dir or SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        # find the pair once in the simulated netlist
        mosfets = read_listing(os.path.join(args.dir, "listing.txt"))
        first, second, sides = find_pair(mosfets)
        print(f"pair on {first} and {second}: {len(sides[first])} and {len(sides[second])} devices")

        # compute each band and vtune end
        results = {}
        for band in BANDS:
            for end in ENDS:
                result = margin(args.dir, band, end, mosfets)
                print(f"band {band}, vtune end {end}: f0 {result['f0'] / 1e9:.4f} GHz, "
                      f"pair gm {result['gm'] * 1e3:.3f} mS, tank loss {result['loss'] * 1e3:.3f} mS")
                results[band, end] = result
    except MeasurementError as error:
        print(f"pair_gm.py: {error}", file=sys.stderr)
        return 1

    # each code's resonance below the code before it, at each vtune end
    steps = []
    for end in ENDS:
        for higher, lower in zip(BANDS[:-1], BANDS[1:]):
            step = results[higher, end]["f0"] - results[lower, end]["f0"]
            print(f"vtune end {end}: band {higher} to {lower} lowers f0 by {step / 1e6:.1f} MHz")
            steps.append(step)

    # report every margin, then the least band step; the least of each is judged
    for result in results.values():
        print(f"margin = {result['margin']:.4f}")
    print(f"band_step_mhz = {min(steps) / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
