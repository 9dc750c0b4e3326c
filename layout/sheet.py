# Drawing helpers of the layout scripts: SG13G2 layers, the kit's PCells and plain wiring on one top cell

import sys

import klayout.db as db

ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = {level: (layer[0], 25) for level, layer in METAL.items()}

# via and pad sizes with some room over the rules
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
PAD = {1: (0.30, 0.36), 2: (0.40, 0.40), 3: (0.40, 0.40), 4: (0.40, 0.40), 5: (1.0, 1.0), 6: (1.7, 1.7)}
WIRE = 0.30

# routing channels
LANE_WIDTH = 0.40
TRACK_PITCH = 0.80
POWER_WIDTH = 1.0
POWER = ("VSS", "VDD")


def fail(block, message):
    # KLayout ends a script that raises SystemExit with status 0, so leave through sys.exit(1)
    print(f"{block} layout: {message}", file=sys.stderr)
    sys.exit(1)


def read_schematic(path, block, models):
    """Ports and devices of one subcircuit: {name: (model, nodes, sizes in um)}."""
    joined = []
    for line in path.read_text().splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports, devices, inside = [], {}, False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == block:
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            found = [i for i, word in enumerate(words) if word in models]
            if len(found) != 1:
                fail(block, f"cannot read the model of {words[0]}")
            at = found[0]
            parameters = {}
            for word in words[at + 1:]:
                key, value = word.split("=")
                parameters[key] = float(value[:-1]) if value.endswith("u") else float(value)
            devices[words[0].lower()] = (words[at], words[1:at], parameters)
    if not devices or not ports:
        fail(block, f"no {block} subcircuit in {path}")
    return ports, devices


class Pin:
    """The end of a stub that a route picks up: net, position and metal level."""

    def __init__(self, net, x, y, level=2):
        self.net, self.x, self.y, self.level = net, x, y, level


def lanes(order, bottom, block):
    """Height of each lane of a channel, bottom up; an empty lane is a free track. Nets in one lane
    must not overlap in x."""
    found, level = {}, bottom
    for lane in order:
        if not lane:
            level += TRACK_PITCH
            continue
        size = POWER_WIDTH if any(net in POWER for net in lane) else LANE_WIDTH
        level += size / 2
        for net in lane:
            if net in found:
                fail(block, f"net {net} has two lanes in one channel")
            found[net] = level
        level += size / 2 + TRACK_PITCH - LANE_WIDTH
    return found, level


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{snap(value):.3f}u"


class Sheet:
    """The block's top cell in a new layout, with the kit's PCells placed on it and wires drawn."""

    def __init__(self, block):
        self.block = block
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(block)
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                fail(self.block, f"the kit has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, 0.0, mirror, snap(x), snap(y))))

    def boxes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer)))
        region.merge()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda b: (b.left, b.bottom))

    def via(self, x, y, lower, upper):
        """Single vias from metal level lower up to upper, with a pad on every metal between."""
        x, y = snap(x), snap(y)
        for level in range(lower, upper + 1):
            width, height = PAD[level]
            self.box(METAL[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for level in range(lower, upper):
            half = VIA_SIZE[level] / 2
            self.box(VIA[level], x - half, y - half, x + half, y + half)

    def hline(self, level, x0, x1, y, width=WIRE):
        x0, x1 = sorted((x0, x1))
        self.box(METAL[level], x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)

    def vline(self, level, x, y0, y1, width=WIRE):
        y0, y1 = sorted((y0, y1))
        self.box(METAL[level], x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)

    def label(self, level, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[level])).insert(db.DText(text, snap(x), snap(y)))

    def comb(self, x, bottom_y, top_y, levels, fingers, bus, finger, space, end_gap):
        """A metal finger capacitor: a bus at bottom_y and one at top_y on each level, and fingers from
        alternate buses that stop end_gap short of the other."""
        width = fingers * (finger + space) - space
        for level in levels:
            for bus_y in (bottom_y, top_y):
                self.box(METAL[level], x, bus_y - bus / 2, x + width, bus_y + bus / 2)
            for index in range(fingers):
                left = x + index * (finger + space)
                if index % 2:
                    self.box(METAL[level], left, bottom_y, left + finger, top_y - bus / 2 - end_gap)
                else:
                    self.box(METAL[level], left, bottom_y + bus / 2 + end_gap, left + finger, top_y)
        return width

    def write(self, output, devices, drawn):
        """Write the GDS once every device of the schematic is drawn."""
        missing = sorted(set(devices) - drawn)
        if missing:
            fail(self.block, "not drawn: " + " ".join(missing))
        output.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(output))
        extent = self.top.dbbox()
        print(f"{self.block}: {len(drawn)} devices, {extent.width():.1f} x {extent.height():.1f} um, written to {output}")

    def transistor(self, cell, x, base, mirror):
        """Place a PCell transistor with its left edge at x and draw what every row device shares: the
        gate contact on a poly bar above the fingers with its M2 stub, and the sources and drains on M1
        down to a lower and an upper M2 bar. A mirrored device is drawn upside down."""
        return Transistor(self, cell, x, base, mirror)


class Transistor:
    """A placed transistor in local coordinates, which run up from the device, or down if mirrored."""

    def __init__(self, sheet, cell, x, base, mirror):
        self.sheet = sheet
        self.active = active = sheet.boxes(cell, ACTIV)[0]
        strips = sheet.boxes(cell, METAL[1])
        fingers = [b for b in sheet.boxes(cell, GATPOLY) if b.height() > active.height()]
        self.left_x, self.right_x = active.left - 0.55, active.right + 0.55
        self.x0 = snap(x - (self.left_x - 0.15))
        self.sign = -1.0 if mirror else 1.0
        self.origin = snap(base + (active.top + 3.0 if mirror else 1.2))
        sheet.place(cell, self.x0, self.origin, mirror)

        # gate
        self.bar = bar = active.top + 0.30
        self.gate_x = gate_x = (min(f.left for f in fingers) + max(f.right for f in fingers)) / 2
        for finger in fingers:
            self.rect(GATPOLY, finger.left, finger.top - 0.01, finger.right, bar + 0.01)
        self.rect(GATPOLY, min(min(f.left for f in fingers), gate_x - 0.18), bar,
                  max(max(f.right for f in fingers), gate_x + 0.18), bar + 0.36)
        contact = bar + 0.18
        self.rect(CONT, gate_x - 0.08, contact - 0.08, gate_x + 0.08, contact + 0.08)
        self.rect(METAL[1], gate_x - 0.15, contact - 0.20, gate_x + 0.15, contact + 0.20)
        sheet.via(self.x0 + gate_x, self.y(contact), 1, 2)
        self.stub_top = contact + 0.55
        self.rect(METAL[2], gate_x - 0.15, contact, gate_x + 0.15, self.stub_top)

        # sources to the lower M2 bar, drains to the upper one
        self.sources, self.drains = strips[0::2], strips[1::2]
        for strip, reach, pad in [(s, 1.25, 1.05) for s in self.sources] + [(d, 0.50, 0.30) for d in self.drains]:
            center = strip.center().x
            self.rect(METAL[1], center - 0.08, active.bottom - reach, center + 0.08, strip.bottom + 0.01)
            self.rect(METAL[1], center - 0.15, active.bottom - reach, center + 0.15, active.bottom - reach + 0.40)
            sheet.via(self.x0 + center, self.y(active.bottom - pad), 1, 2)
        self.rect(METAL[2], self.left_x - 0.15, active.bottom - 1.2, self.sources[-1].center().x + 0.15,
                  active.bottom - 0.9)
        self.rect(METAL[2], self.drains[0].center().x - 0.15, active.bottom - 0.45, self.right_x + 0.15,
                  active.bottom - 0.15)

    def y(self, local):
        return self.origin + self.sign * local

    def rect(self, layer, a, b, c, d):
        self.sheet.box(layer, self.x0 + a, self.y(b), self.x0 + c, self.y(d))
