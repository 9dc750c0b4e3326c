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
