#!/usr/bin/env python3
"""VCO core layout"""

import argparse
import os

import klayout.db as db

from primitives import DBU, Drawing, drop, grid, wire

# capacitor columns under the tank rails, centred at x = -COLUMN (tp) and +COLUMN (tn)
COLUMN = 20.0
RAIL_INNER, RAIL_OUTER = 1.0, 34.0

# right edge of the varactor slices' metal 2 tracks, clear of the tn rail
TRACK_END = RAIL_OUTER + 2.0

# tail: half widths of the sw strap and the tail riser, and the vss pin's reach below the rail
SW_HALF, TAIL_HALF, PIN_DEPTH = 6.0, 6.0, 2.0

# height of the vdd pin, up from the bias string's rail, and width of the string's vss strap
PIN_HEIGHT, STRAP_WIDTH = 4.0, 4.0

# Supply paths
# Each is held to half the kit's average-current limits at 90 C in its technology LEF:
# per um of width 1.4 mA on metal 1 and 2, 3.4 mA on metal 3 and 4, 5.1 mA on metal 5;
# per cut 0.18 mA a mcon, 0.14 mA a via1, 0.24 mA a via2 or via3, 1.2 mA a via4.
# Currents are at ff_n40C_1v98 while oscillating (startup, samples 0, extracted core):
# the tail 4.56 mA average and 4.71 mA RMS, sized here for 6 mA, and the bias string
# 0.26 mA. Sheet and cut resistance are the kit's Magic tech file's; the two paths that
# carry these currents are kept in cells/supply_rails.spice.
# - Tail to the vss pin, 6 mA. The switch's nine source strips, metal 1 and 2 of
#   0.32 um each, 0.75 mA at most a strip, 0.11 mA a mcon. The rail, metal 1 and 2 of
#   2 um, one square across. 130 via2, 125 via3 and 14 via4 under the switch, 0.05,
#   0.05 and 0.43 mA a cut, 0.08 ohm. The pin, 75.6 um by 4 um of metal 4 and 5 with
#   metal 3 under its lower half, 1.5 mA per um along it, 9.4 squares at 17.9 mohm from
#   its middle to an end, 0.17 ohm. 0.25 ohm in all.
# - Bias string to the vss pin, 0.26 mA. 40 via3 off the string's rail, a 4 um metal 4
#   strap past the drivers, 182 um, 45.5 squares, 2.1 ohm, and 20 via4 into the pin.
#   2.3 ohm in all, 0.6 mV, left out of the netlist.
# - vdd pin to the bias string, 0.26 mA. The pin, 8.4 um by 4 um of metal 3 to 5, lies
#   on the string's rail through 60 via2, 200 via3 and 10 via4. 0.13 ohm in all.
# - vdd pin to the band drivers and the tail's logic, which draw switching current only:
#   0.4 um metal 2 to the metal 3 riser, 35 squares, 4.4 ohm; the 0.4 um riser, 94 um
#   to the drivers and 212 um to the tail's logic, 11 and 25 ohm.
# - The other blocks' rings tie to the metal 3 riser at x = 37 um, which carries no DC.
# Inside the tail, sw and tail carry the same 6 mA: sw on a 12 um metal 2 strap and a
# 2 um metal 2 and 3 bus under the legs, tail on a 2 um metal 2 to 4 bus over them and a
# 12 um metal 4 riser. Together they are under 1 ohm against the legs' 320 ohm.

# device cells, each made once by Magic's generator; MOSFET w is one finger's width
DEVICES = {
    "fixed_cap": ("sky130_fd_pr__cap_mim_m3_1", {"w": 11.15, "l": 11.15}),
    "band_cap": ("sky130_fd_pr__cap_mim_m3_1", {"w": 8.5, "l": 8.5}),
    "band_switch": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 5, "l": 0.15, "nf": 6}),
    "band_block": ("sky130_fd_pr__res_high_po_0p35", {"l": 30}),
    "pair_group": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 5, "l": 0.18, "nf": 6, "guard": 0}),
    "pair_dummy": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 5, "l": 0.18, "nf": 2, "guard": 0}),
    "enable_switch": ("sky130_fd_pr__pfet_01v8", {"w": 5, "l": 0.15, "nf": 4}),
    "enable_p": ("sky130_fd_pr__pfet_01v8", {"w": 1, "l": 0.15, "nf": 1}),
    "string_res": ("sky130_fd_pr__res_high_po_1p41", {"l": 7.68}),
    "offset_res": ("sky130_fd_pr__res_high_po_5p73", {"l": 3.19}),
    "foot_res": ("sky130_fd_pr__res_high_po_1p41", {"l": 18.31}),
    "varactor_cap1": ("sky130_fd_pr__cap_mim_m3_1", {"w": 19, "l": 19}),
    "varactor_cap2": ("sky130_fd_pr__cap_mim_m3_1", {"w": 19.5, "l": 19.5}),
    "varactor_cap3": ("sky130_fd_pr__cap_mim_m3_1", {"w": 21.35, "l": 21.35}),
    "varactor_fet1": ("sky130_fd_pr__nfet_01v8", {"w": 4.75, "l": 0.5, "nf": 8}),
    "varactor_fet2": ("sky130_fd_pr__nfet_01v8", {"w": 5, "l": 0.5, "nf": 8}),
    "varactor_fet3": ("sky130_fd_pr__nfet_01v8", {"w": 6, "l": 0.5, "nf": 8}),
    "varactor_bias": ("sky130_fd_pr__res_high_po_0p69", {"l": 20}),
    "tap_cap": ("sky130_fd_pr__cap_mim_m3_1", {"w": 11.2, "l": 11.2}),
    "input_n": ("sky130_fd_pr__nfet_01v8", {"w": 0.42, "l": 0.15, "nf": 1}),
    "input_p": ("sky130_fd_pr__pfet_01v8", {"w": 0.84, "l": 0.15, "nf": 1}),
    "driver_n1": ("sky130_fd_pr__nfet_01v8", {"w": 1, "l": 0.15, "nf": 1}),
    "driver_n2": ("sky130_fd_pr__nfet_01v8", {"w": 2, "l": 0.15, "nf": 1}),
    "gate0_p": ("sky130_fd_pr__pfet_01v8", {"w": 2, "l": 0.15, "nf": 1}),
    "gate1_p": ("sky130_fd_pr__pfet_01v8", {"w": 2, "l": 0.15, "nf": 2}),
    "bias0_p": ("sky130_fd_pr__pfet_01v8", {"w": 2, "l": 0.15, "nf": 8}),
    "bias1_p": ("sky130_fd_pr__pfet_01v8", {"w": 2, "l": 0.15, "nf": 16}),
    "tail_legs": ("sky130_fd_pr__res_high_po_5p73", {"l": 56.32, "nx": 12}),
    "tail_switch": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 2.5, "l": 0.15, "nf": 16}),
    "delay_res": ("sky130_fd_pr__res_high_po_0p35", {"l": 17.835}),
    "delay_cap": ("sky130_fd_pr__cap_mim_m3_1", {"w": 18.3, "l": 18.3}),
    "pull_res": ("sky130_fd_pr__res_high_po_0p35", {"l": 13.75}),
    "logic_n": ("sky130_fd_pr__nfet_01v8", {"w": 0.42, "l": 0.15, "nf": 1}),
    "logic_p": ("sky130_fd_pr__pfet_01v8", {"w": 1, "l": 0.15, "nf": 1}),
    "slow_n": ("sky130_fd_pr__nfet_01v8", {"w": 0.42, "l": 1, "nf": 1}),
    "slow_p": ("sky130_fd_pr__pfet_01v8", {"w": 0.42, "l": 1, "nf": 1}),
    "nand_n": ("sky130_fd_pr__nfet_01v8", {"w": 2, "l": 0.15, "nf": 1}),
    "nand_p": ("sky130_fd_pr__pfet_01v8", {"w": 2, "l": 0.15, "nf": 1}),
    "buffer_n": ("sky130_fd_pr__nfet_01v8", {"w": 1, "l": 0.15, "nf": 1}),
    "buffer_p": ("sky130_fd_pr__pfet_01v8", {"w": 4, "l": 0.15, "nf": 2}),
}

# series pieces of the tail's long resistors (xrd 107 um, xroff 55 um)
DELAY_PIECES, PULL_PIECES = 6, 4


# Blocks
# Each returns its cell and its ports as name: (layer, x, y). The tank's axis is x = 0,
# with tp on the left and tn on the right; capacitor top plates are on metal 4.

def draw_c_fixed(d):
    """Two anti-parallel halves, each plate on both tank sides."""
    cap = d.devices["fixed_cap"]
    half = cap.dbbox().width() / 2
    cell = d.layout.create_cell("c_fixed")
    x = COLUMN

    # place the halves, bottom plate strips toward the axis
    d.place(cell, cap, -x, 0)
    d.place(cell, cap, x, 0, rotate=180)

    # cross the bottom plates over to the other side
    strip = min(d.shapes_of(cap, "m4"), key=lambda b: b.width()).center().x
    strip_left, strip_right = -x + strip, x - strip
    top = cap.dbbox().top
    d.box(cell, "m4", strip_left - 0.24, -top - 1.85, strip_left + 0.24, -top + 0.06)
    d.box(cell, "m4", strip_left - 0.24, -top - 1.85, x + 2.0, -top - 0.85)
    d.box(cell, "m4", x - 2.0, -top - 1.85, x + 2.0, -top + 0.4)
    d.box(cell, "m4", strip_right - 0.24, top - 0.06, strip_right + 0.24, top + 1.85)
    d.box(cell, "m4", -x - 2.0, top + 0.85, strip_right + 0.24, top + 1.85)
    d.box(cell, "m4", -x - 2.0, top - 0.4, -x + 2.0, top + 1.85)
    return cell, {"tp": ("m4", -x, 0), "tn": ("m4", x, 0)}


def draw_band_unit(d):
    """Switch on the axis, series capacitors mirrored either side, blocking resistors under them."""
    switch, block, cap = d.devices["band_switch"], d.devices["band_block"], d.devices["band_cap"]
    cell = d.layout.create_cell("band_unit")
    switch_box, block_box, cap_box = switch.dbbox(), block.dbbox(), cap.dbbox()

    # switch: even strips a, odd strips b, gates joined on the left
    d.place(cell, switch, 0, 0)
    d.join_channels(cell, "band_switch", 0, 0, 1.5, -1.5)
    gate_x = switch_box.left + 0.245
    d.join_gates(cell, "band_switch", 0, 0, gate_x)

    # series capacitors with their bottom plates facing the switch
    x = COLUMN
    d.place(cell, cap, -x, 0)
    d.place(cell, cap, x, 0, mirror=True, rotate=180)
    edge = x - cap_box.width() / 2
    d.box(cell, "m3", -edge, 1.2, -1.05, 1.8)
    d.box(cell, "m3", 1.05, -1.8, edge, -1.2)
    d.cuts(cell, "m2", "m3", -1.45, 1.2, -1.05, 1.8)
    d.cuts(cell, "m2", "m3", 1.05, -1.8, 1.45, -1.2)

    # blocking resistors lying under the capacitors, their inner ends joined as the bias node
    reach = block_box.height() / 2 - 1.855
    y = min(switch_box.bottom, cap_box.bottom) - 0.6 - block_box.width() / 2
    for side in (-1, 1):
        middle = side * (reach + 2.5)
        outer = middle + side * reach
        d.place(cell, block, middle, y, rotate=90)
        d.stack(cell, "m1", "m3", outer - 0.5, y - 0.3, outer + 0.5, y + 0.3)
        d.box(cell, "m3", outer - side * 0.5, y - 0.3, side * (x - 4.0), cap_box.bottom + 0.8)
    d.box(cell, "m1", -3.0, y - 0.3, 3.0, y + 0.3)

    # substrate tie on the switch's ring
    ring_y = switch_box.bottom + 0.21
    d.cuts(cell, "li", "m1", -0.145, ring_y - 0.145, 0.145, ring_y + 0.145)
    return cell, {"tp": ("m4", -x - 1, 0), "tn": ("m4", x + 1, 0), "gate": ("m1", gate_x, 0),
                  "bias": ("m1", 0, y), "vss": ("m1", 0, ring_y)}


def draw_varactor_slice(d, segment):
    """Coupling capacitors in the columns, varactors sharing a ring side on the axis, bias resistors under them."""
    key = f"varactor_fet{segment}"
    cap, fet, bias = d.devices[f"varactor_cap{segment}"], d.devices[key], d.devices["varactor_bias"]
    cell = d.layout.create_cell(f"varactor_slice{segment}")
    cap_box, fet_box, bias_box = cap.dbbox(), fet.dbbox(), bias.dbbox()
    x = COLUMN
    edge = x - cap_box.width() / 2

    # coupling capacitors with their bottom plate strips facing the axis
    d.place(cell, cap, -x, 0)
    d.place(cell, cap, x, 0, mirror=True, rotate=180)

    # varactors level with the plates' bottom, one ring side shared on the axis
    ring_x = max(b.center().x for b in d.shapes_of(fet, "tap") if b.height() > b.width())
    fet_y = cap_box.bottom - fet_box.bottom
    for side in (-1, 1):
        fet_x = side * ring_x
        d.place(cell, fet, fet_x, fet_y, mirror=side > 0, rotate=180 if side > 0 else 0)
        d.join_channels(cell, key, fet_x, fet_y, 0.0, 0.0)

        # join the gates on the outer side and lift them to the bottom plate
        outer = fet_x + side * fet_box.right
        d.join_gates(cell, key, fet_x, fet_y, side * (fet_box.right - 0.245))
        d.stack(cell, "m1", "m3", outer + side * 0.55, fet_y - 0.3, outer - side * 0.32, fet_y + 0.3)
        d.box(cell, "m3", side * (edge + 0.5), fet_y - 0.3, outer, fet_y + 0.3)

    # bias resistors lying under the capacitors, their inner ends joined as vbk
    reach = bias_box.height() / 2 - 1.855
    y = cap_box.bottom - 0.6 - bias_box.width() / 2
    for side in (-1, 1):
        middle = side * (reach + 2.5)
        outer = middle + side * reach
        d.place(cell, bias, middle, y, rotate=90)
        d.stack(cell, "m1", "m3", outer - 0.5, y - 0.3, outer + 0.5, y + 0.3)
        d.box(cell, "m3", outer - 0.5, y - 0.3, outer + 0.5, cap_box.bottom + 0.8)
    d.box(cell, "m1", -3.0, y - 1.0, 3.0, y + 0.3)
    d.cuts(cell, "m1", "m2", -3.0, y - 1.0, 3.0, y - 0.5)

    # run vtune down the axis to its track
    d.box(cell, "m2", -0.6, fet_y - 0.3, 0.6, fet_y + 0.3)
    d.box(cell, "m2", -0.3, y + 0.5, 0.3, fet_y)

    # Both tracks start below the left plate's outer edge, so that the two halves
    # see the same metal 2 beside and under them.
    far = x + cap_box.width() / 2
    d.box(cell, "m2", -far, y + 0.5, TRACK_END, y + 1.0)
    d.box(cell, "m2", -far, y - 1.0, TRACK_END, y - 0.5)

    # substrate tie on the shared ring
    ring_y = fet_y + fet_box.bottom + 0.21
    d.cuts(cell, "li", "m1", -0.145, ring_y - 0.145, 0.145, ring_y + 0.145)
    return cell, {"tp": ("m4", -x, 0), "tn": ("m4", x, 0), "vtune": ("m2", TRACK_END - 0.3, y + 0.75),
                  "vbk": ("m2", TRACK_END - 0.3, y - 0.75), "vss": ("m1", 0, ring_y)}


def draw_vco_pair(d):
    """ABBA over BAAB with end dummies and a tap ring; A is xm1 (drain tp), B is xm2 (drain tn)."""
    group, dummy = d.devices["pair_group"], d.devices["pair_dummy"]
    cell = d.layout.create_cell("vco_pair")
    pitch, row_y, riser = 4.3, 3.6, (16.0, 24.0)
    strips = d.channels("pair_group")
    end = 1.5 * pitch + 2.0
    dummy_x = end + 0.2 + max(b.right for b in d.shapes_of(dummy, "m1"))
    dummy_diff = max(b.right for b in d.shapes_of(dummy, "diff"))
    x_in, y_in = dummy_x + dummy_diff + 0.4, row_y + 3.5

    # Both rows share one bus order (tp on top, tail, tn below), so the array is
    # point-symmetric about its centre, the one symmetry that swaps A and B.
    for y, order in ((row_y, "ABBA"), (-row_y, "BAAB")):
        for index, name in enumerate(order):
            x = (index - 1.5) * pitch
            d.place(cell, group, x, y)

            # tie drains to their bus
            low, high = (1.3, 2.3) if name == "A" else (-2.3, -1.3)
            for strip in strips[1::2]:
                d.cuts(cell, "m1", "m2", x + strip - 0.16, y + low, x + strip + 0.16, y + high)
            d.cuts(cell, "m2", "m3", x + strips[1] - 0.16, y + low, x + strips[-2] + 0.16, y + high)

            # tie sources to the tail bus
            for strip in strips[0::2]:
                d.cuts(cell, "m1", "m2", x + strip - 0.16, y - 0.5, x + strip + 0.16, y + 0.5)
            d.cuts(cell, "m2", "m3", x + strips[0] - 0.16, y - 0.5, x + strips[-1] + 0.16, y + 0.5)

            # join gate bars, then drop them on the other drain's bus
            bus_side = -1 if name == "A" else 1
            for side in (1, -1):
                reach = 3.2 if side == bus_side else 2.89
                d.box(cell, "m1", x - 2.0, y + side * 2.66, x + 2.0, y + side * reach)
                d.box(cell, "m1", x + side * 1.76, y - 2.89, x + side * 2.0, y + 2.89)
            d.cuts(cell, "m1", "m2", x - 1.8, y + bus_side * 2.66, x + 1.8, y + bus_side * 3.2)
            d.cuts(cell, "m2", "m3", x - 1.8, y + bus_side * 2.66, x + 1.8, y + bus_side * 3.2)

        # tie dummies to the ring
        for side in (1, -1):
            d.place(cell, dummy, side * dummy_x, y)
            d.box(cell, "m1", side * (end + 0.2), y - 2.89, side * (x_in + 0.5), y + 2.89)
        d.box(cell, "nsdm", -dummy_x - dummy_diff - 0.125, y - 2.625, dummy_x + dummy_diff + 0.125, y + 2.625)

        # run row buses out to risers
        d.box(cell, "m3", -riser[1], y + 1.3, end, y + 3.2)
        d.box(cell, "m3", -end, y - 3.2, riser[1], y - 1.3)
        d.box(cell, "m3", -end, y - 0.5, end, y + 0.5)
        d.cuts(cell, "m3", "m4", -riser[1], y + 1.3, -riser[0], y + 3.2)
        d.cuts(cell, "m3", "m4", riser[0], y - 3.2, riser[1], y - 1.3)
        d.cuts(cell, "m3", "m4", -2.0, y - 0.5, 2.0, y + 0.5)

    # draw the substrate ring
    for x1, y1, x2, y2 in ((-x_in - 0.5, y_in, x_in + 0.5, y_in + 0.5),
                           (-x_in - 0.5, -y_in - 0.5, x_in + 0.5, -y_in),
                           (-x_in - 0.5, -y_in, -x_in, y_in),
                           (x_in, -y_in, x_in + 0.5, y_in)):
        d.cuts(cell, "tap", "li", x1, y1, x2, y2)
        d.cuts(cell, "li", "m1", x1, y1, x2, y2)
        d.box(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)

    # risers up to the top edge
    top, bottom = y_in + 1.5, -y_in - 3.0
    d.box(cell, "m4", -riser[1], -row_y - 3.2, -riser[0], top)
    d.box(cell, "m4", riser[0], -row_y - 3.2, riser[1], top)

    # The tail spine runs on past the top row's tp bus to the ring, so that it
    # crosses and fringes the tp and tn buses alike.
    d.box(cell, "m4", -2.0, bottom, 2.0, y_in + 0.5)
    d.box(cell, "m4", -6.0, bottom, 6.0, -y_in - 0.5)
    middle = sum(riser) / 2
    return cell, {"tp": ("m4", -middle, top - 0.5), "tn": ("m4", middle, top - 0.5),
                  "tail": ("m4", 0, bottom + 0.5), "vss": ("m1", -x_in - 0.25, 0)}


def draw_var_bias(d):
    """Resistor string under the enable switch, tap capacitors stacked on the right."""
    cell = d.layout.create_cell("var_bias")
    keys = ["string_res", "string_res", "offset_res", "foot_res"]
    cap, cap_box = d.devices["tap_cap"], d.devices["tap_cap"].dbbox()
    gap, pitch = 0.6, 12.6

    # stand the string on the vss rail
    # Keep xr32 and xr21 side by side in one orientation, so that the two equal segments match.
    resistors, left = [], 1.0
    for key in keys:
        box = d.devices[key].dbbox()
        x = left - box.left
        d.place(cell, d.devices[key], x, -box.bottom)
        pads = sorted(b.center().y - box.bottom for b in d.shapes_of(d.devices[key], "m1"))
        resistors.append((x, pads[0], pads[-1], left, left + box.width()))
        left += box.width() + gap

    # stack the tap capacitors on one bottom plate
    cap_x = left + 0.4 - cap_box.left
    centres = [1.0 - cap_box.bottom + index * pitch for index in range(4)]
    for y in centres:
        d.place(cell, cap, cap_x, y)
    right = cap_x + cap_box.right
    d.box(cell, "m3", cap_x + cap_box.left, -1.6, right, centres[-1] + cap_box.top)

    # join the taps with Zs on metal 3
    taps = {}
    for index, name in enumerate(["vb2", "vb1", "vboff"]):
        x1, bottom, _, _, edge = resistors[index]
        x2, _, top, start, _ = resistors[index + 1]
        level = centres[2 - index]
        column = (edge + start) / 2
        d.stack(cell, "m1", "m3", x1 - 0.5, bottom - 0.5, x1 + 0.5, bottom + 0.5)
        d.stack(cell, "m1", "m3", x2 - 0.5, top - 0.5, x2 + 0.5, top + 0.5)
        d.box(cell, "m3", x1 - 0.5, bottom - 0.5, column + 0.3, bottom + 0.5)
        d.box(cell, "m3", column - 0.3, bottom - 0.5, column + 0.3, max(top, level) + 0.5)
        d.box(cell, "m3", column - 0.3, top - 0.5, x2 + 0.5, top + 0.5)
        d.cuts(cell, "m3", "m4", column - 0.3, level - 0.4, column + 0.3, level + 0.4)
        taps[name] = level

    # tie the foot to the vss rail
    x, bottom = resistors[-1][0], resistors[-1][1]
    d.box(cell, "m1", x - 0.6, 0.0, x + 0.6, bottom)

    # place the switch over xr32 and the inverter beside it
    # The switch's drain bar, 1.5 um below its centre, sits at vb3's capacitor level.
    switch, small_p, small_n = (d.devices[key].dbbox() for key in ("enable_switch", "enable_p", "input_n"))
    x32, top32 = resistors[0][0], resistors[0][2]
    top = centres[3] + 1.5 + switch.top
    switch_left = x32 - d.channels("enable_switch")[1] + switch.left
    inverter_left = switch_left + switch.width() + 1.0
    tracks = [top - switch.height() - 0.8, top - switch.height() - 1.6]
    n_top = tracks[-1] - 0.8
    n_bottom = n_top - small_n.height()
    switch_gate, switch_drain = d.place_mosfet(cell, "enable_switch", switch_left, top - switch.top,
                                               top + 0.3, tracks[-1] - 0.2, x32)
    d.cuts(cell, "m1", "m2", x32 - 0.5, top32 - 0.5, x32 + 0.5, top32 + 0.5)
    d.box(cell, "m2", x32 - 0.16, top32, x32 + 0.16, tracks[-1])
    inverter_gate, inverter_drain = d.place_mosfet(cell, "enable_p", inverter_left, top - small_p.top,
                                                   top + 0.3, n_top + 0.2)
    d.place_mosfet(cell, "input_n", inverter_left, n_bottom - small_n.bottom, n_bottom - 0.3,
                   tracks[0] + 0.2, inverter_drain)
    d.box(cell, "nwell", switch_left, top - switch.height(), inverter_left + small_p.width(), top)

    # tie the switch drain to the vb3 line
    drain_level = top - switch.top - 1.5
    d.stack(cell, "m2", "m4", switch_drain - 0.16, drain_level - 0.3, switch_drain + 0.8, drain_level + 0.3)
    taps["vb3"] = drain_level

    # route en and en_b
    d.stack(cell, "m1", "m3", inverter_gate - 0.2, tracks[1] - 0.2, inverter_gate + 0.2, tracks[1] + 0.2)
    d.box(cell, "m3", 0.0, tracks[1] - 0.2, inverter_gate + 0.2, tracks[1] + 0.2)
    d.stack(cell, "m1", "m3", switch_gate - 0.2, tracks[0] - 0.2, switch_gate + 0.2, tracks[0] + 0.2)
    d.cuts(cell, "m2", "m3", inverter_drain - 0.2, tracks[0] - 0.2, inverter_drain + 0.2, tracks[0] + 0.2)
    d.box(cell, "m3", switch_gate - 0.2, tracks[0] - 0.2, inverter_drain + 0.2, tracks[0] + 0.2)

    # carry the inverter's vss down
    drop = inverter_left + small_n.width() + 0.6
    d.cuts(cell, "m1", "m2", inverter_left, n_bottom - 0.9, drop + 0.4, n_bottom - 0.3)
    d.box(cell, "m2", drop - 0.2, 0.0, drop + 0.4, n_bottom - 0.3)

    # run the taps out on metal 4
    for name, level in taps.items():
        d.box(cell, "m4", 0.0, level - 0.4, cap_x + cap_box.left + 1.5, level + 0.4)
        d.cuts(cell, "m3", "m4", 0.0, level - 0.4, 0.8, level + 0.4)

    # draw the supply rails
    d.stack(cell, "li", "m3", 0.0, -1.6, right, 0.355)
    d.cuts(cell, "m1", "m2", 0.0, top, inverter_left + small_p.width() + 0.5, top + 1.2)
    ports = {name: ("m3", 0.4, level) for name, level in taps.items()}
    ports.update({"en": ("m3", 0.4, tracks[1]), "vdd": ("m2", 1.0, top + 0.6), "vss": ("m2", 1.0, -0.6)})
    return cell, ports


def draw_band_drivers(d):
    """Six inverter columns, bias pfets on their own vboff well at the left, tracks between rows."""
    cell = d.layout.create_cell("band_drivers")
    columns = [("bias0_p", "driver_n1"), ("bias1_p", "driver_n2"), ("gate0_p", "driver_n1"),
               ("gate1_p", "driver_n2"), ("input_p", "input_n"), ("input_p", "input_n")]
    p_boxes = [d.devices[p].dbbox() for p, _ in columns]
    n_boxes = [d.devices[n].dbbox() for _, n in columns]

    # set the rows and tracks
    n_top = max(b.height() for b in n_boxes)
    tracks = [n_top + 0.7 + 0.8 * index for index in range(4)]
    p_bottom = tracks[-1] + 0.7
    top = p_bottom + max(b.height() for b in p_boxes)

    # place the inverter columns
    # The extra micron before column 2 keeps the vboff well 2 um from the vdd well.
    gates, drains, lefts, left = [], [], [], 1.0
    for index, (p_key, n_key) in enumerate(columns):
        if index == 2:
            left += 1.0
        p_box, n_box = p_boxes[index], n_boxes[index]
        gate, drain = d.place_mosfet(cell, p_key, left, top - p_box.top, top + 0.3, n_top + 0.2)
        d.place_mosfet(cell, n_key, left, -n_box.bottom, -0.3, p_bottom - 0.2, drain)
        gates.append(gate)
        drains.append(drain)
        lefts.append(left)
        left += max(p_box.width(), n_box.width()) + 1.0
    right = left

    # merge each group's wells
    for first, last in ((0, 1), (2, 5)):
        low = min(top - p_boxes[index].height() for index in range(first, last + 1))
        d.box(cell, "nwell", lefts[first], low, lefts[last] + p_boxes[last].width(), top)

    # route the tracks, two nets apiece
    nets = [(0, "bias0", 0.0, [("drain", 0)]), (0, "nb0", None, [("gate", 2), ("drain", 4)]),
            (1, "bias1", 0.0, [("drain", 1)]), (1, "nb1", None, [("gate", 3), ("drain", 5)]),
            (2, "g0", 0.0, [("gate", 0), ("drain", 2)]), (2, "band0", right, [("gate", 4)]),
            (3, "g1", 0.0, [("gate", 1), ("drain", 3)]), (3, "band1", right, [("gate", 5)])]
    ports = {}
    for track, name, edge, taps in nets:
        y = tracks[track]
        xs = [] if edge is None else [edge]
        for kind, index in taps:
            x = gates[index] if kind == "gate" else drains[index]
            lower = "m1" if kind == "gate" else "m2"
            d.stack(cell, lower, "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            xs += [x - 0.2, x + 0.2]
        d.box(cell, "m3", min(xs), y - 0.2, max(xs), y + 0.2)
        if edge is not None:
            ports[name] = ("m3", edge + (0.2 if edge == 0.0 else -0.2), y)

    # draw the supply rails
    split = lefts[2] - 1.0
    d.cuts(cell, "m1", "m2", 0.0, top, split - 0.5, top + 1.2)
    d.cuts(cell, "m1", "m2", split + 0.5, top, right, top + 1.2)
    d.cuts(cell, "m1", "m2", 0.0, -1.2, right, 0.0)
    ports.update({"vboff": ("m2", 1.0, top + 0.6), "vdd": ("m2", right - 1.0, top + 0.6), "vss": ("m2", 1.0, -0.6)})
    return cell, ports


def resistor_rows(d, cell, key, count, right, bottom, pitch):
    """Lay a resistor's pieces as rows joined end to end; return their x, row centres and pad span."""
    device = d.devices[key]
    box = device.dbbox()
    pad = max(d.shapes_of(device, "m1"), key=lambda b: b.center().y)
    x = right - box.top
    rows = [bottom + box.right + index * pitch for index in range(count)]
    for y in rows:
        d.place(cell, device, x, y, rotate=90)

    # join alternate ends, the first pair on the left
    for index in range(count - 1):
        side = -1 if index % 2 == 0 else 1
        d.box(cell, "m1", x + side * pad.bottom, rows[index] - 0.125, x + side * pad.top, rows[index + 1] + 0.125)

    # tie the rings' left ends together
    ring = max(d.shapes_of(device, "tap"), key=lambda b: b.center().y)
    tie = x - ring.center().y
    d.cuts(cell, "li", "m1", tie - 0.145, rows[0] - ring.right, tie + 0.145, rows[-1] + ring.right)
    return x, rows, (pad.bottom, pad.top), tie


def draw_vco_tail(d):
    """Switch and logic on the vss pin, the leg array over them, the tail bus at the top edge."""
    cell = d.layout.create_cell("vco_tail")
    edge, rail_top, base, spine = 35.0, 2.0, 2.6, 7.9
    legs = d.devices["tail_legs"]
    legs_box = legs.dbbox()
    wide = legs_box.right

    # draw the vss rail over a substrate tap, as wide as the leg array
    d.cuts(cell, "m1", "m2", -wide, 0.0, wide, rail_top)
    d.cuts(cell, "tap", "li", -edge + 0.5, 0.6, edge - 0.5, 1.4)
    d.cuts(cell, "li", "m1", -edge + 0.5, 0.6, edge - 0.5, 1.4)
    d.box(cell, "psdm", -edge + 0.375, 0.475, edge - 0.375, 1.525)

    # stack the rail up to the vss pin on metal 3 to 5, which reaches 2 um below it
    # Metal 3 keeps off the rail under the delay capacitor, whose plate needs 1.34 um
    # to other metal 3 (capm.11), and the via3 array lies below the rail.
    clear = -edge + 2 * d.devices["delay_cap"].dbbox().right + 1.5
    d.cuts(cell, "m3", "m4", -wide, -PIN_DEPTH, wide, 0.0)
    d.cuts(cell, "m2", "m3", clear, 0.0, wide, rail_top)
    d.cuts(cell, "m4", "m5", -wide, -PIN_DEPTH, wide, rail_top)

    # place the switch on the rail
    switch = d.devices["tail_switch"]
    box = switch.dbbox()
    middle = base - box.bottom
    d.place(cell, switch, 0, middle)
    reach = max(b.top for b in d.shapes_of(switch, "m1") if b.height() > b.width())
    bar = middle + box.top + 0.4

    # strap every strip on metal 2, drains up to the sw bar and sources down to the rail
    # The two metals run in parallel along each finger, since up to 6 mA flows here.
    for index, x in enumerate(d.channels("tail_switch")):
        d.cuts(cell, "m1", "m2", x - 0.16, middle - reach, x + 0.16, middle + reach)
        if index % 2:
            d.box(cell, "m2", x - 0.16, middle - reach, x + 0.16, bar + 0.5)
        else:
            d.box(cell, "m2", x - 0.16, 0.5, x + 0.16, middle + reach)

    # join the gates on the right, with a contact for en_buf
    side = box.right - 0.245
    d.join_gates(cell, "tail_switch", 0, middle, side)
    gate_x = side + 0.6
    d.box(cell, "m1", side - 0.075, middle - 0.3, gate_x + 0.3, middle + 0.3)
    d.stack(cell, "m1", "m3", gate_x - 0.3, middle - 0.3, gate_x + 0.3, middle + 0.3)

    # tie the switch ring to the rail
    ring = min(d.shapes_of(switch, "tap"), key=lambda b: b.center().y)
    level = middle + ring.center().y
    d.cuts(cell, "li", "m1", ring.left, level - 0.145, ring.right, level + 0.145)
    d.box(cell, "m1", ring.left, rail_top - 0.5, ring.right, level)

    # join the drains as sw
    d.cuts(cell, "m1", "m2", -SW_HALF, bar, SW_HALF, bar + 1.0)

    # set the logic rows and tracks
    columns = [("logic_p", "logic_n"), ("logic_p", "logic_n"), (None, "logic_n"), ("slow_p", "slow_n"),
               ("logic_p", "logic_n"), ("nand_p", "nand_n"), ("nand_p", "nand_n"), ("buffer_p", "buffer_n")]
    n_top = base + max(d.devices[n].dbbox().height() for _, n in columns)
    tracks = [n_top + 0.7 + 0.8 * index for index in range(5)]
    p_bottom = tracks[-1] + 0.7
    p_top = p_bottom + max(d.devices[p].dbbox().height() for p, _ in columns if p)

    # place the logic columns
    # Columns 5 and 6 are the NAND, whose series nfets are drawn below the loop.
    gates, drains, lefts, left = [], [], [], spine + 1.1
    for index, (p_key, n_key) in enumerate(columns):
        gate = drain = None
        if p_key:
            p_box = d.devices[p_key].dbbox()
            gate, drain = d.place_mosfet(cell, p_key, left, p_top - p_box.top, p_top + 0.3, n_top + 0.2)
        if n_key != "nand_n":
            n_box = d.devices[n_key].dbbox()
            drain_x = drain + 0.9 if index == 7 else drain
            gate, n_drain = d.place_mosfet(cell, n_key, left, base - n_box.bottom, rail_top - 0.5,
                                           p_bottom - 0.2, drain_x)
            drain = drain if index == 7 else n_drain
        gates.append(gate)
        drains.append(drain)
        lefts.append(left)
        left += max(d.devices[k].dbbox().width() for k in (p_key, n_key) if k) + 1.0
    right = left - 1.0
    pull_x = drains[7] + 0.9

    # draw the NAND's series nfets, ready below en
    nand = d.devices["nand_n"]
    nand_box = nand.dbbox()
    nand_y = base - nand_box.bottom
    strips = []
    for index in (5, 6):
        x = lefts[index] - nand_box.left
        d.place(cell, nand, x, nand_y)
        d.join_gates(cell, "nand_n", x, nand_y, nand_box.left + 0.245)
        pad_y = max(p[1] for p in d.gate_pads("nand_n"))
        d.box(cell, "m1", gates[index] - 0.075, nand_y + pad_y, gates[index] + 0.075, p_bottom - 0.2)
        ring = min(d.shapes_of(nand, "tap"), key=lambda b: b.center().y)
        level = nand_y + ring.center().y
        d.cuts(cell, "li", "m1", x + ring.left, level - 0.145, x + ring.right, level + 0.145)
        d.box(cell, "m1", x + ring.left, rail_top - 0.5, x + ring.right, level)
        strips.append([x + s for s in d.channels("nand_n")])
    ring_side = min((b for b in d.shapes_of(nand, "tap") if b.height() > b.width()), key=lambda b: b.left)
    lower, upper = strips
    d.box(cell, "li", lefts[5] - nand_box.left + ring_side.left, nand_y - 0.085, lower[0] + 0.085, nand_y + 0.085)

    # join mid low and gate_n high, since the strips are too close for vias side by side
    for x, y in ((lower[1], nand_y - 0.5), (upper[0], nand_y - 0.5), (upper[1], nand_y + 0.5)):
        d.cuts(cell, "m1", "m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    d.box(cell, "m2", lower[1] - 0.16, nand_y - 0.66, upper[0] + 0.16, nand_y - 0.34)
    d.box(cell, "m2", upper[1] - 0.16, nand_y + 0.34, drains[6] + 0.16, nand_y + 0.66)
    d.box(cell, "m2", drains[6] - 0.16, nand_y + 0.5, drains[6] + 0.16, p_bottom - 0.2)

    # merge the pfet wells and draw the vdd rail
    d.box(cell, "nwell", lefts[0], p_bottom, right, p_top)
    d.cuts(cell, "m1", "m2", lefts[0], p_top, edge, p_top + 1.5)

    # lay xrd under the delay capacitor on the left
    # The capacitor may cover xrd, since its rows use only poly and metal 1 there.
    delay_x, delay_rows, delay_pad, delay_tie = resistor_rows(d, cell, "delay_res", DELAY_PIECES, -spine - 1.1, base, 2.4)
    d.box(cell, "m1", delay_tie - 0.145, 0.0, delay_tie + 0.145, delay_rows[0])
    cap = d.devices["delay_cap"]
    cap_box = cap.dbbox()
    cap_x, cap_y = -edge + cap_box.right, base + cap_box.top
    d.place(cell, cap, cap_x, cap_y, rotate=180)
    plate = max(d.shapes_of(cap, "m4"), key=lambda b: b.width())

    # tie the capacitor's bottom plate down to the pin
    d.box(cell, "m3", -edge, 0.0, -edge + 1.5, base + 1.0)

    # lay xroff over the logic on the right
    pull_right = pull_x + 1.2
    _, pull_rows, _, pull_tie = resistor_rows(d, cell, "pull_res", PULL_PIECES, pull_right, p_top + 2.1, 2.4)
    for y in pull_rows:
        d.box(cell, "m1", spine, y - 0.15, pull_tie, y + 0.15)
    d.box(cell, "m1", spine, 0.0, spine + 0.6, pull_rows[-1] + 0.15)

    # route the tracks
    delay_start = delay_x + sum(delay_pad) / 2 + 0.45
    delay_end = delay_x + sum(delay_pad) / 2 - 0.45
    nets = [(0, [("gate", 0), ("gate", 6)], edge),
            (1, [("drain", 0), ("gate", 1), ("gate", 2)], None),
            (1, [("drain", 3), ("gate", 4)], None),
            (1, [("drain", 5), ("drain", 6), ("gate", 7)], None),
            (2, [("drain", 7)], gate_x - 0.2),
            (3, [("drain", 1)], delay_start - 0.2),
            (3, [("drain", 4), ("gate", 5)], None),
            (4, [("drain", 2), ("gate", 3)], delay_end - 0.2)]
    for track, taps, end in nets:
        y = tracks[track]
        xs = [] if end is None else [end]
        for kind, index in taps:
            x = gates[index] if kind == "gate" else drains[index]
            d.stack(cell, "m1" if kind == "gate" else "m2", "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            xs += [x - 0.2, x + 0.2]
        d.box(cell, "m3", min(xs), y - 0.2, max(xs), y + 0.2)

    # drop en_buf to the switch gate
    d.box(cell, "m3", gate_x - 0.2, middle, gate_x + 0.2, tracks[2] + 0.2)

    # run en_d and dly to the ends of xrd, and dly on to the capacitor
    tab = cap_y
    d.box(cell, "m3", delay_start - 0.2, delay_rows[0], delay_start + 0.2, tracks[3])
    d.stack(cell, "m1", "m3", delay_start - 0.25, delay_rows[0] - 0.25, delay_start + 0.25, delay_rows[0] + 0.25)
    d.box(cell, "m3", delay_end - 0.2, tracks[4], delay_end + 0.2, delay_rows[-1])
    d.stack(cell, "m1", "m3", delay_end - 0.25, delay_rows[-1] - 0.25, delay_end + 0.25, delay_rows[-1] + 0.25)
    d.box(cell, "m4", cap_x - plate.left - 1.0, tab - 0.5, delay_end + 0.3, tab + 0.5)
    d.cuts(cell, "m3", "m4", delay_end - 0.3, tab - 0.5, delay_end + 0.3, tab + 0.5)

    # lift en_buf and pull to the ends of xroff
    d.cuts(cell, "m2", "m3", pull_x - 0.2, tracks[2] - 0.2, pull_x + 0.2, tracks[2] + 0.2)
    for x, y in ((drains[7], pull_rows[0]), (pull_x, pull_rows[-1])):
        d.box(cell, "m3", x - 0.2, tracks[2], x + 0.2, y)
        d.stack(cell, "m1", "m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    # place the leg array over the logic
    # Ten legs carry the tail side by side in one row, all in one direction and symmetric
    # about the axis. The outer two are dummies with both ends on the ring, which LVS
    # drops as shorted.
    legs_y = cell.dbbox().top + 1.0 - legs_box.bottom
    d.place(cell, legs, 0, legs_y)
    pads = [b for b in d.shapes_of(legs, "m1") if b.width() > b.height()]
    lower = sorted((b for b in pads if b.center().y < 0), key=lambda b: b.center().x)
    upper = sorted((b for b in pads if b.center().y > 0), key=lambda b: b.center().x)

    # join the lower pads on metal 2 and 3 as sw, and run sw down to the drains
    for pad in lower[1:-1]:
        d.cuts(cell, "m1", "m2", pad.left, legs_y + pad.bottom, pad.right, legs_y + pad.top)
    first, last = lower[1], lower[-2]
    d.cuts(cell, "m2", "m3", first.left, legs_y + first.bottom, last.right, legs_y + first.top)
    d.box(cell, "m2", -SW_HALF, bar, SW_HALF, legs_y + first.top)

    # join the upper pads on metal 2 to 4 as tail, and run it up to the top edge
    for pad in upper[1:-1]:
        d.cuts(cell, "m1", "m2", pad.left, legs_y + pad.bottom, pad.right, legs_y + pad.top)
    first, last = upper[1], upper[-2]
    d.stack(cell, "m2", "m4", first.left, legs_y + first.bottom, last.right, legs_y + first.top)
    top = legs_y + legs_box.top
    d.box(cell, "m4", -TAIL_HALF, legs_y + first.bottom, TAIL_HALF, top)

    # tie the dummies' pads to the ring
    ring = max((b for b in d.shapes_of(legs, "tap") if b.height() > b.width()), key=lambda b: b.center().x)
    for pad in (lower[0], lower[-1], upper[0], upper[-1]):
        x = ring.center().x if pad.center().x > 0 else -ring.center().x
        d.box(cell, "m1", pad.center().x, legs_y + pad.bottom, x, legs_y + pad.top)

    # tie the ring's sides down to the rail
    for x in (-ring.center().x, ring.center().x):
        d.cuts(cell, "li", "m1", x - 0.145, legs_y + ring.bottom + 0.3, x + 0.145, legs_y + ring.top - 0.3)
        d.box(cell, "m1", x - 0.145, rail_top - 0.5, x + 0.145, legs_y + ring.bottom + 0.3)
    return cell, {"tail": ("m4", 0, top - 0.5), "en": ("m3", edge - 0.3, tracks[0]),
                  "vdd": ("m2", edge - 0.5, p_top + 0.75), "vss": ("m5", 0, -PIN_DEPTH)}


# Core
def stack_down(d, top, blocks, y, gap):
    """Place blocks one below another from y down, centred on the axis; return their origins."""
    origins = []
    for cell in blocks:
        box = cell.dbbox()
        y -= box.top
        d.place(top, cell, 0, y)
        origins.append(y)
        y += box.bottom - gap
    return origins, y


def tap_rails(d, top, rails):
    """Tie every capacitor top plate and riser under a rail up to it through via4."""
    plates = (db.Region(top.begin_shapes_rec(d.layer("m4"))) & db.Region(top.begin_shapes_rec(d.layer("capm"))))
    for rail in rails:
        under = plates & db.Region(db.Box(grid(rail.left), grid(rail.bottom), grid(rail.right), grid(rail.top)))
        # Keep the via4 arrays a micron inside each plate. Drawn to the plate's edge they
        # tripped Magic's capacitor contact rule (via3.1 + 2 * via3.4) in three places.
        for polygon in under.merged().sized(-1000).each():
            box = polygon.bbox()
            d.cuts(top, "m4", "m5", box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)
        d.box(top, "m5", rail.left, rail.bottom, rail.right, rail.top)


def draw_varactor(d):
    """The three varactor slices stacked as in the core, under their own rails."""
    top = d.layout.create_cell("vco_varactor")
    slices = [draw_varactor_slice(d, segment) for segment in (1, 2, 3)]
    origins, bottom = stack_down(d, top, [cell for cell, _ in slices], -2.0, 2.0)
    rails = [db.DBox(-RAIL_OUTER, bottom + 2.0, -RAIL_INNER, 0.0), db.DBox(RAIL_INNER, bottom + 2.0, RAIL_OUTER, 0.0)]
    tap_rails(d, top, rails)
    ports = {"tp": ("m5", rails[0].center().x, -1.0), "tn": ("m5", rails[1].center().x, -1.0)}

    # join the vtune tracks on metal 3 beyond the right edge
    # Keep the riser 10 um clear of the slices. At 3 um it fringed the tn plates and
    # left the lower slices' gate nodes 0.2 fF apart.
    join = TRACK_END + 10.0
    levels = []
    for segment, ((_, slice_ports), origin) in enumerate(zip(slices, origins), 1):
        _, _, vtune_y = slice_ports["vtune"]
        _, bias_x, bias_y = slice_ports["vbk"]
        levels.append(origin + vtune_y)
        d.box(top, "m2", TRACK_END, levels[-1] - 0.25, join, levels[-1] + 0.25)
        d.cuts(top, "m2", "m3", join - 1.0, levels[-1] - 0.25, join, levels[-1] + 0.25)
        ports[f"vb{segment}"] = ("m2", bias_x, origin + bias_y)
    d.box(top, "m3", join - 1.0, min(levels) - 0.25, join, max(levels) + 0.25)
    ports["vtune"] = ("m3", join - 0.5, levels[0])
    _, vss_x, vss_y = slices[0][1]["vss"]
    ports["vss"] = ("m1", vss_x, origins[0] + vss_y)
    return top, ports


def draw_core(d):
    """Stack the tank's slices under two metal 5 rails and tie the bias and drivers in beside them."""
    top = d.layout.create_cell("vco_core")
    fixed, _ = draw_c_fixed(d)
    varactors = [draw_varactor_slice(d, segment) for segment in (1, 2, 3)]
    unit, unit_ports = draw_band_unit(d)
    pair, pair_ports = draw_vco_pair(d)
    bias, bias_ports = draw_var_bias(d)
    drivers, driver_ports = draw_band_drivers(d)
    tail, tail_ports = draw_vco_tail(d)

    # stack the slices from the feed down, the tail last
    slices = [fixed, *(cell for cell, _ in varactors), unit, unit, unit, pair, tail]
    origins, bottom = stack_down(d, top, slices, -2.0, 2.0)
    d.box(top, "m4", -6.0, origins[8] + tail.dbbox().top - 0.5, 6.0, origins[7] + pair.dbbox().bottom + 0.5)

    # rails from the feed to the pair's risers
    pair_top = origins[7] + pair.dbbox().top
    rails = [db.DBox(-RAIL_OUTER, pair_top - 2.0, -RAIL_INNER, 0.0), db.DBox(RAIL_INNER, pair_top - 2.0, RAIL_OUTER, 0.0)]
    tap_rails(d, top, rails)
    for name, rail in (("tp", rails[0]), ("tn", rails[1])):
        _, x, _ = pair_ports[name]
        d.cuts(top, "m4", "m5", x - 4.0, pair_top - 2.0, x + 4.0, pair_top)
        d.label(top, "m5", name, rail.center().x, -1.0)

    # side channel risers on metal 3, then the bias string and the drivers beside them
    riser = {"vdd": 36.0, "vss": 37.0, "vb1": 38.5, "vb2": 39.5, "vb3": 40.5, "vtune": 44.0, "en": 46.5, "vboff": 47.5,
             "g0": 38.5, "g1": 39.5, "bias0": 40.5, "bias1": 41.5}
    side = 49.0
    bias_y = origins[1] + varactors[0][0].dbbox().top - bias.dbbox().top
    d.place(top, bias, side, bias_y)
    unit_tops = [origins[index] + unit.dbbox().top for index in (4, 5, 6)]
    drivers_y = unit_tops[0] - drivers.dbbox().top - 3.0
    d.place(top, drivers, side, drivers_y)

    def port(ports, name, x, y):
        layer, px, py = ports[name]
        return layer, x + px, y + py

    # varactor bias taps and vtune
    for segment, (cell, ports) in enumerate(varactors, 1):
        y0 = origins[segment]
        for name, net in (("vbk", f"vb{segment}"), ("vtune", "vtune")):
            _, x, y = port(ports, name, 0, y0)
            wire(d, top, "m2", [(x, y), (riser[net], y)])
            drop(d, top, "m2", "m3", riser[net], y)
            if net != "vtune":
                _, bx, by = port(bias_ports, net, side, bias_y)
                wire(d, top, "m3", [(riser[net], y), (riser[net], by)])
                drop(d, top, "m2", "m3", riser[net], by)
                wire(d, top, "m2", [(riser[net], by), (bx, by)])
                drop(d, top, "m2", "m3", bx, by)
    vtune_top = origins[1] + varactors[0][1]["vtune"][2]

    # band unit gates and bias nodes
    gate_layer, gate_x, _ = unit_ports["gate"]
    _, _, bias_level = unit_ports["bias"]
    for index, bit in zip((4, 5, 6), (0, 1, 1)):
        y0 = origins[index]
        for net, x, y, stub in ((f"g{bit}", gate_x, y0 - 4.1, y0 - 2.8), (f"bias{bit}", 0.0, y0 + bias_level - 1.6, y0 + bias_level)):
            wire(d, top, "m1" if net.startswith("g") else "m2", [(x, stub), (x, y)], 0.1 if net.startswith("g") else 0.2)
            drop(d, top, "m1", "m2", x, stub if net.startswith("bias") else y)
            wire(d, top, "m2", [(x, y), (riser[net], y)])
            drop(d, top, "m2", "m3", riser[net], y)
            _, dx, dy = port(driver_ports, net, side, drivers_y)
            wire(d, top, "m3", [(riser[net], y), (riser[net], dy)])
            drop(d, top, "m2", "m3", riser[net], dy)
            wire(d, top, "m2", [(riser[net], dy), (dx, dy)])
            drop(d, top, "m2", "m3", dx, dy)

    # vboff from the string to the drivers' bias inverters
    _, vx, vy = port(bias_ports, "vboff", side, bias_y)
    _, rx, ry = port(driver_ports, "vboff", side, drivers_y)
    wire(d, top, "m3", [(vx, vy), (riser["vboff"], vy), (riser["vboff"], ry)])
    drop(d, top, "m2", "m3", riser["vboff"], ry)
    wire(d, top, "m2", [(riser["vboff"], ry), (rx, ry)])

    # supply spine
    _, sx, sy = port(bias_ports, "vdd", side, bias_y)
    _, tx, ty = port(driver_ports, "vdd", side, drivers_y)
    wire(d, top, "m2", [(sx, sy), (riser["vdd"], sy)])
    drop(d, top, "m2", "m3", riser["vdd"], sy)
    low = drivers_y + drivers.dbbox().bottom - 1.5
    d.stack(top, "m2", "m4", tx - 0.3, ty - 0.3, tx + 0.3, ty + 0.3)
    wire(d, top, "m4", [(tx, ty), (tx, low)], 0.3)
    d.stack(top, "m2", "m4", tx - 0.3, low - 0.3, tx + 0.3, low + 0.3)
    wire(d, top, "m2", [(tx, low), (riser["vdd"], low)])
    drop(d, top, "m2", "m3", riser["vdd"], low)
    wire(d, top, "m3", [(riser["vdd"], sy), (riser["vdd"], low)])

    # vdd pin over the string's rail
    rail = max(d.shapes_of(bias, "m2"), key=lambda b: (round(b.top, 3), b.width()))
    rail_bottom, rail_top = bias_y + rail.bottom, bias_y + rail.top
    d.cuts(top, "m2", "m3", side + rail.left, rail_bottom, side + rail.right, rail_top)
    d.stack(top, "m3", "m5", side + rail.left, rail_bottom, side + rail.right, rail_bottom + PIN_HEIGHT)

    # ground spine, tied to every block's ring or rail
    ties = [(origins[segment] + ports["vss"][2], ports["vss"][1]) for segment, (_, ports) in enumerate(varactors, 1)]
    ties += [(origins[index] + unit_ports["vss"][2], unit_ports["vss"][1]) for index in (4, 5, 6)]
    ties.append((origins[7] + pair_ports["vss"][2], -pair_ports["vss"][1]))
    for y, x in ties:
        wire(d, top, "m1", [(x, y), (riser["vss"], y)], 0.145)
        drop(d, top, "m1", "m3", riser["vss"], y)
    rails_y = []
    for ports, x0, y0 in ((bias_ports, side, bias_y), (driver_ports, side, drivers_y)):
        _, x, y = port(ports, "vss", x0, y0)
        wire(d, top, "m2", [(riser["vss"], y), (x, y)])
        d.stack(top, "m2", "m3", riser["vss"] - 0.2, y - 0.5, riser["vss"] + 0.2, y + 0.5)
        rails_y.append(y)
    _, _, pin_y = port(tail_ports, "vss", 0, origins[8])
    wire(d, top, "m3", [(riser["vss"], max(rails_y + [y for y, _ in ties])), (riser["vss"], pin_y)])

    # strap the string's rail down to the vss pin on metal 4, past the drivers
    strap = (side + 1.0, side + 1.0 + STRAP_WIDTH)
    string_rail = min((b for b in d.shapes_of(bias, "m3") if b.height() < 3.0), key=lambda b: b.bottom)
    d.cuts(top, "m3", "m4", strap[0], bias_y + string_rail.bottom, strap[1], bias_y + string_rail.top)
    d.box(top, "m4", strap[0], pin_y, strap[1], bias_y + string_rail.top)
    d.cuts(top, "m4", "m5", tail.dbbox().right, pin_y, strap[1], pin_y + PIN_DEPTH + 2.0)

    # tail's enable and supplies
    _, x, y = port(tail_ports, "en", 0, origins[8])
    drop(d, top, "m2", "m3", x, y)
    wire(d, top, "m2", [(x, y), (riser["en"], y)])
    drop(d, top, "m2", "m3", riser["en"], y)
    _, x, tail_vdd = port(tail_ports, "vdd", 0, origins[8])
    wire(d, top, "m2", [(x, tail_vdd), (riser["vdd"], tail_vdd)])
    drop(d, top, "m2", "m3", riser["vdd"], tail_vdd)
    wire(d, top, "m3", [(riser["vdd"], low), (riser["vdd"], tail_vdd)])

    # enable and vtune risers down to the bottom edge
    _, ex, ey = port(bias_ports, "en", side, bias_y)
    wire(d, top, "m3", [(ex, ey), (riser["en"], ey), (riser["en"], bottom)])
    wire(d, top, "m3", [(riser["vtune"], vtune_top), (riser["vtune"], bottom)])

    # label the ports
    for name in ("band0", "band1"):
        layer, x, y = port(driver_ports, name, side, drivers_y)
        d.label(top, layer, name, x, y)
    d.label(top, "m3", "vtune", riser["vtune"], bottom + 0.5)
    d.label(top, "m3", "en", riser["en"], bottom + 0.5)
    d.label(top, "m5", "vdd", side + rail.center().x, rail_bottom + PIN_HEIGHT / 2)
    d.label(top, "m5", "vss", 0.0, pin_y + PIN_DEPTH)
    return top


BLOCKS = {"c_fixed": draw_c_fixed, "band_unit": draw_band_unit, "vco_pair": draw_vco_pair,
          "var_bias": draw_var_bias, "band_drivers": draw_band_drivers, "varactor": draw_varactor,
          "vco_tail": draw_vco_tail}


def main():
    parser = argparse.ArgumentParser(description="Draw the VCO core, or one of its blocks on its own.")
    parser.add_argument("--block", choices=sorted(BLOCKS), help="draw this block alone, with its ports labelled")
    parser.add_argument("--out", default="build/layout/vco_core.gds")
    arguments = parser.parse_args()
    folder = os.path.dirname(os.path.abspath(arguments.out))
    drawing = Drawing(os.path.join(folder, "devices"))

    # generate the devices
    drawing.generate_table(DEVICES)

    # draw one block with its ports
    if arguments.block:
        cell, ports = BLOCKS[arguments.block](drawing)
        for name, (layer, x, y) in ports.items():
            drawing.label(cell, layer, name, x, y)
        drawing.layout.write(arguments.out)
        print(f"layout: wrote {arguments.out}", flush=True)
        return
    # draw the core
    draw_core(drawing)
    drawing.layout.write(arguments.out)
    print(f"layout: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
