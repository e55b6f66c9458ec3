"""Layout primitives"""

import os
import subprocess

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
DBU = 0.001

# drawing layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

# cut size, spacing, and enclosure below and above, um
CUTS = {
    ("tap", "li"): ("licon", 0.17, 0.17, 0.12, 0.08),
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("m1", "m2"): ("via1", 0.15, 0.17, 0.085, 0.085),
    ("m2", "m3"): ("via2", 0.20, 0.20, 0.085, 0.065),
    ("m3", "m4"): ("via3", 0.20, 0.20, 0.09, 0.065),
    ("m4", "m5"): ("via4", 0.80, 0.80, 0.19, 0.31),
}
STACK = ["li", "m1", "m2", "m3", "m4", "m5"]


def grid(value):
    """Snap a length in um to the 5 nm manufacturing grid, in database units."""
    return int(round(value / 0.005)) * 5


class Drawing:
    """A layout with the kit's devices from Magic's generators and plain shapes."""

    def __init__(self, folder):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.folder = folder
        self.devices = {}
        os.makedirs(folder, exist_ok=True)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    # devices
    def generate(self, requests):
        """Make each (key, generator, parameters) cell with one Magic run and read it in."""
        script = []
        for key, generator, parameters in requests:
            words = " ".join(f"{name} {value}" for name, value in parameters.items())
            path = os.path.join(self.folder, f"{key}.gds")
            script += [f"set c [magic::gencell_makecell sky130::{generator} {words}]",
                       "load $c", f"gds write {path}", f'puts "CELL {key} $c"']
        script.append("quit -noprompt")
        tcl = os.path.join(self.folder, "devices.tcl")
        with open(tcl, "w") as handle:
            handle.write("\n".join(script) + "\n")
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, tcl],
                                capture_output=True, text=True, cwd=self.folder)
        names = {}
        for line in result.stdout.splitlines():
            if line.startswith("CELL "):
                _, key, name = line.split()
                names[key] = name
        for key, _, _ in requests:
            if key not in names:
                raise RuntimeError(f"Magic made no cell for {key}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")

            # Read each cell once. Magic names a cell by its parameters, so keys with equal
            # parameters share it, and a second read would double its shapes.
            if self.layout.cell(names[key]) is None:
                self.layout.read(os.path.join(self.folder, f"{key}.gds"))
            self.devices[key] = self.layout.cell(names[key])

    def generate_table(self, devices):
        """Make every device of a table of key: (generator, parameters)."""
        print("layout: generating device cells with Magic", flush=True)
        self.generate([(key, generator, parameters) for key, (generator, parameters) in devices.items()])

    def shapes_of(self, cell, name):
        """Return the boxes of one layer in a cell, flattened, in um."""
        boxes = []
        iterator = cell.begin_shapes_rec(self.layer(name))
        while not iterator.at_end():
            box = iterator.shape().bbox().transformed(iterator.trans())
            boxes.append(db.DBox(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
            iterator.next()
        return boxes

    # shapes
    def box(self, cell, name, x1, y1, x2, y2):
        cell.shapes(self.layer(name)).insert(
            db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def label(self, cell, name, text, x, y):
        cell.shapes(self.layout.layer(*LABELS[name])).insert(db.Text(text, db.Trans(grid(x), grid(y))))

    def cuts(self, cell, lower, upper, x1, y1, x2, y2):
        """Fill a box with one cut layer, enclosed by both metals."""
        cut, size, space, below, above = CUTS[(lower, upper)]
        margin = max(below, above)
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        columns = max(1, int((x2 - x1 - 2 * margin + space + 1e-6) // (size + space)))
        rows = max(1, int((y2 - y1 - 2 * margin + space + 1e-6) // (size + space)))
        if x2 - x1 < size + 2 * margin - 1e-6 or y2 - y1 < size + 2 * margin - 1e-6:
            raise ValueError(f"{cut}: box {x2 - x1:.3f} by {y2 - y1:.3f} um holds no cut")
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = grid((x1 + x2 - width) / 2) * DBU
        bottom = grid((y1 + y2 - height) / 2) * DBU
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(cell, cut, x, y, x + size, y + size)
        self.box(cell, lower, x1, y1, x2, y2)
        self.box(cell, upper, x1, y1, x2, y2)

    def stack(self, cell, lower, upper, x1, y1, x2, y2):
        """Connect a box from one metal up to another through every layer between."""
        start, end = STACK.index(lower), STACK.index(upper)
        for index in range(start, end):
            self.cuts(cell, STACK[index], STACK[index + 1], x1, y1, x2, y2)

    def place(self, parent, child, x, y, mirror=False, rotate=0):
        """Place a cell with its origin at x, y um."""
        transform = db.Trans(rotate // 90, mirror, grid(x), grid(y))
        parent.insert(db.CellInstArray(child.cell_index(), transform))
        return transform

    # generated MOSFETs
    def channels(self, key):
        """Return the x centres of a generated MOSFET's source and drain strips, left to right."""
        strips = [b for b in self.shapes_of(self.devices[key], "m1") if b.height() > b.width()]
        return sorted(b.center().x for b in strips)

    def gate_pads(self, key):
        """Return the centres of a generated MOSFET's gate contacts, as (x, y)."""
        pads = [b for b in self.shapes_of(self.devices[key], "m1") if b.height() < b.width()]
        return sorted((b.center().x, b.center().y) for b in pads)

    def join_channels(self, cell, key, x, y, even_y, odd_y):
        """Tie alternate strips together on metal 2, even ones at even_y and odd ones at odd_y."""
        xs = [x + strip for strip in self.channels(key)]
        for index, strip in enumerate(xs):
            level = y + (even_y if index % 2 == 0 else odd_y)
            self.cuts(cell, "m1", "m2", strip - 0.16, level - 0.16, strip + 0.16, level + 0.16)
        for level, group in ((even_y, xs[0::2]), (odd_y, xs[1::2])):
            if group:
                self.box(cell, "m2", group[0] - 0.16, y + level - 0.3, group[-1] + 0.16, y + level + 0.3)
        return xs

    def join_gates(self, cell, key, x, y, side):
        """Tie every gate contact on metal 1 round one side (x of the joining strip, relative)."""
        pads = self.gate_pads(key)
        for top in (True, False):
            row = [p for p in pads if (p[1] > 0) == top]
            if row:
                level = row[0][1]
                self.box(cell, "m1", x + min(side, row[0][0] - 0.145), y + level - 0.115,
                         x + max(side, row[-1][0] + 0.145), y + level + 0.115)
        levels = [p[1] for p in pads]
        self.box(cell, "m1", x + side - 0.075, y + min(levels) - 0.115, x + side + 0.075, y + max(levels) + 0.115)


    def place_mosfet(self, cell, key, left, y, rail, reach, drain_x=None):
        """Place a MOSFET by its left edge, tie it to a rail, run gate and drain to y = reach; return their x."""
        device = self.devices[key]
        box = device.dbbox()
        x = left - box.left
        self.place(cell, device, x, y)
        toward_rail = 1 if rail > y else -1

        # run the joined gates to reach
        side = box.left + 0.245
        self.join_gates(cell, key, x, y, side)
        near = min(p[1] for p in self.gate_pads(key)) if toward_rail > 0 else max(p[1] for p in self.gate_pads(key))
        self.box(cell, "m1", x + side - 0.075, y + near, x + side + 0.075, reach)

        # tie the sources to the rail
        strips = self.channels(key)
        if len(strips) == 2:
            ring_side = min((b for b in self.shapes_of(device, "tap") if b.height() > b.width()), key=lambda b: b.left)
            self.box(cell, "li", x + ring_side.left, y - 0.085, x + strips[0] + 0.085, y + 0.085)
            drain, level = x + strips[1], 0.0
            self.cuts(cell, "m1", "m2", drain - 0.16, y - 0.16, drain + 0.16, y + 0.16)
        else:
            height = min(b.height() for b in self.shapes_of(device, "m1") if b.height() > b.width())
            level = -toward_rail * min(1.5, height / 2 - 0.5)
            xs = self.join_channels(cell, key, x, y, -level, level)
            self.box(cell, "m2", xs[0] - 0.16, y - level, xs[-1] + 0.16, rail)
            drain = xs[1]

        # run the drain to reach
        drain_x = drain if drain_x is None else drain_x
        self.box(cell, "m2", min(drain, drain_x) - 0.16, y + level - 0.16, max(drain, drain_x) + 0.16, y + level + 0.16)
        self.box(cell, "m2", drain_x - 0.16, y + level, drain_x + 0.16, reach)

        # tie the ring's rail side to the rail
        ring = max(self.shapes_of(device, "tap"), key=lambda b: toward_rail * b.center().y)
        middle = y + ring.center().y
        self.cuts(cell, "li", "m1", x + ring.left, middle - 0.145, x + ring.right, middle + 0.145)
        self.box(cell, "m1", x + ring.left, middle, x + ring.right, rail)
        return x + side, drain_x


def wire(d, cell, layer, points, half=0.2):
    """Draw a Manhattan path through the points, half its width either side."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        d.box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def drop(d, cell, lower, upper, x, y):
    """Connect two metals at one point."""
    d.stack(cell, lower, upper, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
