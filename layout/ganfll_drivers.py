# Layout of the switch and clock drivers (ganfll_drivers), drawn from the kit's PCells with sizes read from the schematic

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(os.environ.get("GANFLL_ROOT", os.getcwd()))
SCHEMATIC = ROOT / "ip" / "ganfll_drivers.spice"
OUTPUT = Path(os.environ.get("GANFLL_DRIVERS_LAYOUT", ROOT / "build" / "layout" / "ganfll_drivers.gds"))

# SG13G2 layers
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
LABEL = {level: (layer[0], 25) for level, layer in METAL.items()}

VIA_SIZE = 0.19
PAD = {1: (0.30, 0.36), 2: (0.40, 0.40), 3: (0.40, 0.40), 4: (0.40, 0.40)}
WIRE = 0.30
LANE_WIDTH = 0.40
TRACK_PITCH = 0.80
POWER_WIDTH = 1.0
DEVICE_GAP = 0.8
POWER = ("VSS", "VDD")


def fail(message):
    # KLayout ends a script that raises SystemExit with status 0, so leave through sys.exit(1)
    print(f"ganfll_drivers layout: {message}", file=sys.stderr)
    sys.exit(1)


# schematic

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def read_schematic(path):
    """Ports and transistors of the drivers' subcircuit, sizes in um."""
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
        if words[0].lower() == ".subckt" and words[1] == "ganfll_drivers":
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            if len(words) < 6 or words[5] not in MODELS:
                fail(f"{words[0]} is not an sg13_lv transistor")
            parameters = {}
            for word in words[6:]:
                key, value = word.split("=")
                parameters[key] = float(value[:-1]) if value.endswith("u") else float(value)
            devices[words[0].lower()] = (words[5], words[1:5], parameters)
    if not devices or not ports:
        fail(f"no ganfll_drivers subcircuit in {path}")
    return ports, devices


PORTS, DEVICES = read_schematic(SCHEMATIC)


# drawing

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ganfll_drivers")
pcells = {}
drawn = set()


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{snap(value):.3f}u"


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    top.shapes(layout.layer(*layer)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            fail(f"the kit has no PCell {name}")
        pcells[key] = cell
    return pcells[key]


def place(cell, x, y, mirror=False):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, 0.0, mirror, snap(x), snap(y))))


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    region.merge()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda b: (b.left, b.bottom))


def via(x, y, lower, upper):
    """Single vias from metal level lower up to upper, with a pad on every metal between."""
    x, y = snap(x), snap(y)
    for level in range(lower, upper + 1):
        width, height = PAD[level]
        box(METAL[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for level in range(lower, upper):
        half = VIA_SIZE / 2
        box(VIA[level], x - half, y - half, x + half, y + half)


def hline(level, x0, x1, y, width=WIRE):
    x0, x1 = sorted((x0, x1))
    box(METAL[level], x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vline(level, x, y0, y1, width=WIRE):
    y0, y1 = sorted((y0, y1))
    box(METAL[level], x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def label(level, text, x, y):
    top.shapes(layout.layer(*LABEL[level])).insert(db.DText(text, snap(x), snap(y)))


class Pin:
    """The end of a device's stub that faces the channel: M2 from the NMOS row, M4 from the PMOS row."""

    def __init__(self, net, x, y, level=2):
        self.net, self.x, self.y, self.level = net, x, y, level


# transistors, as in the front end's row

def device_cell(name):
    model, _, parameters = DEVICES[name]
    kind = "nmos" if model.endswith("nmos") else "pmos"
    return pcell(kind, w=um(parameters["w"]), l=um(parameters["l"]), ng=int(parameters.get("ng", 1)))


def mos(name, x, base, mirror):
    """One transistor with gate, source and drain on M2 stubs that all point the same way.

    Unmirrored (the NMOS row) the stubs end above the device, mirrored (the PMOS row) below it.
    The left edge is at x. Returns the pins and the right edge.
    """
    _, nodes, _ = DEVICES[name]
    drawn.add(name)
    drain, gate, source, _ = nodes
    cell = device_cell(name)
    active = boxes(cell, ACTIV)[0]
    strips = boxes(cell, METAL[1])
    fingers = [b for b in boxes(cell, GATPOLY) if b.height() > active.height()]
    left_x, right_x = active.left - 0.55, active.right + 0.55
    x0 = snap(x - (left_x - 0.15))
    sign = -1.0 if mirror else 1.0
    origin = snap(base + (active.top + 3.0 if mirror else 1.2))

    def y(local):
        return origin + sign * local

    def rect(layer, a, b, c, d):
        box(layer, x0 + a, y(b), x0 + c, y(d))

    place(cell, x0, origin, mirror)

    # gate
    bar = active.top + 0.30
    gate_x = (min(f.left for f in fingers) + max(f.right for f in fingers)) / 2
    for finger in fingers:
        rect(GATPOLY, finger.left, finger.top - 0.01, finger.right, bar + 0.01)
    rect(GATPOLY, min(min(f.left for f in fingers), gate_x - 0.18), bar,
         max(max(f.right for f in fingers), gate_x + 0.18), bar + 0.36)
    contact = bar + 0.18
    rect(CONT, gate_x - 0.08, contact - 0.08, gate_x + 0.08, contact + 0.08)
    rect(METAL[1], gate_x - 0.15, contact - 0.20, gate_x + 0.15, contact + 0.20)
    via(x0 + gate_x, y(contact), 1, 2)
    stub_top = contact + 0.55
    rect(METAL[2], gate_x - 0.15, contact, gate_x + 0.15, stub_top)

    # sources to the lower M2 bar, drains to the upper one, both turning up beside the device
    sources, drains = strips[0::2], strips[1::2]
    for strip, reach, pad in [(s, 1.25, 1.05) for s in sources] + [(d, 0.50, 0.30) for d in drains]:
        center = strip.center().x
        rect(METAL[1], center - 0.08, active.bottom - reach, center + 0.08, strip.bottom + 0.01)
        rect(METAL[1], center - 0.15, active.bottom - reach, center + 0.15, active.bottom - reach + 0.40)
        via(x0 + center, y(active.bottom - pad), 1, 2)
    rect(METAL[2], left_x - 0.15, active.bottom - 1.2, sources[-1].center().x + 0.15, active.bottom - 0.9)
    rect(METAL[2], drains[0].center().x - 0.15, active.bottom - 0.45, right_x + 0.15, active.bottom - 0.15)
    rect(METAL[2], left_x - 0.15, active.bottom - 1.2, left_x + 0.15, stub_top)
    rect(METAL[2], right_x - 0.15, active.bottom - 0.45, right_x + 0.15, stub_top)
    pins = [Pin(source, x0 + left_x, y(stub_top)), Pin(gate, x0 + gate_x, y(stub_top)),
            Pin(drain, x0 + right_x, y(stub_top))]
    return pins, x0 + right_x + 0.15


def tap(kind, x, base):
    """A substrate (ptap1) or well (ntap1) tie, 1 um square, with an M2 pad on its supply."""
    x, base = snap(x), snap(base)
    place(pcell(kind, w="1u", l="1u"), x + 0.3, base + 1.2)
    via(x + 0.8, base + 1.7, 1, 2)
    return [Pin("VSS" if kind == "ptap1" else "VDD", x + 0.8, base + 1.7)], x + 1.6


def width(entry):
    """Width that a row entry takes, without drawing it."""
    if entry in ("ptap1", "ntap1"):
        return 1.6
    return boxes(device_cell(entry), ACTIV)[0].width() + 1.4


# channel

def lanes(order, bottom):
    """Height of each lane of the channel, bottom up. Nets that share a lane must not overlap in x."""
    found, level = {}, bottom
    for lane in order:
        size = POWER_WIDTH if any(net in POWER for net in lane) else LANE_WIDTH
        level += size / 2
        for net in lane:
            if net in found:
                fail(f"net {net} has two lanes")
            found[net] = level
        level += size / 2 + TRACK_PITCH - LANE_WIDTH
    return found, level


def route(pins, lane_y):
    """Stubs from below on M2 and from above on M4 onto their lanes. Returns each net's pin positions."""
    spans, stubs = {}, {}
    for pin in pins:
        if pin.net not in lane_y:
            fail(f"no lane for net {pin.net}")
        y = lane_y[pin.net]
        vline(pin.level, pin.x, pin.y, y)
        via(pin.x, y, min(pin.level, 3), max(pin.level, 3))
        spans.setdefault(pin.net, []).append(pin.x)
        stubs[pin.net] = stubs.get(pin.net, 0.0) + abs(pin.y - y)
    unused = [net for net in lane_y if net not in spans]
    if unused:
        fail("lanes with nothing on them: " + " ".join(unused))
    return spans, stubs


def tracks(spans, lane_y, order):
    """One M3 track for each net, after a check that the nets of a lane keep apart."""
    for lane in order:
        reach = sorted((min(spans[net]), max(spans[net]), net) for net in lane)
        for (_, right, net), (left, _, following) in zip(reach, reach[1:]):
            if left - right < 0.7:
                fail(f"{net} and {following} overlap on one lane")
    for net, xs in spans.items():
        hline(3, min(xs), max(xs), lane_y[net], POWER_WIDTH if net in POWER else LANE_WIDTH)


# floorplan: one row of columns, each PMOS over its NMOS, with the channel between the two

def pair(name, parts=("",)):
    return [f"{name}p{part}" for part in parts], [f"{name}n{part}" for part in parts]


TAPS = (["ntap1"], ["ptap1"])
COLUMNS = (
    [TAPS]
    + [pair(f"xck{stage}") for stage in (4, 3, 2)]
    + [TAPS]
    + [pair("xck1"), pair("xfck0"), pair("xfcks"), pair("xfck1"), pair("xfck2"), pair("xfck3")]
    + [pair("xfm1"), pair("xfm4"), pair("xfm2", "ab"), pair("xfm3")]
    + [TAPS]
    + [pair("xfs1"), pair("xfs4"), pair("xfs2"), pair("xfs3", "ab")]
    + [TAPS]
    + [pair("xdis1"), pair("xtg"), pair("xdis2"), pair("xdisb3"), pair("xdis3"), pair("xdisb4"), pair("xdis4")]
    + [TAPS]
    + [pair("xena1"), pair("xena2"), pair("xrst1"), pair("xrst2"), pair("xrst")]
    + [TAPS]
    + [pair(f"x{name}{stage}") for name in ("smp", "int", "clp", "rng") for stage in (1, 2)]
    + [TAPS]
)

column_x, x = [], 0.0
for upper, lower in COLUMNS:
    column_x.append(x)
    extent = max(sum(width(entry) for entry in entries) + DEVICE_GAP * (len(entries) - 1)
                 for entries in (upper, lower))
    x += extent + DEVICE_GAP
row_right = x - DEVICE_GAP

# NMOS row, stubs up, every active's top on one line so that the stubs start level
NMOS_TOP = max(boxes(device_cell(entry), ACTIV)[0].top for _, lower in COLUMNS for entry in lower if entry in DEVICES)
pins = []
for (_, lower), x in zip(COLUMNS, column_x):
    for entry in lower:
        if entry == "ptap1":
            found, right = tap(entry, x, 0.0)
        else:
            found, right = mos(entry, x, NMOS_TOP - boxes(device_cell(entry), ACTIV)[0].top, mirror=False)
        pins += found
        x = right + DEVICE_GAP

# Seven lanes, as many as the nets that cross the master's NOR gate. The order was chosen on the
# extraction at typical, because the discharge window hangs on how CKP couples into the latch. CKP runs
# beside MASTER and Q, and its kick into MASTER at the capture edge offsets the extra load on MASTERB.
# With CKP beside MASTERB instead, the window moved 49 ps/V.
CHANNEL = [
    ["VSS"],
    ["CLK", "CK1", "CKN", "SLAVEFB", "D1", "D3", "EN", "RST1", "SMPB", "INTB", "CLAMPB", "RNGB"],
    ["CK3", "CKI", "CKP", "Q", "D2", "ENA", "RST2", "SMP", "INT", "CLAMP", "RNG"],
    ["CKL", "CK0", "MASTER", "SLAVE", "SLAVEP", "D2B", "D3B", "LRST", "LSMP", "LINT", "LCLAMP", "LRNG"],
    ["CKS", "LDIS", "MASTERFB", "DISB", "DIS", "RSTB"],
    ["MASTERP"],
    ["MASTERB"],
    ["ENAN"],
    ["VDD"],
]
lane_y, channel_top = lanes(CHANNEL, max(pin.y for pin in pins) + 0.8)

# PMOS row, mirrored so its stubs point down, then up to M4 over the channel. The vias sit half a
# micron below the stub's end, since a pad right under the gate contact's pad leaves an M2 notch.
MIRRORED_PIN = 1.97
DROP = 0.5
upper_base = channel_top + 0.5 + DROP - MIRRORED_PIN
wells = []
for (upper, _), x in zip(COLUMNS, column_x):
    for entry in upper:
        if entry == "ntap1":
            found, right = tap(entry, x, upper_base + 1.8)
        else:
            found, right = mos(entry, x, upper_base, mirror=True)
            wells.append(right)
        for pin in found:
            vline(2, pin.x, pin.y, upper_base + MIRRORED_PIN - DROP)
            pin.y = upper_base + MIRRORED_PIN - DROP
            via(pin.x, pin.y, 2, 4)
            pin.level = 4
        pins += found
        x = right + DEVICE_GAP
upper_top = max(shape.bbox().top for shape in top.each_shape(layout.layer(*METAL[2]))) * layout.dbu
box(NWELL, -0.9, upper_base + 2.2, row_right + 0.9, upper_top + 0.2)

spans, stubs = route(pins, lane_y)

# The DIS and DISB chains split at D1. Each stage's shorter net gets its track drawn on past its
# last pin, so both outputs see the same length of wire from Q.
MATCHED = (("D2", "D2B"), ("D3", "D3B"), ("DIS", "DISB"))
EXTEND_LEFT = ("D2B",)
drawn_length = {}
for net, xs in spans.items():
    drawn_length[net] = max(xs) - min(xs) + stubs[net]
for pair_nets in MATCHED:
    longer = max(pair_nets, key=drawn_length.get)
    for net in pair_nets:
        extra = drawn_length[longer] - drawn_length[net]
        if extra > 0.0:
            spans[net].append(min(spans[net]) - extra if net in EXTEND_LEFT else max(spans[net]) + extra)
            drawn_length[net] += extra
tracks(spans, lane_y, CHANNEL)


# labels: every port, and the latch nodes that the benches set before a run

PROBED = ("MASTER", "MASTERB", "SLAVE", "Q")
for net in PORTS + list(PROBED):
    if net not in spans:
        fail(f"port {net} has no track to label")
    label(3, net, min(spans[net]), lane_y[net])

missing = sorted(set(DEVICES) - drawn)
if missing:
    fail("not drawn: " + " ".join(missing))

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
extent = top.dbbox()
print(f"ganfll_drivers: {len(drawn)} devices, {extent.width():.1f} x {extent.height():.1f} um, written to {OUTPUT}")
for pair_nets in MATCHED:
    print("  " + ", ".join(f"{net} {drawn_length[net]:.2f} um" for net in pair_nets))
