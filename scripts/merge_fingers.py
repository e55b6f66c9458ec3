#!/usr/bin/env python3
"""Finger merge of an extracted netlist"""

import argparse
import re
import sys

MOSFET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SIZES = ("w", "l", "ad", "as", "pd", "ps")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def read_cards(path):
    """Return the netlist's cards with continuation lines joined, as (line number, text)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    cards = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number}: continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
        else:
            cards.append((number, line))
    return cards


def parse_mosfet(path, number, text):
    """Return (name, drain, gate, source, bulk, model, sizes) of a MOSFET card, or None."""
    words = text.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or not MOSFET_MODEL.match(words[5]):
        return None
    sizes = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{path}:{number}: unexpected word {word!r} in a MOSFET card")
        key, value = word.split("=", 1)
        key = key.lower()
        if key not in SIZES:
            raise NetlistError(f"{path}:{number}: parameter {key} is not one this merge understands")
        try:
            sizes[key] = float(value)
        except ValueError:
            raise NetlistError(f"{path}:{number}: {key}={value} is not a number") from None
    missing = [key for key in SIZES if key not in sizes]
    if missing:
        raise NetlistError(f"{path}:{number}: MOSFET card lacks {', '.join(missing)}")
    return words[0], words[1], words[2], words[3], words[4], words[5], sizes


def merge(path):
    """Merge MOSFET fingers in parallel: same model, gate, bulk, channel nets, length and width."""
    cards = read_cards(path)
    if not any(text.lower().startswith(".subckt") for _, text in cards):
        raise NetlistError(f"{path}: no .subckt card")

    # group the fingers, keeping the first card's place and orientation
    groups, order, others = {}, [], []
    for number, text in cards:
        mosfet = parse_mosfet(path, number, text)
        if mosfet is None:
            others.append((len(order) + len(others), text))
            continue
        name, drain, gate, source, bulk, model, sizes = mosfet
        key = (model, gate, bulk, frozenset((drain, source)), sizes["l"], sizes["w"])
        if key not in groups:
            groups[key] = {"card": (name, drain, gate, source, bulk, model), "sizes": dict(sizes), "fingers": 1}
            order.append(key)
            others.append((len(order) + len(others) - 1, key))
        else:
            # a finger drawn the other way round brings its drain area to the group's source
            group = groups[key]
            group["fingers"] += 1
            if drain != group["card"][1]:
                sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
                sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
            for size in SUMMED:
                group["sizes"][size] += sizes[size]

    # write the cards back, one per group
    lines = []
    for _, item in others:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        name, drain, gate, source, bulk, model = group["card"]
        sizes = group["sizes"]
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} w={sizes['w']:.6g} l={sizes['l']:.6g} "
                     f"nf={group['fingers']} ad={sizes['ad']:.6g} as={sizes['as']:.6g} "
                     f"pd={sizes['pd']:.6g} ps={sizes['ps']:.6g}")
    fingers = sum(group["fingers"] for group in groups.values())
    return lines, fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOSFET fingers of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        lines, fingers, devices = merge(arguments.netlist)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices, wrote {arguments.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
