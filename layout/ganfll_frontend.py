# Layout of the RC front end (ganfll_frontend), drawn from the kit's PCells with sizes read from the schematic

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(os.environ.get("GANFLL_ROOT", os.getcwd()))
sys.path.insert(0, str(ROOT / "layout"))

import sheet  # noqa: E402
from sheet import (ACTIV, CONT, GATPOLY, LABEL, LANE_WIDTH, METAL, NWELL, PAD, POWER, POWER_WIDTH,  # noqa: E402,F401
                   TRACK_PITCH, VIA, VIA_SIZE, WIRE, Pin, snap, um)

SCHEMATIC = ROOT / "ip" / "ganfll_frontend.spice"
OUTPUT = Path(os.environ.get("GANFLL_LAYOUT", ROOT / "build" / "layout" / "ganfll_frontend.gds"))

PIN_PAD = (8, 2)
DEVICE_GAP = 0.8
TOP_WIDTH = 1.7


# schematic

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim")


def fail(message):
    sheet.fail("ganfll_frontend", message)


PORTS, DEVICES = sheet.read_schematic(SCHEMATIC, "ganfll_frontend", MODELS)


def chain(prefix):
    """Series units prefix1, prefix2 ... as (name, model, nodes, parameters), or one device."""
    if prefix in DEVICES:
        return [(prefix, *DEVICES[prefix])]
    units = []
    while f"{prefix}{len(units) + 1}" in DEVICES:
        name = f"{prefix}{len(units) + 1}"
        units.append((name, *DEVICES[name]))
    if not units:
        fail(f"no device {prefix} or {prefix}1.. in the schematic")
    for (_, _, nodes, _), (_, _, following, _) in zip(units, units[1:]):
        if nodes[1] != following[0]:
            fail(f"{prefix}: units are not in series")
    return units


# drawing

drawing = sheet.Sheet("ganfll_frontend")
layout, top = drawing.layout, drawing.top
box, pcell, place, boxes, via = drawing.box, drawing.pcell, drawing.place, drawing.boxes, drawing.via
hline, vline, label = drawing.hline, drawing.vline, drawing.label
drawn = set()


# transistors

def mos(name, x, base=0.0, mirror=False, down=()):
    """One transistor with its gate, source and drain on M2 stubs, left edge at x, bottom at base.

    The gate contact sits on a poly bar above the fingers. Sources go down to the lower M2 bar and
    drains to the upper one, and both turn up beside the device. A mirrored device has its gate
    at the bottom, and its source and drain at the top, or beside it down to the bottom for the
    nets named in down.
    """
    model, nodes, parameters = DEVICES[name]
    drawn.add(name)
    drain, gate, source, _ = nodes
    kind = "nmos" if model.endswith("nmos") else "pmos"
    cell = pcell(kind, w=um(parameters["w"]), l=um(parameters["l"]), ng=int(parameters.get("ng", 1)))
    device = drawing.transistor(cell, x, base, mirror)
    active, left_x, right_x, x0 = device.active, device.left_x, device.right_x, device.x0
    gate_x, bar, stub_top, y, rect = device.gate_x, device.bar, device.stub_top, device.y, device.rect
    if mirror:
        pins = [Pin(gate, x0 + gate_x, y(stub_top))]
        for net, side_x, bar in ((source, left_x, active.bottom - 1.05), (drain, right_x, active.bottom - 0.30)):
            if net in down:
                rect(METAL[2], side_x - 0.15, bar - 0.15, side_x + 0.15, stub_top)
                pins.append(Pin(net, x0 + side_x, y(stub_top)))
            else:
                rect(METAL[2], side_x - 0.15, active.bottom - 1.2, side_x + 0.15, bar + 0.15)
                pins.append(Pin(net, x0 + side_x, y(active.bottom - 1.05)))
    else:
        rect(METAL[2], left_x - 0.15, active.bottom - 1.2, left_x + 0.15, stub_top)
        rect(METAL[2], right_x - 0.15, active.bottom - 0.45, right_x + 0.15, stub_top)
        pins = [Pin(source, x0 + left_x, y(stub_top)), Pin(drain, x0 + right_x, y(stub_top)),
                Pin(gate, x0 + gate_x, y(stub_top))]
    well = None
    if kind == "pmos":
        well = db.DBox(x0 + active.left - 0.9, min(y(active.bottom - 1.4), y(bar + 0.5)),
                       x0 + active.right + 0.9, max(y(active.bottom - 1.4), y(bar + 0.5)))
    return pins, x0 + right_x + 0.15, well


def tap(kind, x, base=0.0, **_):
    """A substrate (ptap1) or well (ntap1) tie on a stub to its supply."""
    cell = pcell(kind, w="1u", l="1u")
    x, base = snap(x), snap(base)
    place(cell, x + 0.3, base + 1.2)
    via(x + 0.8, base + 1.7, 1, 2)
    net = "VSS" if kind == "ptap1" else "VDD"
    well = db.DBox(x - 0.3, base, x + 1.9, base + 3.0) if kind == "ntap1" else None
    return [Pin(net, x + 0.8, base + 1.7)], x + 1.6, well


def entry_width(entry):
    """Width that an entry of a device strip takes, without drawing it."""
    if entry in ("ptap1", "ntap1"):
        return 1.6
    model, _, parameters = DEVICES[entry.lstrip("~")]
    kind = "nmos" if model.endswith("nmos") else "pmos"
    cell = pcell(kind, w=um(parameters["w"]), l=um(parameters["l"]), ng=int(parameters.get("ng", 1)))
    return boxes(cell, ACTIV)[0].width() + 1.4


# resistors

def resistor_cell(model, length, segments=1):
    common = dict(w="1u", l=um(length), NumberOfSegments=segments, SegmentConnection="Serial", SegmentSpacing="2u")
    return pcell("rppd", b=0, **common) if model == "rppd" else pcell("rsil", **common)


def terminals(cell):
    """The two free end pads of a serial resistor PCell, left one first."""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL[1])))
    metal.merge()
    ends = []
    for pad in boxes(cell, PIN_PAD):
        point = pad.center().to_itype(layout.dbu)
        piece = next(polygon for polygon in metal.each() if polygon.bbox().contains(point))
        if piece.bbox().width() * layout.dbu < 1.5:
            ends.append(pad)
    if len(ends) != 2:
        fail(f"found {len(ends)} free ends on {cell.name}")
    return sorted(ends, key=lambda b: b.left)


RESISTOR_TOP = 4.5
PIN_Y = RESISTOR_TOP + 1.2


def resistor(prefix, x):
    """A series chain as one PCell of serial segments, top at RESISTOR_TOP, both ends on M2 stubs."""
    units = chain(prefix)
    lengths = {parameters["l"] for _, _, _, parameters in units}
    if len(lengths) != 1:
        fail(f"{prefix}: series units of unequal length")
    drawn.update(name for name, *_ in units)
    length = lengths.pop()
    cell = resistor_cell(units[0][1], length, len(units))
    x0 = snap(x + 1.1)
    base = snap(RESISTOR_TOP - length)
    place(cell, x0, base)
    first, last = terminals(cell)
    pins = []
    for pad, net, side in ((first, units[0][2][0], -1), (last, units[-1][2][1], 1)):
        px, py = x0 + pad.center().x, base + pad.center().y
        via(px, py, 1, 2)
        if pad.center().y > length / 2:
            vline(2, px, py, PIN_Y)
            pins.append(Pin(net, px, PIN_Y))
        else:
            side_x = px + side * 1.1
            hline(2, px, side_x, py)
            vline(2, side_x, py, PIN_Y)
            pins.append(Pin(net, side_x, PIN_Y))
    right = max(x0 + last.right + 1.2, max(p.x for p in pins) + 0.15)
    return pins, right, None


def divider(x):
    """R1 and R2's rppd units in one row, interleaved about a common centroid, dummies at both ends.

    Positions 1 to 23 hold the units, R2's at 4, 8, 12, 16 and 20. R1 runs from VDD at the top of
    position 1 to the tap at the top of position 23, turning at alternate ends. Neighbours are
    joined on M1, and a link over an R2 unit on M2 above (or below) the pads. R2 runs from the tap
    at position 20 to d5 at the bottom of position 4, linked on M3.
    """
    upper, lower = chain("xr1u"), chain("xr2pu")
    lengths = {parameters["l"] for _, _, _, parameters in upper + lower}
    if len(lengths) != 1 or len(upper) != 18 or len(lower) != 5:
        fail("the divider row needs 18 R1 and 5 R2 units of one length")
    drawn.update(name for name, *_ in upper + lower)
    length = lengths.pop()
    cell = resistor_cell("rppd", length)
    low_pad, high_pad = sorted(boxes(cell, PIN_PAD), key=lambda b: b.bottom)
    pitch = 2.0
    x0 = snap(x + 2.3)
    base = snap(RESISTOR_TOP - length)
    low_y, high_y = base + low_pad.center().y, base + high_pad.center().y
    positions = {"lower": [20, 16, 12, 8, 4]}
    positions["upper"] = [p for p in range(1, 24) if p not in positions["lower"]]
    center = lambda position: x0 + position * pitch + 0.5
    for position in range(25):
        place(cell, x0 + position * pitch, base)

    # R1, alternating ends
    chain_positions = positions["upper"]
    for index, (a, b) in enumerate(zip(chain_positions, chain_positions[1:])):
        end_y, offset = (low_y, -0.8) if index % 2 == 0 else (high_y, 0.8)
        if b - a == 1:
            box(METAL[1], center(a) - 0.48, end_y - 0.15, center(b) + 0.48, end_y + 0.15)
        else:
            for position in (a, b):
                vline(1, center(position), end_y, end_y + offset)
                via(center(position), end_y + offset, 1, 2)
            hline(2, center(a), center(b), end_y + offset)

    # R2 on M3
    chain_positions = positions["lower"]
    for index, (a, b) in enumerate(zip(chain_positions, chain_positions[1:])):
        end_y = low_y if index % 2 == 0 else high_y
        for position in (a, b):
            via(center(position), end_y, 1, 3)
        hline(3, center(a), center(b), end_y)

    pins = []
    # VDD and the tap at the top
    via(center(1), high_y, 1, 2)
    vline(2, center(1), high_y, PIN_Y)
    pins.append(Pin("VDD", center(1), PIN_Y))
    via(center(23), high_y, 1, 3)
    via(center(20), high_y, 1, 3)
    hline(3, center(20), center(23), high_y)
    vline(2, center(23), high_y, PIN_Y)
    pins.append(Pin("tap", center(23), PIN_Y))
    # d5 leaves at the bottom of position 4, on M3 past the left dummy
    d5_x = x0 - 1.5
    via(center(4), low_y, 1, 3)
    hline(3, d5_x, center(4), low_y)
    via(d5_x, low_y, 2, 3)
    vline(2, d5_x, low_y, PIN_Y)
    pins.append(Pin("d5", d5_x, PIN_Y))
    # dummies, both ends on VSS
    for position in (0, 24):
        via(center(position), low_y, 1, 2)
        via(center(position), high_y, 1, 2)
        vline(2, center(position), low_y, PIN_Y)
        pins.append(Pin("VSS", center(position), PIN_Y))
    return pins, x0 + 24 * pitch + 1.6, None


# device strips and their channels

def strip(entries, x, base=0.0, down=None):
    """Devices and ties left to right from x, with one NWell over each run of PMOS and ntap1 ties.

    With down given, every transistor is mirrored, and only the nets in down leave at the bottom.
    """
    pins, wells, mirrored = [], [], []
    for entry in entries:
        if entry == "gap":
            x += 2.0
            continue
        if entry in ("ptap1", "ntap1"):
            found, right, well = tap(entry, x, base)
        elif entry == "divider":
            found, right, well = divider(x)
        elif entry.startswith("~"):
            found, right, well = mos(entry[1:], x, base, mirror=True)
            mirrored.append(found)
        elif down is not None and not entry.startswith("xr") and entry != "divider":
            found, right, well = mos(entry, x, base, mirror=True, down=down)
        elif entry.startswith("xr"):
            found, right, well = resistor(entry, x)
        else:
            found, right, well = mos(entry, x, base)
        pins += found
        if well is not None:
            wells.append(well)
        x = right + DEVICE_GAP
    merged = []
    for well in wells:
        if merged and well.left - merged[-1].right < 1.0:
            merged[-1] = merged[-1] + well
        else:
            merged.append(well)
    for well in merged:
        box(NWELL, well.left, min(well.bottom, base), well.right, max(well.top, base + 3.0))
    return pins, x - DEVICE_GAP, mirrored


def lanes(order, bottom):
    return sheet.lanes(order, bottom, "ganfll_frontend")


def route(pins, lane_y, reach_to=None):
    """Stubs from below on M2 and from above on M4 onto their lanes, then one M3 track for each net."""
    spans = {}
    for pin in pins:
        if pin.net not in lane_y:
            fail(f"no lane for net {pin.net}")
        y = lane_y[pin.net]
        if pin.level == 2:
            vline(2, pin.x, pin.y, y)
            via(pin.x, y, 2, 3)
        else:
            vline(4, pin.x, pin.y, y)
            via(pin.x, y, 3, 4)
        spans.setdefault(pin.net, []).append(pin.x)
    for net, x in (reach_to or {}).items():
        if net in lane_y:
            spans.setdefault(net, []).append(x)
            via(x, lane_y[net], 3, 4)
    for net, xs in spans.items():
        hline(3, min(xs), max(xs), lane_y[net], POWER_WIDTH if net in POWER else LANE_WIDTH)
    unused = [net for net in lane_y if net not in spans]
    if unused:
        fail("lanes with nothing on them: " + " ".join(unused))
    return spans




# the row under the array: TC switches and segments, divider, reset, R0, discharge, sampling

ROW = (
    ["ptap1"] + [f"{kind}{bit}" for bit in (3, 2) for kind in ("xmtp", "xmts", "xmtn")] + ["ptap1"]
    + [f"{kind}{bit}" for bit in (1, 0) for kind in ("xmtp", "xmts", "xmtn")] + ["xmen", "ptap1"]
    + ["ntap1"] + [f"xmtpp{bit}" for bit in (3, 2, 1, 0)] + ["ntap1"]
    + ["xrtp3", "xrts3u", "xrtp2", "xrts2u", "xrtp1", "xrts1u", "xrtp0", "xrts0u", "xr2su"]
    + ["divider"]
    + ["ntap1", "xmrst", "ntap1", "gap"]
    + ["xr0u", "gap"]
    + ["ptap1", "~xmdisdum", "~xmdis1", "~xmdis2", "ptap1", "ntap1", "~xmdismid", "ntap1"]
    + ["ptap1", "xmstp", "xmstpd", "xmsmp", "xmsmpd", "ptap1"]
)

row_pins, _, mirrored_pins = strip(ROW, 0.0)

# discharge gates leave at the bottom, away from c0 and the tap
gate_lines = {}
for pins in mirrored_pins:
    gate = pins[0]
    gate_lines.setdefault(gate.net, []).append(gate)
    row_pins.remove(gate)
for index, (net, gates) in enumerate(sorted(gate_lines.items())):
    line_y = -1.0 - 1.0 * index
    for gate in gates:
        vline(2, gate.x, gate.y, line_y)
        via(gate.x, line_y, 2, 3)
    hline(3, min(g.x for g in gates) - 1.0, max(g.x for g in gates), line_y)
    label(3, net, min(g.x for g in gates) - 0.9, line_y)

# c0 and the tap are the top tracks, over VDD, so no switched line runs beside them.
CHANNEL = (
    [["VSS"], ["ENA"], ["d0"], ["d1"], ["d2"], ["d3"], ["d4"], ["d5"]]
    + [[f"TC{bit}"] for bit in range(4)] + [[f"tcb{bit}"] for bit in range(4)]
    + [[f"tp{bit}"] for bit in range(4)] + [[f"ts{bit}"] for bit in range(4)]
    + [["SMP"], ["SMPB"], ["SC0"], ["STAP"], ["RSTB"], ["dmid"], ["r0b"], ["VDD"], ["c0"], ["tap"]]
)
channel_y, channel_top = lanes(CHANNEL, max(pin.y for pin in row_pins) + 1.2)


# capacitor array above the row

C0_GAP = 2.2
FINE_GAP = 2.6
SLOT_GAP = 3.0


# Metal finger capacitor from c0 to sfix, switched in with the fixed copies. It gives the slow range
# four times the fast range's wiring capacitance, which the MIM corners do not scale, so
# T_slow/T_fast holds over the MIM corner. It is wiring, so only the extraction has it.
MOM = "mom"
MOM_FINGERS = 54
MOM_LAYERS = (2, 3, 4)
FINGER_WIDTH = 0.20
FINGER_SPACE = 0.21
FINGER_END_GAP = 0.30
MOM_BUS = 0.40


def mom_width():
    return MOM_FINGERS * (FINGER_WIDTH + FINGER_SPACE) - FINGER_SPACE


def cap_size(name):
    if name == MOM:
        height = cap_size("xsfixa")[1]
        return mom_width(), height, ("c0", "sfix")
    model, nodes, parameters = DEVICES[name]
    if model != "cap_cmim":
        fail(f"{name} is not a cap_cmim")
    return parameters["w"], parameters["l"], nodes


def draw_mom(x, y, height):
    """Fingers of c0 (from the top bus) and sfix (from the bottom bus) on every level of MOM_LAYERS.

    Returns the centres of the bottom bus, on M3, and of the top bus.
    """
    width = mom_width()
    bottom_y, top_y = y - 0.30, y + height - MOM_BUS / 2
    drawing.comb(x, bottom_y, top_y, MOM_LAYERS, MOM_FINGERS, MOM_BUS, FINGER_WIDTH, FINGER_SPACE, FINGER_END_GAP)
    for level in MOM_LAYERS[:-1]:
        half = VIA_SIZE[level] / 2
        for bus_y in (bottom_y, top_y):
            for index in range(int(width // 1.0)):
                via_x = x + 0.5 + index * 1.0
                box(VIA[level], via_x - half, bus_y - half, via_x + half, bus_y + half)
    # c0 up to the row's TopMetal1 sheet
    for index in range(4):
        via(x + 1.0 + index * (width - 2.0) / 3, top_y, MOM_LAYERS[-1], 6)
    return (x + width / 2, bottom_y), (x + width / 2, top_y)


def cap_pitch(name, shared_top):
    w = cap_size(name)[0]
    return w + C0_GAP if shared_top else max(w, TOP_WIDTH) + FINE_GAP


# A group is a set of caps over the switches that serve them. In a c0 group the fast-range halves sit
# between the copies (copy, half, copy, half, copy), so both have one centroid in x and all caps one
# centre line in y.
def coarse(bit):
    caps = [f"xsc{bit}a", f"xcc{bit}a", f"xsc{bit}b", f"xcc{bit}b", f"xsc{bit}c"]
    switches = ["ptap1", f"xmc{bit}", f"xmcg{bit}", f"xmscg{bit}", f"xmsc{bit}", "ptap1",
                "ntap1", f"xmcp{bit}", f"xmcr{bit}", f"xmscr{bit}", f"xmscp{bit}", "ntap1"]
    return caps, switches


FIXED = (["xsfixa", "xcfixa", "xsfixb", "xcfixb", "xsfixc"],
         ["ptap1", "xms", "xmsg", "ptap1", "ntap1", "xmsr", "xmsp", "xmpre", "ntap1"])


def fine(bit):
    return [f"xcf{bit}"], ["ntap1", f"xmf{bit}"]


def slow_fine(bit):
    return [f"xsf{bit}{copy}" for copy in "abc"], ["ntap1", f"xmsfb{bit}"]


FINE_ROW = ([fine(bit) for bit in range(6)]
            + [(["xcfine"], ["ntap1", "xmfrst"]), (["xcsera", "xcserb"], []),
               ([], ["ptap1"] + [f"xmfin{bit}" for bit in range(6)] + ["ptap1", "ntap1"]
                + [f"xmfip{bit}" for bit in range(6)] + ["ntap1"])])
SLOW_FINE_ROW = ([slow_fine(bit) for bit in range(6)]
                 + [([f"xsfine{copy}" for copy in "abc"], ["ntap1", "xmsfg", "xmsfrst"]),
                    (["xssera", "xsserb", "xsserc"], ["ntap1", "xmsf", "ntap1", "ptap1", "xmsfn", "ptap1"])])

# lanes under each row carry the driven nets
ROWS = [
    ([([MOM], []), FIXED, (["xcpre"], [])], True, [["VSS"], ["VDD"], ["RNG"], ["RSTB"], ["sm"]]),
    ([coarse(5)], True, [["VSS"], ["VDD"], ["RNG"], ["FT11"], ["cm5"], ["scm5"]]),
    ([coarse(4), coarse(3)], True, [["VSS"], ["VDD"], ["RNG"], ["FT10"], ["FT9"], ["cm4", "cm3"], ["scm4", "scm3"]]),
    ([coarse(2), coarse(1), coarse(0)], True,
     [["VSS"], ["VDD"], ["RNG"], ["FT8"], ["FT7"], ["FT6"], ["cm2", "cm1", "cm0"], ["scm2", "scm1", "scm0"]]),
    (FINE_ROW, False, [["VSS"], ["VDD"], ["RSTB"]] + [[f"FT{bit}"] for bit in range(6)]
     + [[f"ftb{bit}"] for bit in range(6)]),
    (SLOW_FINE_ROW, False, [["VSS"], ["VDD"], ["RNGB"], ["RSTB"]] + [[f"ftb{bit}"] for bit in range(6)]),
]


def slots(groups, shared_top):
    """Left edge, width, switch width and cap width of each group of a row, from x = 0."""
    found, x = [], 0.0
    for caps, switches in groups:
        devices = sum(entry_width(entry) for entry in switches) + DEVICE_GAP * max(0, len(switches) - 1)
        row = sum(cap_pitch(name, shared_top) for name in caps)
        size = max(devices, row)
        found.append((x, size, devices, row))
        x += size + SLOT_GAP
    return found, x - SLOT_GAP


ARRAY_WIDTH = max(slots(groups, shared)[1] for groups, shared, _ in ROWS)
SPINE_X = snap(min(pin.x for pin in row_pins if pin.net == "c0"))
ARRAY_RIGHT = SPINE_X - 5.0
ARRAY_LEFT = snap(ARRAY_RIGHT - ARRAY_WIDTH)
PRE_X = SPINE_X - 3.0
CORRIDOR = ["VSS", "VDD", "RSTB", "RNG", "RNGB"] + [f"FT{bit}" for bit in range(12)] + [f"ftb{bit}" for bit in range(6)]
corridor_x = {net: ARRAY_LEFT - 8.0 - 0.8 * index for index, net in enumerate(CORRIDOR)}
corridor_y, pre_y = {}, []


# Floating nets meet just over the switches, each on a level of its own: M4 for the lowest, M3 above.
LEVELS = {**{f"cb{bit}": 0 for bit in range(6)}, **{f"sb{bit}": 1 for bit in range(6)}, "sfix": 1,
          **{f"fc{bit}": 0 for bit in range(6)}, **{f"sft{bit}": 0 for bit in range(6)}, "fs": 0,
          "f": 1, "fs2": 1, "sfm": 2, "pre": 2, "c0": 3}
LEVEL_PITCH = 1.4


def array_row(groups, shared_top, order, bottom):
    """One row of the array: lanes of driven nets, the switches, their floating nets, then the caps.

    The switches are mirrored, so gates and driven nets leave downwards to the lanes and the
    floating nets upwards, straight to the caps. Returns the row's top.
    """
    found, row_width = slots(groups, shared_top)
    start = ARRAY_RIGHT - row_width
    lane_y, lanes_top = lanes(order, bottom)
    pins = []
    for (caps, switches), (left, size, devices, _) in zip(groups, found):
        if switches:
            pins += strip(switches, start + left + (size - devices) / 2, lanes_top + 0.4, down=set(lane_y))[0]
    lane_pins = [pin for pin in pins if pin.net in lane_y]
    up = {}
    for pin in pins:
        if pin.net not in lane_y:
            if pin.net not in LEVELS:
                fail(f"no level for the floating net {pin.net}")
            up.setdefault(pin.net, []).append(pin)
    level_base = max(pin.y for pin in pins) + 0.6
    level_y = {net: level_base + LEVEL_PITCH * level for net, level in LEVELS.items()}
    line_y = level_base + LEVEL_PITCH * (max(LEVELS.values()) + 1)
    island_y = line_y + 1.0
    mim_bottom = island_y + 1.7 if not shared_top else line_y + 0.3

    points = {}
    c0_caps, sheet = [], []
    for (caps, _), (left, size, _, row) in zip(groups, found):
        if not caps:
            continue
        sizes = [cap_size(name) for name in caps]
        tallest = max(length for _, length, _ in sizes)
        center_y = mim_bottom + tallest / 2
        x = start + left + (size - row) / 2
        if not shared_top:
            x += max(0.0, TOP_WIDTH - sizes[0][0]) / 2
        for name, (w, length, (upper, lower)) in zip(caps, sizes):
            x = snap(x)
            mim_y = snap(center_y - length / 2)
            if name == MOM:
                (bus_x, bus_y), _ = draw_mom(x, mim_y, length)
                c0_caps.append((x, mim_y, x + w, mim_y + length))
                points.setdefault(lower, []).append((snap(bus_x), bus_y, 3))
                x += cap_pitch(name, shared_top)
                continue
            drawn.add(name)
            middle = snap(x + w / 2)
            place(pcell("cmim", w=um(w), l=um(length)), x, mim_y)
            if upper == "c0":
                c0_caps.append((x, mim_y, x + w, mim_y + length))
                if length < tallest:
                    # a half: its plate is reached from above, so the copies' line can pass beneath
                    via(middle, mim_y + length + 0.3, 4, 5)
                    points.setdefault(lower, []).append((middle, mim_y + length + 0.3, 4))
                else:
                    via(middle, mim_y - 0.3, 3, 5)
                    points.setdefault(lower, []).append((middle, mim_y - 0.3, 3))
            else:
                if lower != "VSS":
                    fail(f"{name}: a switched top plate needs its bottom plate on VSS")
                sheet.append((x, mim_y, x + w, mim_y + length))
                cover = max(w + 0.2, TOP_WIDTH) / 2
                box(METAL[6], middle - cover, mim_y - 0.1, middle + cover, mim_y + length + 0.1)
                box(METAL[6], middle - TOP_WIDTH / 2, island_y, middle + TOP_WIDTH / 2, mim_y + length / 2)
                via(middle, island_y, 4, 6)
                points.setdefault(upper, []).append((middle, island_y, 4))
            x += cap_pitch(name, shared_top)

    for net, found_points in points.items():
        # caps of a net joined where they sit, one drop from the middle of each such set
        sets = {}
        for px, py, layer in found_points:
            sets.setdefault((py, layer), []).append(px)
        for (height, layer), xs in sets.items():
            if len(xs) > 1:
                hline(layer, min(xs), max(xs), height)
            drop = xs[len(xs) // 2]
            if net in lane_y:
                lane_pins.append(Pin(net, drop, height, level=4))
                continue
            if net not in level_y:
                fail(f"no level for {net}")
            vline(4, drop, height, level_y[net])
            up.setdefault(net, []).append(Pin(net, drop, level_y[net], level=4))
    extend = {"pre": PRE_X, "c0": SPINE_X}
    for net, found_pins in up.items():
        target = level_y[net]
        layer = 4 if LEVELS[net] == 0 else 3
        xs = [pin.x for pin in found_pins]
        for pin in found_pins:
            if pin.level == 2:
                vline(2, pin.x, pin.y, target)
                via(pin.x, target, 2, layer)
            elif layer == 3:
                via(pin.x, target, 3, 4)
        if net in extend:
            xs.append(extend[net])
            if net == "pre":
                via(PRE_X, target, 3, 4)
                pre_y.append(target)
            else:
                via(SPINE_X, target, 3, 6)
        hline(layer, min(xs), max(xs), target)

    if sheet:
        # bottom plates of the switched caps share one M5 plate on VSS, tied down at its left end
        left = min(c[0] for c in sheet) - 0.6
        low = min(c[1] for c in sheet) - 0.6
        box(METAL[5], left - 1.4, low, max(c[2] for c in sheet) + 0.6, max(c[3] for c in sheet) + 0.6)
        via(left - 0.8, low + 0.5, 4, 5)
        lane_pins.append(Pin("VSS", left - 0.8, low + 0.5, level=4))
    if c0_caps:
        # the c0 caps of a row under one TopMetal1 sheet, with an arm out to the spine
        right = max(c[2] for c in c0_caps) + 0.1
        low, high = min(c[1] for c in c0_caps) - 0.1, max(c[3] for c in c0_caps) + 0.1
        box(METAL[6], min(c[0] for c in c0_caps) - 0.1, low, right, high)
        box(METAL[6], right - 0.1, (low + high) / 2 - 1.0, SPINE_X + 1.5, (low + high) / 2 + 1.0)
    reach = {net: corridor_x[net] for net in lane_y if net in corridor_x}
    route(lane_pins, lane_y, reach)
    for net, y in lane_y.items():
        if net in corridor_x:
            corridor_y.setdefault(net, []).append(y)
    return max(c[3] for c in c0_caps + sheet) + 0.7


ARRAY_BOTTOM = channel_top + 9.0
bottom = ARRAY_BOTTOM
for groups, shared_top, order in ROWS:
    bottom = array_row(groups, shared_top, order, bottom) + 1.5
array_top = bottom
vline(4, PRE_X, min(pre_y), max(pre_y))

# c0 spine on TopMetal1, down to the row's channel on M4
spine_bottom = ARRAY_BOTTOM - 3.5
box(METAL[6], SPINE_X - 1.5, spine_bottom - 0.85, SPINE_X + 1.5, array_top - 2.0)
via(SPINE_X, spine_bottom, 4, 6)
row_pins.append(Pin("c0", SPINE_X, spine_bottom, level=4))

# corridor of M4 lines beside the array; supplies and reset go on down to the row's channel
for net, x in corridor_x.items():
    levels = corridor_y.get(net)
    if not levels:
        fail(f"corridor net {net} reaches no row")
    if net in channel_y:
        row_pins.append(Pin(net, x, max(levels), level=4))
    else:
        vline(4, x, min(levels), max(levels))
        label(4, net, x, min(levels))


# dummy ring: shorted cmim units on one floating M5 and TopMetal1 frame

RING_UNIT = 5.0
ring_left = ARRAY_LEFT - 4.0 - RING_UNIT
ring_right = SPINE_X + 1.5 + 6.0 + RING_UNIT
ring_bottom = spine_bottom - 0.85 - 3.0 - RING_UNIT
ring_top = array_top + 1.0
dummy = pcell("cmim", w=um(RING_UNIT), l=um(RING_UNIT))


def ring_side(x0, y0, x1, y1, horizontal):
    span = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((span + 2.0) // (RING_UNIT + 2.0)))
    step = (span - RING_UNIT) / (count - 1) if count > 1 else 0.0
    for index in range(count):
        offset = index * step
        place(dummy, x0 + offset if horizontal else x0, y0 if horizontal else y0 + offset)


for x0, y0, x1, y1 in ((ring_left, ring_bottom, ring_right, ring_bottom + RING_UNIT),
                       (ring_left, ring_top, ring_right, ring_top + RING_UNIT),
                       (ring_left, ring_bottom, ring_left + RING_UNIT, ring_top + RING_UNIT),
                       (ring_right - RING_UNIT, ring_bottom, ring_right, ring_top + RING_UNIT)):
    box(METAL[5], x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6)
    box(METAL[6], x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
ring_side(ring_left, ring_bottom, ring_right, ring_bottom + RING_UNIT, True)
ring_side(ring_left, ring_top, ring_right, ring_top + RING_UNIT, True)
ring_side(ring_left, ring_bottom + RING_UNIT + 2.0, ring_left + RING_UNIT, ring_top - 2.0, False)
ring_side(ring_right - RING_UNIT, ring_bottom + RING_UNIT + 2.0, ring_right, ring_top - 2.0, False)
# one TopVia1 on a lip outside the ring shorts every dummy's plates
lip_y = (ring_bottom + ring_top) / 2
box(METAL[5], ring_left - 3.6, lip_y - 1.5, ring_left, lip_y + 1.5)
box(METAL[6], ring_left - 3.6, lip_y - 1.5, ring_left, lip_y + 1.5)
box(VIA[5], ring_left - 2.31, lip_y - 0.21, ring_left - 1.89, lip_y + 0.21)


# the row's channel

spans = route(row_pins, channel_y)
left_end = min(x for xs in spans.values() for x in xs)
right_end = max(x for xs in spans.values() for x in xs)
for net in POWER:
    hline(3, left_end, right_end, channel_y[net], POWER_WIDTH)


# labels: every port, and the inner nets that benches probe

PROBED = ("c0", "tap")
labelled = set(gate_lines) | {net for net in corridor_x if net not in channel_y}
for net in PORTS + list(PROBED):
    if net in labelled:
        continue
    if net not in spans:
        fail(f"port {net} has no track to label")
    xs = spans[net]
    label(3, net, max(xs) if net in ("SC0", "STAP") else min(xs), channel_y[net])
    labelled.add(net)
missing = sorted(set(PORTS) - labelled)
if missing:
    fail("ports with no label: " + " ".join(missing))

drawing.write(OUTPUT, DEVICES, drawn)
