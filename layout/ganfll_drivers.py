# Layout of the switch and clock drivers (ganfll_drivers), drawn from the kit's PCells with sizes read from the schematic

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(os.environ.get("GANFLL_ROOT", os.getcwd()))
sys.path.insert(0, str(ROOT / "layout"))

import sheet  # noqa: E402
from sheet import (ACTIV, CONT, GATPOLY, LABEL, LANE_WIDTH, METAL, NWELL, PAD, POWER, POWER_WIDTH,  # noqa: E402,F401
                   TRACK_PITCH, VIA, VIA_SIZE, WIRE, Pin, snap, um)

SCHEMATIC = ROOT / "ip" / "ganfll_drivers.spice"
OUTPUT = Path(os.environ.get("GANFLL_DRIVERS_LAYOUT", ROOT / "build" / "layout" / "ganfll_drivers.gds"))

DEVICE_GAP = 0.8


# schematic

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def fail(message):
    sheet.fail("ganfll_drivers", message)


PORTS, DEVICES = sheet.read_schematic(SCHEMATIC, "ganfll_drivers", MODELS)


# drawing

drawing = sheet.Sheet("ganfll_drivers")
layout, top = drawing.layout, drawing.top
box, pcell, place, boxes, via = drawing.box, drawing.pcell, drawing.place, drawing.boxes, drawing.via
hline, vline, label = drawing.hline, drawing.vline, drawing.label
drawn = set()


# transistors, as in the front end's row

def device_cell(name):
    model, _, parameters = DEVICES[name]
    kind = "nmos" if model.endswith("nmos") else "pmos"
    return pcell(kind, w=um(parameters["w"]), l=um(parameters["l"]), ng=int(parameters.get("ng", 1)))


def mos(name, x, base, mirror, rail=None):
    """One transistor with gate, source and drain on M2 stubs that all point the same way.

    Unmirrored (the NMOS row) the stubs end above the device, mirrored (the PMOS row) below it.
    With a rail (its y) given, a source on a supply drops from its bar to the rail instead. The
    left edge is at x. Returns the pins and the right edge.
    """
    _, nodes, _ = DEVICES[name]
    drawn.add(name)
    drain, gate, source, _ = nodes
    cell = device_cell(name)
    device = drawing.transistor(cell, x, base, mirror)
    active, left_x, right_x, x0 = device.active, device.left_x, device.right_x, device.x0
    gate_x, stub_top, y, rect = device.gate_x, device.stub_top, device.y, device.rect
    rect(METAL[2], right_x - 0.15, active.bottom - 0.45, right_x + 0.15, stub_top)
    pins = [Pin(gate, x0 + gate_x, y(stub_top)), Pin(drain, x0 + right_x, y(stub_top))]
    if rail is not None and source in POWER:
        vline(2, x0 + left_x, y(active.bottom - 1.05), rail)
    else:
        rect(METAL[2], left_x - 0.15, active.bottom - 1.2, left_x + 0.15, stub_top)
        pins.append(Pin(source, x0 + left_x, y(stub_top)))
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
    return sheet.lanes(order, bottom, "ganfll_drivers")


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
    + [pair("xena1"), pair("xena2"), pair("xrst1"), pair("xrst2"), pair("xrst")]
    + [TAPS]
    + [pair(f"x{name}{stage}") for name in ("smp", "int", "clp", "rng") for stage in (1, 2)]
    + [TAPS]
    + [pair(f"xck{stage}") for stage in (4, 3, 2)]
    + [TAPS]
    + [pair("xck1"), pair("xfck0"), pair("xfcks"), pair("xfck1"), pair("xfck2"), pair("xfck3")]
    + [pair("xfm1"), pair("xfm4"), pair("xfm2", "ab"), pair("xfm3")]
    + [TAPS]
    + [pair("xfs1"), pair("xfs4"), pair("xfs2"), pair("xfs3", "ab")]
)

# The discharge gates close the row on a channel of three lanes, with their supplies on rails. The
# DISB chain turns on the dummy, and its always-on gate (xtg) drives D2B through 0.15 um devices. Its
# chain stands next to the gate, so that D2B and D3B carry little wire. With both chains interleaved
# in the wide channel (about 6 fF on D2B) T_slow/T_fast fell by about 0.01 at every corner.
DISCHARGE = [pair("xdis1"), pair("xtg"), pair("xdisb3"), pair("xdisb4"), pair("xdis2"), pair("xdis3"),
             pair("xdis4"), TAPS]


def extents(columns, x):
    """Left edge of each column from x, and the right edge of the last."""
    found = []
    for upper, lower in columns:
        found.append(x)
        x += max(sum(width(entry) for entry in entries) + DEVICE_GAP * (len(entries) - 1)
                 for entries in (upper, lower)) + DEVICE_GAP
    return found, x - DEVICE_GAP


column_x, row_right = extents(COLUMNS, 0.0)
tie_x = row_right + DEVICE_GAP
discharge_x, block_right = extents(DISCHARGE, tie_x + 1.6 + DEVICE_GAP)

# NMOS row, stubs up, every active's top on one line so that the stubs start level
NMOS_TOP = max(boxes(device_cell(entry), ACTIV)[0].top for _, lower in COLUMNS + DISCHARGE
               for entry in lower if entry in DEVICES)


def lower_row(columns, xs, lift, rail=None):
    found_pins = []
    for (_, lower), x in zip(columns, xs):
        for entry in lower:
            if entry == "ptap1":
                found, right = tap(entry, x, lift)
                if rail is not None:
                    vline(2, found[0].x, found[0].y, rail)
                    found = []
            else:
                found, right = mos(entry, x, lift + NMOS_TOP - boxes(device_cell(entry), ACTIV)[0].top,
                                   mirror=False, rail=rail)
            found_pins += found
            x = right + DEVICE_GAP
    return found_pins


pins = lower_row(COLUMNS, column_x, 0.0)

# Seven lanes, as many as the nets that cross the master's NOR gate. The order was chosen on the
# extraction at typical, because the discharge window hangs on how CKP couples into the latch. CKP runs
# beside MASTER and Q, and its kick into MASTER at the capture edge offsets the extra load on MASTERB.
# With CKP beside MASTERB instead, the window moved 49 ps/V. The discharge gates use the first three
# lanes, with their own ties to the supplies (VSS_TIE, VDD_TIE) for the gates of xtg.
CHANNEL = [
    ["VSS"],
    ["CLK", "CK1", "CKF", "CKN", "SLAVEFB", "EN", "RST1", "SMPB", "INTB", "CLAMPB", "RNGB",
     "VSS_TIE", "D2B", "D3B", "DISB", "D2", "D3"],
    ["CK3", "CKI", "CKP", "Q", "ENA", "RST2", "SMP", "INT", "CLAMP", "RNG", "D1"],
    ["CKL", "CK0", "MASTER", "SLAVE", "SLAVEP", "LRST", "LSMP", "LINT", "LCLAMP", "LRNG", "VDD_TIE", "DIS"],
    ["CKS", "LDIS", "MASTERFB", "RSTB"],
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


def upper_row(columns, xs, base, rail=None):
    found_pins = []
    for (upper, _), x in zip(columns, xs):
        for entry in upper:
            if entry == "ntap1":
                found, right = tap(entry, x, base + 1.8)
                if rail is not None:
                    vline(2, found[0].x, found[0].y, rail)
                    found = []
            else:
                found, right = mos(entry, x, base, mirror=True, rail=rail)
            for pin in found:
                vline(2, pin.x, pin.y, base + MIRRORED_PIN - DROP)
                pin.y = base + MIRRORED_PIN - DROP
                via(pin.x, pin.y, 2, 4)
                pin.level = 4
            found_pins += found
            x = right + DEVICE_GAP
    return found_pins


upper_base = channel_top + 0.5 + DROP - MIRRORED_PIN
pins += upper_row(COLUMNS, column_x, upper_base)
upper_top = max(shape.bbox().top for shape in top.each_shape(layout.layer(*METAL[2]))) * layout.dbu
box(NWELL, -0.9, upper_base + 2.2, row_right + 0.9, upper_top + 0.2)


# discharge gates: NMOS lifted and PMOS lowered onto the channel's first three lanes

low_lane = lane_y[CHANNEL[1][0]]
high_lane = lane_y[CHANNEL[3][0]]
lift = (low_lane - LANE_WIDTH / 2 - 0.8) - (max(pin.y for pin in pins if pin.level == 2))
discharge_base = high_lane + LANE_WIDTH / 2 + TRACK_PITCH - LANE_WIDTH + 0.5 + DROP - MIRRORED_PIN
vss_rail = lift - 0.8
vdd_rail = discharge_base + max(boxes(device_cell(upper[0]), ACTIV)[0].height()
                                for upper, _ in DISCHARGE if upper[0] in DEVICES) + 5.0
discharge_pins = (lower_row(DISCHARGE, discharge_x, lift, rail=vss_rail)
                  + upper_row(DISCHARGE, discharge_x, discharge_base, rail=vdd_rail))
for pin in discharge_pins:
    if pin.net in POWER:
        pin.net += "_TIE"
pins += discharge_pins
box(NWELL, tie_x - 0.9, discharge_base + 2.2, block_right + 0.9, vdd_rail)
hline(2, tie_x + 0.8, block_right, vss_rail, POWER_WIDTH)
hline(2, tie_x + 0.8, block_right, vdd_rail, POWER_WIDTH)

# The first tie column joins the rails to the channel's VSS and VDD lanes, and feeds the gates of
# xtg through VSS_TIE and VDD_TIE.
substrate, = tap("ptap1", tie_x, lift)[0]
well, = tap("ntap1", tie_x, discharge_base + 1.8)[0]
vline(2, substrate.x, substrate.y, vss_rail)
vline(2, well.x, well.y, vdd_rail)
via(well.x, well.y, 2, 4)
pins += [Pin("VSS", substrate.x, substrate.y), Pin("VSS_TIE", substrate.x, substrate.y),
         Pin("VDD", well.x, well.y), Pin("VDD_TIE", well.x, well.y, level=4)]


# A metal finger capacitor from D2 to VSS, under the VSS rail, holds DIS back by as much as the wiring
# holds DISB back. The always-on gate drives D2B through 0.15 um devices, so a few fF of wiring there
# made DISB rise 50 ps after DIS fell at typical, where the schematic has them cross together, and the
# dummy no longer took the switch's charge. The finger count was set on the extraction.
DELAY_FINGERS = 12
FINGER_WIDTH = 0.20
FINGER_SPACE = 0.21
FINGER_END_GAP = 0.30
FINGER_BUS = 0.40
FINGER_HEIGHT = 1.9


def finger_cap(x, top_y, fingers, height):
    """Fingers on M2 to M4 between a bus at top_y and one height below it. Returns the right edge."""
    bottom_y = top_y - height
    width = drawing.comb(x, bottom_y, top_y, (2, 3, 4), fingers, FINGER_BUS, FINGER_WIDTH, FINGER_SPACE,
                         FINGER_END_GAP)
    for level in (2, 3):
        half = VIA_SIZE[level] / 2
        for bus_y in (top_y, bottom_y):
            for index in range(max(1, int(width // 1.0))):
                via_x = x + 0.5 + index * 1.0
                box(VIA[level], via_x - half, bus_y - half, via_x + half, bus_y + half)
    return x + width


delay_pin = min((pin for pin in discharge_pins if pin.net == "D2" and pin.level == 4), key=lambda pin: pin.x)
cap_top = vss_rail - POWER_WIDTH / 2 - FINGER_BUS / 2 + 0.05
cap_left = snap(delay_pin.x + 0.6)
cap_right = finger_cap(cap_left, cap_top, DELAY_FINGERS, FINGER_HEIGHT)
vline(4, delay_pin.x, lane_y["D2"], cap_top - FINGER_HEIGHT)
hline(4, delay_pin.x, cap_left, cap_top - FINGER_HEIGHT, FINGER_BUS)

spans, stubs = route(pins, lane_y)
tracks(spans, lane_y, CHANNEL)


# labels: every port, and the latch nodes that the benches set before a run

PROBED = ("MASTER", "MASTERB", "SLAVE", "Q")
for net in PORTS + list(PROBED):
    if net not in spans:
        fail(f"port {net} has no track to label")
    label(3, net, min(spans[net]), lane_y[net])

drawing.write(OUTPUT, DEVICES, drawn)
for net in ("D1", "D2", "D2B", "D3", "D3B", "DIS", "DISB"):
    print(f"  {net} {max(spans[net]) - min(spans[net]) + stubs[net]:.2f} um")
