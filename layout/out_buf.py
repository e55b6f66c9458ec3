#!/usr/bin/env python3
"""Output buffer layout"""

import argparse
import os

import klayout.db as db

from primitives import Drawing, drop, wire

# device cells, each made once by Magic's generator; MOSFET w is one finger's width
DEVICES = {
    "follower": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 5, "l": 0.15, "nf": 8}),
    "sink": ("sky130_fd_pr__nfet_01v8", {"w": 4, "l": 0.5, "nf": 2, "guard": 0}),
    "mirror": ("sky130_fd_pr__nfet_01v8", {"w": 4, "l": 0.5, "nf": 1, "guard": 0}),
    "sink_dummy": ("sky130_fd_pr__nfet_01v8", {"w": 4, "l": 0.5, "nf": 1, "guard": 0}),
    "drain_res": ("sky130_fd_pr__res_high_po_5p73", {"l": 2, "nx": 2}),
    "reference_res": ("sky130_fd_pr__res_high_po_1p41", {"l": 25.1, "nx": 2}),
    "bypass": ("sky130_fd_pr__cap_mim_m3_1", {"w": 14, "l": 14}),
    "enable_p": ("sky130_fd_pr__pfet_01v8", {"w": 4, "l": 0.15, "nf": 1}),
    "off_p": ("sky130_fd_pr__pfet_01v8", {"w": 1, "l": 0.15, "nf": 1}),
    "hold_p": ("sky130_fd_pr__pfet_01v8", {"w": 0.42, "l": 0.15, "nf": 1}),
    "small_n": ("sky130_fd_pr__nfet_01v8", {"w": 0.42, "l": 0.15, "nf": 1}),
}

# Floor plan
# The two halves sit at x = -COLUMN (tp, outp) and +COLUMN (tn, outn), every device in
# the same orientation. From the top: the vdd rail, the followers in one deep n-well,
# the drain resistors, the sink row under the bias capacitor, the reference resistor,
# the vss rail, and the enable logic.
COLUMN = 7.5
HALF_WIDTH = 19.5
OUT_X = 17.0
STRAP_X = -19.0

# sink row: gap between device cells, sink risers and the bias bar's left end
ROW_GAP, SINK_X, BIAS_X = 0.4, 12.9, 14.24

# follower wells: p-well margin round each device, width of the n-well ring
HOLE_MARGIN, RING = 0.6, 2.0

# Supply paths
# Each is held to half the kit's average-current limits at 90 C in its technology LEF:
# per um of width 1.4 mA on metal 1 and 2, 3.4 mA on metal 3 and 4; per cut 0.18 mA a
# mcon, 0.14 mA a via1, 0.24 mA a via2 or via3. The buffer's sign-off gives buf_ma
# 1.685 mA at ff_n40C_1v98 on the merged extraction, about 0.78 mA a follower, so each
# side is sized for 0.8 mA, the reference for 0.2 mA and the vss return for 1.8 mA.
# Sheet resistance is the kit's Magic tech file's.
# - vdd pin to each follower, 0.8 mA. The rail, 39 um by 2 um of metal 2 and 3 with 485
#   via2, 3.75 squares to a riser, 0.13 ohm. The riser, 1 um of metal 2, 5.1 squares,
#   0.64 ohm. 10 via1 on the five drain strips, 0.08 mA a cut, 0.16 mA a strip on
#   0.23 um of metal 1 with 14 mcon.
# - Follower to sink, the same 0.8 mA. 8 via1 on the source strips, 1 um of metal 2 to
#   the drain resistors, 8 squares, and 15 via1 into their upper pad. 10 via1 out of
#   the lower pad, a 0.8 um metal 2 riser of 6.5 squares (8.1 for sinkn), and a 0.64 um
#   metal 2 bus with 8 via1 on the four drain strips, 0.1 mA a cut.
# - Sink row to the vss pin, 1.8 mA. 19 source strips with 3 via1 each on a 0.96 um
#   metal 2 bus, 0.04 mA a cut. Four 1 um metal 2 drops, 8 squares each, 0.25 ohm
#   together, 0.45 mA a drop. The rail, 31.8 um by 2 um of metal 1 and 2 with 594 via1,
#   4.2 squares from the outer drops to the pin, 0.26 ohm.
# - vdd pin to the reference, 0.2 mA. A 0.6 um metal 3 strap down the left edge, 86
#   squares, 4 ohm, and 3 via2 into the logic's rail. The enable switch's source reaches
#   its ring on local interconnect, which the LEF gives no limit, and the ring the rail
#   through 5 mcon. 3 via1 on its drain, 2 by 2 via2 and via3, a 0.8 um metal 4 run and
#   2 by 2 via1 to via3 into the resistor. 2 by 2 via1 and via2 at the bias pad, 2 via1
#   into the gate bar and 3 via1 on the mirror's source.
# - The enable logic and the hold switches carry switching current only.


def rotated(box):
    """Return a device box turned a quarter turn anticlockwise."""
    return db.DBox(-box.top, box.left, -box.bottom, box.right)


def well_tap(d, cell, x1, y1, x2, y2, cut=True):
    """Draw an n-tap strip, with contacts up to metal 1 when cut is set."""
    if cut:
        d.cuts(cell, "tap", "li", x1, y1, x2, y2)
        d.cuts(cell, "li", "m1", x1, y1, x2, y2)
    else:
        for layer in ("tap", "li", "m1"):
            d.box(cell, layer, x1, y1, x2, y2)
    d.box(cell, "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)


def strap(d, cell, strips, level, rows):
    """Tie source or drain strips to one metal 2 bus, with a column of via1 on each."""
    half = (rows * 0.15 + (rows - 1) * 0.17) / 2 + 0.085
    for x in strips:
        d.cuts(cell, "m1", "m2", x - 0.16, level - half, x + 0.16, level + half)
    d.box(cell, "m2", min(strips) - 0.16, level - half, max(strips) + 0.16, level + half)
    return half


def draw_followers(d, cell, top):
    """Place both followers in p-well holes of one deep n-well whose ring starts at y = top."""
    follower = d.devices["follower"]
    box = follower.dbbox()
    hole_x, hole_y = box.width() / 2 + HOLE_MARGIN, box.height() / 2 + HOLE_MARGIN
    hole_top = top - RING
    y = hole_top - hole_y
    hole_bottom = y - hole_y
    bottom = hole_bottom - RING
    outer, inner = COLUMN + hole_x + RING, COLUMN - hole_x

    # draw the n-well ring with its middle bar over the deep n-well
    for x1, y1, x2, y2 in ((-outer, hole_top, outer, top), (-outer, bottom, outer, hole_bottom),
                           (-outer, hole_bottom, -outer + RING, hole_top), (outer - RING, hole_bottom, outer, hole_top),
                           (-inner, hole_bottom, inner, hole_top)):
        d.box(cell, "nwell", x1, y1, x2, y2)
    d.box(cell, "dnwell", -outer + 0.4, bottom + 0.4, outer - 0.4, top - 0.4)

    # tap the ring all round, contacts kept off the corners
    # The strips abut, so their contact arrays are drawn apart and joined by plain shapes.
    edge = 0.6
    for y1, y2 in ((hole_top + edge, top - edge), (bottom + edge, hole_bottom - edge)):
        well_tap(d, cell, -outer + edge, y1, outer - edge, y2)
    for x1, x2 in ((-outer + edge, -outer + RING - edge), (outer - RING + edge, outer - edge), (-inner + edge, inner - edge)):
        well_tap(d, cell, x1, hole_bottom - edge, x2, hole_top + edge, cut=False)
        well_tap(d, cell, x1, hole_bottom + 0.5, x2, hole_top - 0.5)

    ports = {}
    for side, name in ((-1, "p"), (1, "n")):
        x = side * COLUMN
        d.place(cell, follower, x, y)

        # drains on vdd up to the rail, sources on out down
        strips = [x + strip for strip in d.channels("follower")]
        strap(d, cell, strips[0::2], y + 1.5, 2)
        strap(d, cell, strips[1::2], y - 1.5, 2)
        wire(d, cell, "m2", [(x, y + 1.5), (x, top + 1.0)], 0.5)
        d.cuts(cell, "m1", "m2", x - 0.5, hole_top + edge, x + 0.5, top - edge)
        out_x = x + 0.48
        ports["out" + name] = (out_x, y - 1.5)

        # tie the p-well to the source through the device's own ring
        d.cuts(cell, "li", "m1", x + box.left + 0.125, y - 3.6, x + box.right - 0.125, y - 3.14)
        d.cuts(cell, "m1", "m2", out_x - 0.5, y - 3.6, out_x + 0.5, y - 3.14)

        # join the gates on the outer side and lift them to metal 4
        side_x = side * (box.right - 0.245)
        d.join_gates(cell, "follower", x, y, side_x)
        pad = max(level for _, level in d.gate_pads("follower"))
        gate_x = x + side * (box.right + 0.3)
        d.box(cell, "m1", min(x + side_x, gate_x), y + pad - 0.2, max(x + side_x, gate_x), y + pad + 0.2)
        d.stack(cell, "m1", "m4", gate_x - 0.3, y + pad - 0.3, gate_x + 0.3, y + pad + 0.3)
        ports["t" + name] = (gate_x, y + pad)
    return ports, bottom


def draw_drain_resistors(d, cell, top, outputs):
    """Two legs a side from out down to the sink; return the sink nodes and the ring level."""
    device = d.devices["drain_res"]
    box = device.dbbox()
    y = top - box.top
    pads = d.shapes_of(device, "m1")
    upper = max(pads, key=lambda b: b.center().y)
    lower = min(pads, key=lambda b: b.center().y)
    sinks = {}
    for side, name in ((-1, "p"), (1, "n")):
        x = side * COLUMN
        d.place(cell, device, x, y)

        # join each end's two pads, out at the top and the sink node at the bottom
        for pad in (upper, lower):
            d.box(cell, "m1", x - pad.right, y + pad.bottom, x + pad.right, y + pad.top)
        out_x, out_y = outputs["out" + name]
        d.cuts(cell, "m1", "m2", out_x - 0.5, y + upper.bottom + 0.2, out_x + 0.5, y + upper.top - 0.2)
        wire(d, cell, "m2", [(out_x, out_y), (out_x, y + upper.center().y)], 0.5)
        riser = side * SINK_X
        d.cuts(cell, "m1", "m2", riser - 0.4, y + lower.bottom + 0.2, riser + 0.4, y + lower.top - 0.2)
        sinks["sink" + name] = (riser, y + lower.center().y)

        # take out to the edge on metal 3
        level = y + upper.center().y
        take = x - side * 4.0
        d.stack(cell, "m1", "m3", take - 0.3, level - 0.3, take + 0.3, level + 0.3)
        wire(d, cell, "m3", [(take, level), (side * OUT_X, level)], 0.3)
        outputs["out" + name + "_edge"] = (side * OUT_X, level)

    # tie the rings' bottom sides to metal 1
    ring = min(d.shapes_of(device, "tap"), key=lambda b: b.center().y)
    ring_y = y + ring.center().y
    for side in (-1, 1):
        x = side * COLUMN
        d.cuts(cell, "li", "m1", x + ring.left, ring_y - 0.23, x + ring.right, ring_y + 0.23)
    return sinks, ring_y, y + box.bottom


def draw_sinks(d, cell, top, sinks, ring_y):
    """Lay the sinks and the mirror in one row; return the bias bar's end, vss drops and bottom."""
    group, single = d.devices["sink"], d.devices["mirror"]
    group_half, single_half = group.dbbox().width() / 2, single.dbbox().width() / 2
    y = top - 3.6

    # place the row out from the mirror on the axis, B A B A and a dummy a side
    # A (xmsp) and B (xmsn) are two-finger groups in the order D A B A B R B A B A D,
    # so both sinks and the mirror have their centroid on the axis.
    levels = {"A": (y + 1.3, 2), "B": (y, 2)}
    drains = {"A": [], "B": []}
    d.place(cell, single, 0, y)
    mirror_strips = d.channels("mirror")
    sources = [mirror_strips[0]]
    reach = single_half
    for name in "BABA":
        reach += ROW_GAP + group_half
        for side in (-1, 1):
            x = side * reach
            d.place(cell, group, x, y)
            strips = [x + strip for strip in d.channels("sink")]
            drains[name].append(strips[1])
            sources += [strips[0], strips[2]]
        reach += group_half
    bar = reach
    reach += ROW_GAP + single_half
    dummies = [-reach, reach]
    end = reach + single_half

    # tie each dummy whole to vss, the left one down to the lower tap and the right one to both
    for x, high in ((-reach, y + 2.39), (reach, y + 3.3)):
        d.place(cell, d.devices["sink_dummy"], x, y)
        d.box(cell, "m1", x - 0.51, y - 3.3, x + 0.51, high)

    # run each sink's drains on its own bus out to its riser
    for name, side in (("A", -1), ("B", 1)):
        level, rows = levels[name]
        half = strap(d, cell, drains[name], level, rows)
        riser, sink_y = sinks["sinkp" if name == "A" else "sinkn"]
        far = -side * max(abs(x) for x in drains[name])
        d.box(cell, "m2", riser, level - half, far, level + half)
        d.box(cell, "m2", riser - 0.4, level - half, riser + 0.4, sink_y)

    # join the sources and dummies on the vss bus
    vss_level = y - 1.35
    strap(d, cell, sorted(sources + dummies), vss_level, 3)

    # join the top gate pads and the mirror's drain on one bar
    d.box(cell, "m1", -bar, y + 2.16, bar, y + 2.95)
    d.box(cell, "m1", mirror_strips[1] - 0.115, y + 1.9, mirror_strips[1] + 0.115, y + 2.2)
    d.box(cell, "m1", -BIAS_X - 0.25, y + 2.6, -bar, y + 2.95)
    d.cuts(cell, "m1", "m2", -BIAS_X - 0.25, y + 2.3, -BIAS_X + 0.25, y + 3.25)

    # draw tap strips above and below the row, the upper one tied to the resistors' ring
    for y1, y2 in ((y + 3.15, y + 3.6), (y - 3.6, y - 3.15)):
        d.cuts(cell, "tap", "li", -end, y1, end, y2)
        d.cuts(cell, "li", "m1", -end, y1, end, y2)
        d.box(cell, "psdm", -end - 0.125, y1 - 0.125, end + 0.125, y2 + 0.125)
    for x in (-COLUMN + 3.0, COLUMN - 3.0):
        d.box(cell, "m1", x - 0.3, y + 3.4, x + 0.3, ring_y)

    # drop vss to the rail, tying the lower tap at each drop
    drops = []
    for x in (-8.4, -3.4, 3.4, 8.4):
        d.cuts(cell, "m1", "m2", x - 0.5, y - 3.6, x + 0.5, y - 3.15)
        d.box(cell, "m2", x - 0.5, y - 3.6, x + 0.5, vss_level)
        drops.append((x, y - 3.4))
    return (-BIAS_X, y + 2.8), drops, y - 3.6


def draw_reference(d, cell, top):
    """Lay the reference resistor's two legs across the block; return its bias and top pads."""
    device = d.devices["reference_res"]
    box = rotated(device.dbbox())
    y = top - box.top
    d.place(cell, device, 0, y, rotate=90)
    pads = [rotated(b) for b in d.shapes_of(device, "m1")]

    # join the legs at the right end, leaving bias on the upper leg and top on the lower
    right = [b for b in pads if b.center().x > 0]
    d.box(cell, "m1", right[0].left, y + min(b.bottom for b in right), right[0].right,
          y + max(b.top for b in right))
    left = sorted((b for b in pads if b.center().x < 0), key=lambda b: b.center().y)
    ends = {"top": (left[0].center().x + 0.6, y + left[0].center().y),
            "bias": (left[1].center().x - 0.5, y + left[1].center().y)}

    # tie the ring's lower side to metal 1
    ring = min((rotated(b) for b in d.shapes_of(device, "tap")), key=lambda b: b.center().y)
    ring_y = y + ring.center().y
    d.cuts(cell, "li", "m1", ring.left, ring_y - 0.23, ring.right, ring_y + 0.23)
    return ends, ring_y, y + box.bottom


def draw_logic(d, cell, top):
    """Hold switches, enable switch with the mirror clamp, and the inverter, in two rows."""
    columns = [("hold_p", None), ("enable_p", "small_n"), ("off_p", "small_n"), ("hold_p", None)]
    lefts = [-16.5, -13.4, -10.3, OUT_X - 0.5 - d.devices["hold_p"].dbbox().width()]
    n_height = d.devices["small_n"].dbbox().height()
    n_top = top
    n_bottom = n_top - n_height
    tracks = [n_bottom - 0.9, n_bottom - 1.7]
    p_top = tracks[-1] - 0.7
    p_bottom = p_top - max(d.devices[p].dbbox().height() for p, _ in columns)
    vss = top + 0.9

    # place the columns, p below n, gates shared
    gates, drains = [], []
    for index, (p_key, n_key) in enumerate(columns):
        p_box = d.devices[p_key].dbbox()
        gate, drain = d.place_mosfet(cell, p_key, lefts[index], p_top - p_box.top, p_bottom - 0.3, n_bottom + 0.3)
        n_drain = None

        # add via1 on the enable switch's drain for the reference current
        if index == 1:
            y = p_top - p_box.top
            d.cuts(cell, "m1", "m2", drain - 0.16, y + 0.5, drain + 0.16, y + 1.3)

        if n_key:
            n_box = d.devices[n_key].dbbox()
            # The clamp's drain is bias, not the switch's, so it steps right of the switch's drain.
            drain_x = drain + 0.9 if index == 1 else drain
            _, n_drain = d.place_mosfet(cell, n_key, lefts[index], n_top - n_box.top, vss, p_top + 0.2, drain_x)
        gates.append(gate)
        drains.append((drain, n_drain))
    right = lefts[-1] + d.devices["hold_p"].dbbox().width()
    d.box(cell, "nwell", lefts[0], p_bottom, right, p_top)

    # vdd rail under the p row
    d.cuts(cell, "m1", "m2", STRAP_X - 0.5, p_bottom - 1.5, right + 0.5, p_bottom - 0.3)

    # en to the hold switches and the inverter, out to the right edge
    y = tracks[1]
    for x in (gates[0], gates[2], gates[3]):
        d.stack(cell, "m1", "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    wire(d, cell, "m3", [(gates[0], y), (OUT_X + 1.5, y)])

    # en_b from the inverter to the enable switch and the clamp
    y = tracks[0]
    d.stack(cell, "m1", "m3", gates[1] - 0.2, y - 0.2, gates[1] + 0.2, y + 0.2)
    drop(d, cell, "m2", "m3", drains[2][0], y)
    wire(d, cell, "m3", [(gates[1], y), (drains[2][0], y)])

    # hold switches' drains out to the output risers
    for index, side in ((0, -1), (3, 1)):
        x = drains[index][0]
        wire(d, cell, "m2", [(x, y), (side * OUT_X, y)])
        drop(d, cell, "m2", "m3", side * OUT_X, y)

    ends = {"top": (drains[1][0], n_bottom + 0.1), "bias": (drains[1][1], n_top - n_height / 2),
            "en": (OUT_X + 1.3, tracks[1]), "out_y": y, "vdd": (STRAP_X, p_bottom - 0.9)}
    return ends


def draw_out_buf(d):
    """Draw the buffer; return its cell and its ports as name: (layer, x, y)."""
    top = d.layout.create_cell("out_buf")

    # vdd rail
    d.cuts(top, "m2", "m3", -HALF_WIDTH, -2.0, HALF_WIDTH, 0.0)

    # followers, drain resistors, sinks and reference, top to bottom
    ports, bottom = draw_followers(d, top, -2.5)
    sinks, res_ring, bottom = draw_drain_resistors(d, top, bottom - 1.5, ports)
    bias_bar, vss_drops, bottom = draw_sinks(d, top, bottom - 1.0, sinks, res_ring)
    ends, ref_ring, bottom = draw_reference(d, top, bottom - 0.8)

    # vss rail under the reference, tied to its ring and to every source strap
    rail_top = bottom - 0.6
    rail_bottom = rail_top - 2.0
    d.cuts(top, "m1", "m2", -15.9, rail_bottom, 15.9, rail_top)
    for x in (-12.0, -4.0, 4.0, 12.0):
        wire(d, top, "m1", [(x, ref_ring), (x, rail_top - 0.5)], 0.3)
    for x, y in vss_drops:
        wire(d, top, "m2", [(x, y), (x, rail_top - 0.5)], 0.5)

    # bias capacitor over the sinks and the reference, its bottom plate on the rail
    cap = d.devices["bypass"]
    cap_box = cap.dbbox()
    d.place(top, cap, 0, rail_top + 0.5 - cap_box.bottom)
    d.box(top, "m3", cap_box.left + 0.1, rail_bottom, cap_box.right - 0.1, rail_top + 0.7)
    d.cuts(top, "m2", "m3", cap_box.left + 0.5, rail_bottom, cap_box.right - 0.5, rail_top)
    plate = max(d.shapes_of(cap, "m4"), key=lambda b: b.width())

    # bias: gate bar, reference's upper pad and the capacitor's top plate
    bar_x, bar_y = bias_bar
    bias_x, bias_y = ends["bias"]
    d.stack(top, "m1", "m3", bias_x - 0.4, bias_y - 0.4, bias_x + 0.4, bias_y + 0.4)
    wire(d, top, "m2", [(bias_x, bias_y), (bias_x, bar_y), (bar_x, bar_y)], 0.25)
    d.stack(top, "m2", "m4", bar_x - 0.25, bar_y - 0.25, bar_x + 0.25, bar_y + 0.25)
    wire(d, top, "m4", [(bar_x, bar_y), (plate.left + 1.0, bar_y)], 0.3)

    # enable logic under the vss rail
    logic = draw_logic(d, top, rail_bottom - 0.6)

    # clamp drain up to the bias pad on metal 3, switch drain up to the top pad on metal 4
    clamp_x, clamp_y = logic["bias"]
    drop(d, top, "m2", "m3", clamp_x, clamp_y)
    wire(d, top, "m3", [(clamp_x, clamp_y), (clamp_x, bias_y), (bias_x, bias_y)])
    switch_x, switch_y = logic["top"]
    ref_x, ref_y = ends["top"]
    d.stack(top, "m2", "m4", switch_x - 0.4, switch_y - 0.4, switch_x + 0.4, switch_y + 0.4)
    wire(d, top, "m4", [(switch_x, switch_y), (switch_x, ref_y), (ref_x, ref_y)], 0.4)
    d.stack(top, "m1", "m4", ref_x - 0.4, ref_y - 0.4, ref_x + 0.4, ref_y + 0.4)

    # output risers from the drain resistors down to the hold switches
    for name in ("outp", "outn"):
        x, y = ports[name + "_edge"]
        wire(d, top, "m3", [(x, y), (x, logic["out_y"])], 0.3)

    # vdd strap down the left edge to the logic's rail
    strap_x, strap_y = logic["vdd"]
    wire(d, top, "m3", [(strap_x, -1.0), (strap_x, strap_y)], 0.3)
    d.cuts(top, "m2", "m3", strap_x - 0.3, strap_y - 0.6, strap_x + 0.3, strap_y + 0.6)

    # run the gates to pads on the top edge, wide enough for a via4 from the tank rails
    for name in ("tp", "tn"):
        x, _ = ports[name]
        wire(d, top, "m4", [ports[name], (x, -0.3)], 0.3)
        d.box(top, "m4", x - 0.8, -1.6, x + 0.8, 0.0)

    # label the ports
    labels = {"tp": ("m4", ports["tp"][0], -0.8), "tn": ("m4", ports["tn"][0], -0.8),
              "outp": ("m3", -OUT_X, logic["out_y"]), "outn": ("m3", OUT_X, logic["out_y"]),
              "en": ("m3", *logic["en"]), "vdd": ("m3", 0.0, -1.0), "vss": ("m2", 0.0, rail_bottom + 1.0)}
    for name, (layer, x, y) in labels.items():
        d.label(top, layer, name, x, y)
    return top, labels


def main():
    parser = argparse.ArgumentParser(description="Draw the output buffer.")
    parser.add_argument("--out", default="build/layout/out_buf.gds")
    arguments = parser.parse_args()
    folder = os.path.dirname(os.path.abspath(arguments.out))

    # generate the devices apart from the core's, so both scripts can run at once
    drawing = Drawing(os.path.join(folder, "out_buf_devices"))
    drawing.generate_table(DEVICES)

    # draw the buffer
    draw_out_buf(drawing)
    drawing.layout.write(arguments.out)
    print(f"layout: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
