#!/usr/bin/env python3
"""Haulo macro layout"""

import argparse
import os

import klayout.db as db

import out_buf
import vco_core
from primitives import DBU, LABELS, Drawing, grid, wire

# buffer's gap above the core, and the top edge's margin above the buffer
BUFFER_GAP, TOP_MARGIN = 2.0, 2.0

# depth of the pins from the macro's edge, supplies and tank on metal 5, signals below
SUPPLY_PIN, SIGNAL_PIN = 4.0, 1.0

# the buffer's vss strap on metal 5 right of the vdd strip, and half the height of its feed
STRAP, VSS_HALF = (60.0, 72.0), 2.0

# The outputs leave their risers this far above the labels, clear of the en track beside them.
OUTPUT_RISE = 0.8

LEF_LAYERS = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}

# Supply paths
# Held to half the kit's average-current limits, as in the core: per um of width 1.4 mA
# on metal 2, 3.4 mA on metal 3 and 5.1 mA on metal 5; 0.24 mA a via2 or via3 and 1.2 mA
# a via4. At ff_n40C_1v98 the macro draws 1.95 mA from vdd while oscillating (startup,
# extracted macro), 0.26 mA of it the core's bias string and the rest the buffer, sized
# here as 1.7 mA. The tail's 6 mA stays on the core's own path into the vss pin. Each
# supply is lumped in cells/supply_rails.spice.
# - vdd pin to the buffer's rail, 1.7 mA. The pin is the top 4 um of an 8.4 um metal 5
#   strip, over 5 via4 and 100 via3, 0.11 ohm; then 29.5 um of metal 2 and 3, 2 um wide,
#   to the rail's end, 14.8 squares at 34 mohm, 0.50 ohm. 0.61 ohm in all.
# - vdd pin to the core's pin, 0.26 mA. 70 um of the strip, 8.4 squares, 0.24 ohm.
# - Buffer's vss rail to the vss pin, 1.7 mA. Metal 2, 2 um wide to the buffer's edge and
#   4 um wide on to the strap, 13.6 squares, 1.7 ohm; 300 via2, 300 via3 and 14 via4 into
#   the 12 um metal 5 strap, 0.05 ohm; 264 um down the strap, 22 squares, 0.64 ohm; 4.5
#   squares along the pin's extension, 0.13 ohm. 2.5 ohm in all, 4.3 mV.
# - The core's vss pin reaches the bottom edge on metal 5, 75.6 um wide as the macro's pin.
# The tank rails above the core are counted in cells/tank_rails.spice. Each buffer input
# takes one via4 from its rail, for the gate's charging current alone.


def labels(d, cell):
    """Return a cell's own labels as name: (layer, x, y)."""
    ports = {}
    for name, layer in LABELS.items():
        for shape in cell.shapes(d.layout.layer(*layer)).each():
            if shape.is_text():
                text = shape.text
                ports[text.string] = (name, text.x * DBU, text.y * DBU)
    return ports


def piece(d, cell, layer, x, y):
    """Return the extent of the shape on a layer that holds a point, along both axes through it, in um."""
    region = db.Region(cell.begin_shapes_rec(d.layer(layer))).merged()
    found = region.interacting(db.Region(db.Box(grid(x) - 5, grid(y) - 5, grid(x) + 5, grid(y) + 5)))
    if found.is_empty():
        raise RuntimeError(f"no {layer} at ({x}, {y}) in {cell.name}")
    across = (found & db.Region(db.Box(-10**7, grid(y) - 5, 10**7, grid(y) + 5))).bbox()
    along = (found & db.Region(db.Box(grid(x) - 5, -10**7, grid(x) + 5, 10**7))).bbox()
    return db.DBox(across.left * DBU, along.bottom * DBU, across.right * DBU, along.top * DBU)


def draw_macro(d):
    """Place the core and the buffer above it, join them and bring every port to the edge."""
    top = d.layout.create_cell("haulo_macro")

    # draw each leaf with its own device cells
    generated = dict(d.devices)
    d.devices = {key: generated[f"core_{key}"] for key in vco_core.DEVICES}
    core = vco_core.draw_core(d)
    d.devices = {key: generated[f"buf_{key}"] for key in out_buf.DEVICES}
    buffer, buffer_ports = out_buf.draw_out_buf(d)
    d.devices = generated
    core_ports = labels(d, core)

    # place the core at the origin and the buffer above it on the tank's axis
    d.place(top, core, 0, 0)
    buffer_y = BUFFER_GAP - buffer.dbbox().bottom
    d.place(top, buffer, 0, buffer_y)
    buffer_ports = {name: (layer, x, buffer_y + y) for name, (layer, x, y) in buffer_ports.items()}
    core_box = core.dbbox()
    left = min(core_box.left, buffer.dbbox().left)
    right = max(core_box.right, buffer.dbbox().right, STRAP[1])
    bottom = core_box.bottom
    ceiling = buffer_y + buffer.dbbox().top + TOP_MARGIN
    pins = {}

    # tank rails up beside the buffer, joined across its inputs at the inductor's feed
    # The rails stay off the buffer below the feed. Drawn over it at full width, they
    # added 42 fF a side to the tank in extraction against 18 fF beside it, mostly to the
    # sinks' bias plate, the outputs and vdd.
    clear, outer = buffer.dbbox().right + 0.5, -left
    for name, side in (("tp", -1), ("tn", 1)):
        d.box(top, "m5", side * clear, 0.0, side * outer, ceiling)
        pins[name] = ("m5", db.DBox(side * vco_core.RAIL_INNER, ceiling - SUPPLY_PIN, side * outer, ceiling))
        _, x, y = buffer_ports[name]
        d.cuts(top, "m4", "m5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)

    # vdd strip from the core's pin up to the top edge, fed to the buffer's rail on metal 2
    _, x, y = core_ports["vdd"]
    strip = piece(d, core, "m5", x, y)
    d.box(top, "m5", strip.left, strip.bottom, strip.right, ceiling)
    pins["vdd"] = ("m5", db.DBox(strip.left, ceiling - SUPPLY_PIN, strip.right, ceiling))
    layer, x, y = buffer_ports["vdd"]
    rail = piece(d, buffer, layer, x, y - buffer_y).moved(0, buffer_y)
    rail = piece(d, buffer, layer, rail.right - 0.1, y - buffer_y).moved(0, buffer_y)
    d.box(top, "m2", rail.right - 1.0, rail.bottom, strip.right, rail.top)
    d.box(top, "m3", rail.right - 1.0, rail.bottom, strip.right, rail.top)
    d.cuts(top, "m2", "m3", rail.right + 0.1, rail.bottom, strip.right, rail.top)
    d.stack(top, "m3", "m5", strip.left, rail.bottom, strip.right, rail.top)

    # vss pin down to the bottom edge, and a strap up to the buffer's rail on metal 2
    _, x, y = core_ports["vss"]
    pad = piece(d, core, "m5", x, y)
    d.box(top, "m5", pad.left, bottom, STRAP[1], pad.top)
    pins["vss"] = ("m5", db.DBox(pad.left, bottom, -pad.left, bottom + SUPPLY_PIN))
    layer, x, y = buffer_ports["vss"]
    rail = piece(d, buffer, layer, x, y - buffer_y).moved(0, buffer_y)
    rail = piece(d, buffer, layer, rail.right - 0.1, y - buffer_y).moved(0, buffer_y)
    middle = rail.center().y
    d.box(top, "m2", rail.right - 1.0, rail.bottom, clear, rail.top)
    d.box(top, "m2", clear, middle - VSS_HALF, STRAP[1], middle + VSS_HALF)
    d.stack(top, "m2", "m5", STRAP[0], middle - VSS_HALF, STRAP[1], middle + VSS_HALF)
    d.box(top, "m5", STRAP[0], pad.bottom, STRAP[1], middle + VSS_HALF)

    # en from the top of the core's riser to the buffer's logic
    _, x, y = core_ports["en"]
    riser = piece(d, core, "m3", x, y)
    layer, end_x, end_y = buffer_ports["en"]
    wire(d, top, "m3", [(x, riser.top - 0.2), (x, end_y), (end_x, end_y)])

    # outputs out to the side edges on metal 4
    for name, edge in (("outp", left), ("outn", right)):
        _, x, y = buffer_ports[name]
        y += OUTPUT_RISE
        d.cuts(top, "m3", "m4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        d.box(top, "m4", x, y - 0.5, edge, y + 0.5)
        inward = SIGNAL_PIN if edge > 0 else -SIGNAL_PIN
        pins[name] = ("m4", db.DBox(edge - inward, y - 0.5, edge, y + 0.5))

    # vtune and en already reach the bottom edge
    for name in ("vtune", "en"):
        layer, x, y = core_ports[name]
        pins[name] = (layer, db.DBox(x - 0.2, bottom, x + 0.2, bottom + SIGNAL_PIN))

    # band pins out to the right edge
    for name in ("band0", "band1"):
        layer, x, y = core_ports[name]
        stub = piece(d, core, layer, x, y)
        d.box(top, layer, stub.left, stub.bottom, right, stub.top)
        pins[name] = (layer, db.DBox(right - SIGNAL_PIN, stub.bottom, right, stub.top))

    # label the pins
    for name, (layer, box) in pins.items():
        d.box(top, layer, box.left, box.bottom, box.right, box.top)
        d.label(top, layer, name, box.center().x, box.center().y)

    # move the lower left corner to the origin
    top.transform(db.Trans(-grid(left), -grid(bottom)))
    boundary = db.DBox(0, 0, right - left, ceiling - bottom)
    pins = {name: (layer, box.moved(-left, -bottom)) for name, (layer, box) in pins.items()}
    return top, boundary, pins


# LEF abstract
DIRECTIONS = {"tp": ("OUTPUT", "SIGNAL"), "tn": ("OUTPUT", "SIGNAL"), "outp": ("OUTPUT", "SIGNAL"),
              "outn": ("OUTPUT", "SIGNAL"), "vtune": ("INPUT", "SIGNAL"), "band0": ("INPUT", "SIGNAL"),
              "band1": ("INPUT", "SIGNAL"), "en": ("INPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"),
              "vss": ("INOUT", "GROUND")}


def rectangles(region):
    """Return a Manhattan region as boxes in um."""
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            boxes.append(part.bbox().to_dtype(DBU))
    return boxes


def write_lef(d, top, boundary, pins, path):
    """Write the macro's abstract: size, pins on their layers and obstructions over the rest of its metal."""
    def rect(box):
        return f"RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}", "  CLASS BLOCK ;", f"  FOREIGN {top.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {boundary.width():.3f} BY {boundary.height():.3f} ;", "  SYMMETRY X Y ;"]

    # pins
    for name, (direction, use) in DIRECTIONS.items():
        layer, box = pins[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {LEF_LAYERS[layer]} ;", f"        {rect(box)}", "    END", f"  END {name}"]

    # Grow each layer's metal by a micron before cutting out the pins, which merges
    # the devices' fine metal into a few hundred rectangles.
    area = db.Region(db.Box(0, 0, grid(boundary.right), grid(boundary.top)))
    lines.append("  OBS")
    for layer, lef_name in LEF_LAYERS.items():
        metal = db.Region(top.begin_shapes_rec(d.layer(layer))).merged()
        if metal.is_empty():
            continue
        holes = db.Region()
        for pin_layer, box in pins.values():
            if pin_layer == layer:
                holes.insert(db.Box(grid(box.left), grid(box.bottom), grid(box.right), grid(box.top)))
        blocked = (metal.sized(grid(1.0)) & area) - holes
        lines.append(f"    LAYER {lef_name} ;")
        lines += [f"      {rect(box)}" for box in rectangles(blocked)]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Draw the Haulo macro and write its LEF.")
    parser.add_argument("--out", default="build/layout/haulo_macro.gds")
    parser.add_argument("--lef", default="build/layout/haulo_macro.lef")
    arguments = parser.parse_args()

    # Keep the macro's device cells in a folder of their own, since make may run the
    # leaves' scripts beside this one.
    folder = os.path.dirname(os.path.abspath(arguments.out))
    drawing = Drawing(os.path.join(folder, "devices_haulo_macro"))

    # Generate both leaves' devices in one Magic run, because Magic names its cells per
    # run and cells of equal name from two runs would merge. Each leaf's keys get a prefix,
    # since the leaves use some of the same keys for different devices.
    print("layout: generating device cells with Magic", flush=True)
    requests = [(f"core_{key}", generator, parameters) for key, (generator, parameters) in vco_core.DEVICES.items()]
    requests += [(f"buf_{key}", generator, parameters) for key, (generator, parameters) in out_buf.DEVICES.items()]
    drawing.generate(requests)

    # draw the macro
    top, boundary, pins = draw_macro(drawing)
    drawing.layout.write(arguments.out)
    print(f"layout: wrote {arguments.out}, {boundary.width():.3f} by {boundary.height():.3f} um", flush=True)
    write_lef(drawing, top, boundary, pins, arguments.lef)
    print(f"layout: wrote {arguments.lef}", flush=True)


if __name__ == "__main__":
    main()
