"""Switched-capacitor biquad core"""

import sys

import klayout.db as kdb

import capacitors
import ota
import switches
from devices import label, rect, via_stack
from layers import LABEL, MET2, MET3

# Ports in the order of the schematic
PORTS = ("inp", "inn", "outp", "outn", "p1", "p2", "p1b", "p2b", "p1eb", "p2eb", "rst",
         "vcm", "vcmi", "ibias_1", "ibias_2", "vdd", "vss")

# Lower row from left to right: cell, instance, centre x, and cell pin to core net
ROW = [
    ("ota", "ota1", -160.0, {"inp": "g1b", "inn": "g1a", "outp": "v1p", "outn": "v1n",
                             "cmfbp": "cmfb1", "cmfbn": "cmref1", "ibias": "ibias_1"}),
    ("sc_switches_b", "s1", -110.0, {"sigp": "inp", "sign": "inn", "leftp": "c1lp", "leftn": "c1ln",
                                     "rightp": "c1rp", "rightn": "c1rn", "vgp": "g1a", "vgn": "g1b",
                                     "ph": "p1", "phb": "p1b", "pheb": "p1eb", "other": "p2", "otherb": "p2b"}),
    ("sc_switches_b", "s4", -80.0, {"sigp": "outn", "sign": "outp", "leftp": "c4lp", "leftn": "c4ln",
                                    "rightp": "c4rp", "rightn": "c4rn", "vgp": "g1a", "vgn": "g1b",
                                    "ph": "p1", "phb": "p1b", "pheb": "p1eb", "other": "p2", "otherb": "p2b"}),
    ("sc_cmfb", "cmfb1", -44.0, {"outp": "v1p", "outn": "v1n", "cmfbp": "cmfb1", "cmfbn": "cmref1"}),
    ("sc_reset", "reset", 0.0, {}),
    ("sc_cmfb", "cmfb2", 44.0, {"cmfbp": "cmfb2", "cmfbn": "cmref2"}),
    ("sc_switches_b", "s5", 80.0, {"sigp": "v1p", "sign": "v1n", "leftp": "c5lp", "leftn": "c5ln",
                                   "rightp": "c5rp", "rightn": "c5rn", "vgp": "g2a", "vgn": "g2b",
                                   "ph": "p2", "phb": "p2b", "pheb": "p2eb", "other": "p1", "otherb": "p1b"}),
    ("sc_switches_a", "s6", 110.0, {"sigp": "outn", "sign": "outp", "leftp": "c6lp", "leftn": "c6ln",
                                    "rightp": "c6rp", "rightn": "c6rn", "vgp": "g2a", "vgn": "g2b"}),
    ("ota", "ota2", 160.0, {"inp": "g2b", "inn": "g2a", "outp": "outp", "outn": "outn",
                            "cmfbp": "cmfb2", "cmfbn": "cmref2", "ibias": "ibias_2"}),
]

# Capacitor arrays above the channel, flipped so their pins face down
ARRAYS = [("sc_caps1", -88.0), ("sc_caps2", 75.0)]

# Nets of the clock and bias bus under the row, bottom to top
BUS = ("vss", "vdd", "p1", "p1b", "p1eb", "p2", "p2b", "p2eb", "rst", "vcm",
       "ibias_1", "ibias_2", "cmref1", "cmref2", "cmfb1", "cmfb2")

# Channel nets with a vss shield track on each side of the virtual grounds
SHIELDED = ("g1a", "g1b", "g2a", "g2b")

# Nets joined between bus and channel by a riser in a gap of the row
RISERS = {"vss": [-123.8, 123.8], "cmfb1": [-64.9], "cmfb2": [64.9]}

# OTA supply spines, full height, met3
SPINES = {"vss": (-32.9, 32.9), "vdd": (-32.1, 32.1)}

LANE = 0.3
CLEAR = 0.69
PAD = 0.4
TRACK = 0.4
PITCH = 0.9
SUPPLY = 1.6
OUTPUT_OFFSET = 1.2


def build_parts(layout):
    """Draw each block once; returns name to cell."""
    return {
        "ota": ota.ota_folded_cascode(layout).cell,
        "sc_switches_b": switches.sc_switches_b(layout),
        "sc_switches_a": switches.sc_switches_a(layout),
        "sc_reset": switches.sc_reset(layout),
        "sc_cmfb": switches.sc_cmfb(layout),
        "sc_caps1": capacitors.sc_caps1(layout),
        "sc_caps2": capacitors.sc_caps2(layout),
    }


def cell_pins(layout, cell):
    """Labels of a block: (name, layer, x, y)."""
    names = {value: key for key, value in LABEL.items()}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal = names.get((info.layer, info.datatype))
        if metal is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, metal, shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    return found


def strip_labels(layout, top):
    """Remove the blocks' own labels, so only the core's ports name nets."""
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in LABEL.values():
            for cell in layout.each_cell():
                if cell.cell_index() != top.cell_index():
                    cell.shapes(index).clear()


def via(cell, x, y):
    via_stack(cell, MET2, MET3, kdb.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))


def vertical(cell, x, y0, y1, width=LANE):
    rect(cell, MET3, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(cell, y, x0, x1, width=TRACK):
    rect(cell, MET2, min(x0, x1) - PAD / 2, y - width / 2, max(x0, x1) + PAD / 2, y + width / 2)


def meets(first, second, tracks):
    """Whether two channel lanes of different nets overlap."""
    (net_a, x_a, _, side_a), (net_b, x_b, _, side_b) = first, second
    if net_a == net_b or abs(x_a - x_b) >= CLEAR:
        return False
    if side_a == side_b:
        return True
    above, below = (net_a, net_b) if side_a == "above" else (net_b, net_a)
    return max(tracks[below]) > min(tracks[above]) - PITCH / 2


def clear_offset(nominal, array_pins, box, placed, tracks, reach=15.0, step=0.05):
    """The array centre nearest nominal whose lanes meet no lane of another net."""
    lanes = [(pin, px) for pin, px, py in array_pins if abs(py - box.top) < 0.5]
    lanes.append(("vss", box.right + 2.0))
    count = int(reach / step)
    for index in sorted(range(-count, count + 1), key=abs):
        x = round(nominal + index * step, 3)
        if not any(meets((pin, x + px, 0, "above"), other, tracks) for pin, px in lanes for other in placed):
            return x
    raise ValueError(f"no place for an array within {reach} um of x {nominal}")


def sc_biquad(layout):
    parts = build_parts(layout)
    top = layout.create_cell("sc_biquad")
    pins = {}

    # place the row with every top edge on one line
    row_top = 0.0
    row_bottom = 0.0
    channel_pins = []
    bus_pins = []
    for name, instance, x, nets in ROW:
        cell = parts[name]
        box = cell.dbbox()
        y = row_top - box.top
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x, y)))
        row_bottom = min(row_bottom, y)
        for pin, metal, px, py in cell_pins(layout, cell):
            net = nets.get(pin, pin)
            if metal == MET3 and abs(py - box.top) < 0.5:
                channel_pins.append((net, x + px, row_top, "below"))
            elif metal == MET3 and abs(py - box.bottom) < 0.5:
                bus_pins.append((net, x + px, y))
            elif metal == MET2 and pin in ("vdd", "vss") and name == "ota":
                # join the OTA's supply spines, which meet its rails higher up
                for spine in SPINES[pin]:
                    vertical(top, x + spine, y + py, y)
                    bus_pins.append((pin, x + spine, y))
            elif metal == MET2 and pin in ("outp", "outn"):
                side = -1 if px < 0 else 1
                column = x + side * (box.right + OUTPUT_OFFSET)
                edge = x + side * (box.right - 0.5)
                rect(top, MET2, min(edge, column), y + py - 0.2, max(edge, column), y + py + 0.2)
                via(top, column, y + py)
                channel_pins.append((net, column, y + py, "below"))

    # stack the bus under the lowest block
    bus_y = {}
    level = row_bottom - 2.0
    for net in reversed(BUS):
        width = SUPPLY if net in ("vdd", "vss") else TRACK
        level -= width / 2
        bus_y[net] = level
        level -= width / 2 + PITCH - TRACK
    bus_left = min(x for _, x, _ in bus_pins) - 2.0
    bus_right = max(x for _, x, _ in bus_pins) + 2.0
    bus_left = min(bus_left, min(min(xs) for xs in RISERS.values()) - 2.0)
    bus_right = max(bus_right, max(max(xs) for xs in RISERS.values()) + 2.0)
    for net, y in bus_y.items():
        used = [x for n, x, _ in bus_pins if n == net] + RISERS.get(net, [])
        left = bus_left if net in PORTS else min(used)
        right = bus_right if net in PORTS else max(used)
        horizontal(top, y, left, right, SUPPLY if net in ("vdd", "vss") else TRACK)
        pins.setdefault(net, (MET2, right, y))
    for net, x, y in bus_pins:
        if net not in bus_y:
            raise KeyError(f"block pin {net} at x {x:.2f} has no bus track")
        vertical(top, x, y + 0.3, bus_y[net])
        via(top, x, bus_y[net])

    # order the channel tracks, shields around the virtual grounds
    nets = sorted({net for net, _, _, _ in channel_pins}, key=lambda net: (net in SHIELDED, net))
    order = []
    for net in nets:
        if net in SHIELDED:
            order += ["vss", net]
        else:
            order.append(net)
    order.append("vss")
    for net in RISERS:
        if net not in order:
            order.append(net)

    # give each net its tracks, bottom to top
    channel_bottom = row_top + 1.0
    channel_top = channel_bottom + PITCH * (len(order) + 1)
    tracks = {}
    for slot, net in enumerate(order, 1):
        tracks.setdefault(net, []).append(channel_bottom + PITCH * slot)

    # place each array where its lanes keep clear of the row's, near its nominal centre
    for name, nominal in ARRAYS:
        cell = parts[name]
        box = cell.dbbox()
        array_pins = [(pin, px, py) for pin, _, px, py in cell_pins(layout, cell)]
        x = clear_offset(nominal, array_pins, box, channel_pins, tracks)
        y = channel_top + box.top
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DTrans.M0, kdb.DVector(x, y))))
        for pin, px, py in array_pins:
            if abs(py - box.top) < 0.5:
                channel_pins.append((pin, x + px, channel_top, "above"))
            elif pin == "vss":
                # take the ring's vss over the array's far edge and down its side
                ring = y - py
                stub = ring + 1.5
                side = x + box.right + 2.0
                vertical(top, x + px, ring, stub, 0.4)
                via(top, x + px, stub)
                horizontal(top, stub, x + px, side)
                via(top, side, stub)
                channel_pins.append(("vss", side, stub, "above"))

    # check that lanes of different nets never meet in the channel
    for index, first in enumerate(channel_pins):
        for second in channel_pins[index + 1:]:
            if meets(first, second, tracks):
                raise ValueError(f"lanes of {first[0]} and {second[0]} meet at x {first[1]:.2f} and {second[1]:.2f}")

    # draw the tracks, each lane ending on its own
    for net, places in tracks.items():
        xs = [x for n, x, _, _ in channel_pins if n == net] + RISERS.get(net, [])
        if not xs:
            continue
        for y in places:
            horizontal(top, y, min(xs), max(xs))
        y = places[0]
        if net in PORTS:
            pins.setdefault(net, (MET2, max(xs), y))
        for n, x, edge, side in channel_pins:
            if n == net:
                vertical(top, x, edge, min(places) if side == "above" else max(places))
                for each in places:
                    via(top, x, each)
    for net, xs in RISERS.items():
        for x in xs:
            vertical(top, x, bus_y[net], max(tracks[net]))
            via(top, x, bus_y[net])
            for each in tracks[net]:
                via(top, x, each)

    # label the ports on their tracks
    strip_labels(layout, top)
    for net in PORTS:
        if net not in pins:
            raise KeyError(f"port {net} is on no track")
        metal, x, y = pins[net]
        label(top, metal, net, (x, y))
    return top


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "sc_biquad.gds"
    layout = kdb.Layout()
    layout.dbu = 0.001
    core = sc_biquad(layout)
    box = core.dbbox()
    print(f"sc_biquad: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height() / 1e6:.4f} mm2")
    layout.write(output)
    print(f"wrote {output}")
