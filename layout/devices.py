"""SKY130 device primitives"""

import math
import sys

import klayout.db as kdb

from layers import (CUTS, DIFF, LABEL, LI1, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, MET5,
                    METALS, NPC, NSDM, NWELL, POLY, POLYRES, PSDM, RPM, TAP, VIA1)

GRID = 0.005

# Give each cut its size, its space and its enclosure by the metal below and
# above. An enclosure is (every side, both sides of one axis).
CUT_RULES = {
    MCON: (0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    VIA1: (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    CUTS[MET2]: (0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    CUTS[MET3]: (0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
    CUTS[MET4]: (0.80, 0.80, (0.19, 0.19), (0.31, 0.31)),
}

# set minimum metal width and area
METAL_RULES = {
    LI1: (0.17, 0.0561),
    MET1: (0.14, 0.083),
    MET2: (0.14, 0.0676),
    MET3: (0.30, 0.24),
    MET4: (0.30, 0.24),
    MET5: (1.60, 4.0),
}

KINDS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
MIN_LENGTH = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}


_DEVICES = {}


class Device:
    """A drawn cell and its pins, each a list of (layer, DBox) in cell coordinates."""

    def __init__(self, cell, pins, **info):
        self.cell = cell
        self.pins = pins
        self.info = info


def drawn(layout, name):
    """The device already drawn under name in this layout, if any."""
    device = _DEVICES.get((id(layout), name))
    cell = layout.cell(name)
    if device and cell and cell.cell_index() == device.cell.cell_index():
        return device
    return None


def keep(layout, name, device):
    _DEVICES[(id(layout), name)] = device
    return device


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def name_value(value):
    return ("%g" % value).replace(".", "p")


def rect(cell, layer, x0, y0, x1, y1):
    box = kdb.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def rect_box(cell, layer, box):
    return rect(cell, layer, box.left, box.bottom, box.right, box.top)


def path(cell, layer, points, width):
    dpath = kdb.DPath([kdb.DPoint(snap(x), snap(y)) for x, y in points], width)
    cell.shapes(cell.layout().layer(*layer)).insert(dpath.polygon())
    return dpath


def label(cell, layer, text, point):
    target = LABEL.get(layer, layer)
    x, y = (point.x, point.y) if isinstance(point, kdb.DPoint) else point
    cell.shapes(cell.layout().layer(*target)).insert(kdb.DText(text, snap(x), snap(y)))


def cut_positions(start, stop, size, space):
    """Lower edges of the cuts that fit centred in [start, stop]."""
    span = stop - start
    count = int(math.floor((span + space) / (size + space) + 1e-6))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = snap_down(start + (span - used) / 2)
    return [round(first + index * (size + space), 3) for index in range(count)]


def cut_array(cell, layer, box, size, space):
    """Fill box with square cuts; returns the bounding box of the cuts or None."""
    xs = cut_positions(box.left, box.right, size, space)
    ys = cut_positions(box.bottom, box.top, size, space)
    if not xs or not ys:
        return None
    for x in xs:
        for y in ys:
            rect(cell, layer, x, y, x + size, y + size)
    return kdb.DBox(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def grow(box, dx, dy=None):
    if dy is None:
        dy = dx
    return kdb.DBox(snap(box.left - dx), snap(box.bottom - dy), snap(box.right + dx), snap(box.top + dy))


def pad_box(box, layer):
    """Grow box about its centre to the metal's minimum width and area."""
    width, area = METAL_RULES[layer]
    box = box.dup()
    if box.width() < width:
        box = grow(box, (width - box.width()) / 2 + GRID / 2, 0)
    if box.height() < width:
        box = grow(box, 0, (width - box.height()) / 2 + GRID / 2)
    if box.width() * box.height() < area:
        side = snap_up(area / box.width() + GRID)
        box = grow(box, 0, (side - box.height()) / 2 + GRID / 2)
    return kdb.DBox(snap_down(box.left), snap_down(box.bottom), snap_up(box.right), snap_up(box.top))


def shrink(box, enclosure, axis):
    """Room for cuts in box: the one-axis enclosure along axis, the other on the remaining sides."""
    every, along = enclosure
    dx, dy = (along, every) if axis == "x" else (every, along)
    return kdb.DBox(box.left + dx, box.bottom + dy, box.right - dx, box.top - dy)


def via_stack(cell, bottom, top, box, outer=None):
    """Cuts and landing pads from metal bottom up to metal top over box.

    outer maps a metal to a shape already drawn around box, which then sets
    the enclosure on that metal instead of box.
    """
    outer = outer or {}
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = {level: box.dup() for level in levels}
    for lower, upper in zip(levels, levels[1:]):
        cut = CUTS[lower]
        size, space, enclose_lower, enclose_upper = CUT_RULES[cut]
        best = None
        for axis in ("x", "y"):
            room = shrink(outer.get(lower, pads[lower]), enclose_lower, axis) & \
                shrink(outer.get(upper, pads[upper]), enclose_upper, axis)
            if room.empty():
                continue
            xs = cut_positions(room.left, room.right, size, space)
            ys = cut_positions(room.bottom, room.top, size, space)
            if xs and ys and (best is None or len(xs) * len(ys) > len(best[1]) * len(best[2])):
                best = (axis, xs, ys)
        if best is None:
            centre = box.center()
            x0 = snap_down(centre.x - size / 2)
            y0 = snap_down(centre.y - size / 2)
            best = ("x", [x0], [y0])
        axis, xs, ys = best
        for x in xs:
            for y in ys:
                rect(cell, cut, x, y, x + size, y + size)
        cuts = kdb.DBox(xs[0], ys[0], xs[-1] + size, ys[-1] + size)
        pads[lower] += grow_axis(cuts, enclose_lower, axis)
        pads[upper] += grow_axis(cuts, enclose_upper, axis)
    for level in levels:
        rect_box(cell, level, pad_box(pads[level], level))
    return pads[top]


def grow_axis(box, enclosure, axis):
    every, along = enclosure
    dx, dy = (along, every) if axis == "x" else (every, along)
    return grow(box, dx, dy)


def finger_row(layout, name, kind, l, finger, strips, gates, tracks=None, ends=None, sd=0.29, full_tracks=True,
               local=()):
    """Row of vertical gate fingers on one diffusion.

    strips names the net of each source or drain strip from left to right and
    gates the net of each finger. The first gate net is strapped above the
    diffusion and a second one below it. tracks maps a strip net to met2
    tracks across the diffusion, each (centre, via rows) with the centre
    measured from the diffusion bottom. ends maps a strip net to "top" or
    "bottom", where its strips continue on met1 to a bar beyond the diffusion.
    Tracks run over the whole row unless full_tracks is false, when they end
    at the outer strips of their net. Strips of a net in local reach met1 only
    under that net's tracks, or within 0.5 um of its end bar, and rely on li1
    elsewhere, which keeps their coupling to the neighbouring strips low. Pins
    map each net to its met1 and met2 shapes.
    """
    tracks = tracks or {}
    ends = ends or {}
    if drawn(layout, name):
        return drawn(layout, name)
    if kind not in KINDS:
        raise ValueError("unknown device kind %s" % kind)
    if l < MIN_LENGTH[kind] - 1e-9:
        raise ValueError("%s needs L of at least %g um" % (kind, MIN_LENGTH[kind]))
    if abs(finger / GRID - round(finger / GRID)) > 1e-6 or finger < 0.42:
        raise ValueError("finger width %g um is off grid or too narrow" % finger)
    if len(strips) != len(gates) + 1:
        raise ValueError("a row of %d fingers needs %d strips" % (len(gates), len(gates) + 1))
    gate_nets = list(dict.fromkeys(gates))
    if len(gate_nets) > 2:
        raise ValueError("a row takes at most two gate nets")
    sides = dict(zip(gate_nets, ("top", "bottom")))
    for net, side in ends.items():
        if side in sides.values():
            raise ValueError("strips of %s cannot pass the %s gate strap" % (net, side))

    cell = layout.create_cell(name)
    pins = {}
    pitch = l + sd
    count = len(gates)
    width = count * pitch + sd
    nmos = kind.startswith("nfet")
    offset = 0.2 if len(gate_nets) == 1 else 0.36

    # draw diffusion and implants
    rect(cell, DIFF, 0, 0, width, finger)
    rect(cell, NSDM if nmos else PSDM, -0.125, -0.125, width + 0.125, finger + 0.125)
    if not nmos:
        rect(cell, NWELL, -0.18, -0.18, width + 0.18, finger + 0.18)
    if kind.endswith("lvt"):
        rect(cell, LVTN, -0.18, -0.18, width + 0.18, finger + 0.18)

    # run each finger to its strap
    for net, side in sides.items():
        xs = [sd + index * pitch for index, gate in enumerate(gates) if gate == net]
        left, right = xs[0], xs[-1] + l
        if right - left < 0.33:
            extra = (0.33 - (right - left)) / 2
            left, right = snap_down(left - extra), snap_up(right + extra)
        base = finger + offset if side == "top" else -offset - 0.33
        strap = kdb.DBox(left, base, right, base + 0.33)
        rect_box(cell, POLY, strap)
        for x in xs:
            if side == "top":
                rect(cell, POLY, x, -0.13, x + l, strap.bottom + 0.01)
            else:
                rect(cell, POLY, x, strap.top - 0.01, x + l, finger + 0.13)
        contacts = cut_array(cell, LICON, kdb.DBox(left + 0.08, base + 0.08, right - 0.08, base + 0.25), 0.17, 0.17)
        rect_box(cell, NPC, grow(contacts, 0.1))
        rect(cell, LI1, left, base + 0.04, right, base + 0.29)
        cut_array(cell, MCON, kdb.DBox(left + 0.06, base + 0.08, right - 0.06, base + 0.25), 0.17, 0.19)
        pins.setdefault(net, []).append((MET1, rect(cell, MET1, left, base + 0.02, right, base + 0.31)))

    # add end bars
    bars = {}
    for net, side in ends.items():
        bottom = -0.5 if side == "bottom" else finger + 0.2
        bars[net] = rect(cell, MET1, 0.015, bottom, width - 0.015, bottom + 0.3)
        pins.setdefault(net, []).append((MET1, bars[net]))

    # lay met2 tracks
    track_boxes = {}
    spans = {}
    for net, rows in tracks.items():
        xs = [index * pitch for index, strip in enumerate(strips) if strip == net]
        for centre, count_rows in rows:
            height = count_rows * 0.15 + (count_rows - 1) * 0.17 + 0.17
            bottom = snap(centre - height / 2)
            left, right = (0, width - sd) if full_tracks else (xs[0], xs[-1])
            box = rect(cell, MET2, left + 0.015, bottom, right + sd - 0.015, bottom + height)
            track_boxes.setdefault(net, []).append((bottom + 0.085, count_rows))
            low, high = spans.get(net, (bottom, bottom + height))
            spans[net] = (min(low, bottom), max(high, bottom + height))
            pins.setdefault(net, []).append((MET2, box))

    # contact source and drain strips
    for index, net in enumerate(strips):
        x = index * pitch
        strip = kdb.DBox(x + (sd - 0.17) / 2, 0.06, x + (sd + 0.17) / 2, finger - 0.06)
        cut_array(cell, LICON, strip, 0.17, 0.17)
        rect(cell, LI1, strip.left, -0.02, strip.right, finger + 0.02)
        low, high = 0.03, finger - 0.03
        if net in local and net in bars:
            low, high = (low, min(high, 0.5)) if ends[net] == "bottom" else (max(low, finger - 0.5), high)
        elif net in local and net in spans:
            low, high = spans[net]
        mcons = cut_array(cell, MCON, kdb.DBox(strip.left, low, strip.right, high), 0.17, 0.19)
        bottom, top = mcons.bottom - 0.06, mcons.top + 0.06
        if net in local and net in spans and net not in bars:
            bottom, top = min(bottom, low), max(top, high)
        if net in bars:
            bottom, top = min(bottom, bars[net].top - 0.01), max(top, bars[net].bottom + 0.01)
        rect(cell, MET1, x + sd / 2 - 0.13, bottom, x + sd / 2 + 0.13, top)
        for first, count_rows in track_boxes.get(net, []):
            for row in range(count_rows):
                y = first + row * 0.32
                rect(cell, VIA1, x + sd / 2 - 0.075, y, x + sd / 2 + 0.075, y + 0.15)

    return keep(layout, name, Device(cell, pins, kind=kind, l=l, finger=finger, strips=list(strips),
                                     gates=list(gates)))


def mosfet(layout, kind, w, l, nf, sd=0.29, drain_rows=1):
    """Vertical gate fingers with the source on the outer strips.

    Pins: gate bar (met1) above the diffusion, source bar (met1) below it,
    drain bar (met2) across the diffusion.
    """
    finger = round(w / nf, 3)
    name = "%s_w%s_l%s_nf%d" % (kind, name_value(w), name_value(l), nf)
    if sd != 0.29 or drain_rows != 1:
        name += "_sd%s_r%d" % (name_value(sd), drain_rows)
    strips = ["s" if index % 2 == 0 else "d" for index in range(nf + 1)]
    row = finger_row(layout, name, kind, l, finger, strips, ["g"] * nf,
                     tracks={"d": [(finger / 2, drain_rows)]}, ends={"s": "bottom"}, sd=sd, full_tracks=False)
    return Device(row.cell, row.pins, kind=kind, w=w, l=l, nf=nf)


def tap(layout, kind, w, h):
    """Substrate (ptap) or well (ntap) contact, lower left corner at the origin."""
    if kind not in ("ptap", "ntap"):
        raise ValueError("unknown tap kind %s" % kind)
    if w < 0.41 or h < 0.41:
        raise ValueError("tap must be at least 0.41 um on each side")
    name = "%s_%sx%s" % (kind, name_value(w), name_value(h))
    box = kdb.DBox(0, 0, snap(w), snap(h))
    if drawn(layout, name):
        return drawn(layout, name)
    cell = layout.create_cell(name)

    # draw active, implant and well
    rect_box(cell, TAP, box)
    if kind == "ptap":
        rect_box(cell, PSDM, grow(box, 0.125))
    else:
        rect_box(cell, NSDM, grow(box, 0.125))
        rect_box(cell, NWELL, grow(box, 0.18))

    # contact up to met1
    cut_array(cell, LICON, grow(box, -0.12), 0.17, 0.17)
    rect_box(cell, LI1, box)
    cut_array(cell, MCON, grow(box, -0.06), 0.17, 0.19)
    rect_box(cell, MET1, box)
    return keep(layout, name, Device(cell, {"b": [(MET1, box)]}, kind=kind, w=w, h=h))


def resistor(layout, length, width=0.69):
    """res_high_po body of the given length, bottom end at the origin.

    Each head holds one 0.19 x 2.0 um contact slot and a met1 pin.
    """
    name = "res_high_po_w%s_l%s" % (name_value(width), name_value(length))
    head = 2.08
    top = snap(head + length + head)
    ends = {"a": [(MET1, kdb.DBox(0.05, 0.025, width - 0.05, 2.13))],
            "b": [(MET1, kdb.DBox(0.05, top - 2.13, width - 0.05, top - 0.025))]}
    if drawn(layout, name):
        return drawn(layout, name)
    cell = layout.create_cell(name)

    # draw body, marker and implants
    rect(cell, POLY, 0, 0, width, top)
    rect(cell, POLYRES, 0, head, width, top - head)
    rect(cell, RPM, -0.29, -0.2, width + 0.29, top + 0.2)
    rect(cell, PSDM, -0.11, -0.11, width + 0.11, top + 0.11)
    rect(cell, NPC, -0.095, -0.095, width + 0.095, top + 0.095)

    # contact each head
    middle = width / 2
    for y0, y1 in ((0, head + 0.08), (top - head - 0.08, top)):
        rect(cell, LICON, middle - 0.095, y0 + 0.08, middle + 0.095, y1 - 0.08)
        rect(cell, LI1, 0, y0, width, y1)
        cut_array(cell, MCON, kdb.DBox(0.06, y0 + 0.09, width - 0.06, y1 - 0.09), 0.17, 0.19)
    for pins in ends.values():
        rect_box(cell, MET1, pins[0][1])
    return keep(layout, name, Device(cell, ends, kind="res_high_po", w=width, l=length))


def place(parent, device, x, y, mirror_x=False, mirror_y=False, angle=0):
    """Place a device cell; mirror_x negates x, mirror_y negates y, then it turns by angle.

    Returns the device pins moved into the parent.
    """
    if mirror_x:
        trans = kdb.DCplxTrans(1, 180, not mirror_y, 0, 0)
    else:
        trans = kdb.DCplxTrans(1, 0, mirror_y, 0, 0)
    trans = kdb.DCplxTrans(1, angle, False, x, y) * trans
    parent.insert(kdb.DCellInstArray(device.cell.cell_index(), trans))
    return {pin: [(layer, trans * box) for layer, box in boxes] for pin, boxes in device.pins.items()}


def test_cell(layout, kind, w, l, nf):
    """A device with its own body tap and labelled pins, for signoff."""
    top = layout.create_cell("t_%s_nf%d" % (kind, nf))
    device = mosfet(layout, kind, w, l, nf)
    pins = place(top, device, 0, 0)
    width = device.cell.dbbox().width()

    # tap the body below
    body = tap(layout, "ptap" if kind.startswith("nfet") else "ntap", max(width - 0.35, 0.41), 0.41)
    tap_pins = place(top, body, 0, -1.5)
    if kind.startswith("pfet"):
        rect(top, NWELL, -0.18, -1.68, width, pins["g"][0][1].bottom)

    # label the pins
    for pin, text in (("d", "d"), ("g", "g"), ("s", "s")):
        label(top, pins[pin][0][0], text, pins[pin][0][1].center())
    label(top, MET1, "b", tap_pins["b"][0][1].center())
    return top


def test_resistor(layout):
    """A resistor with its pins taken up to met3 and met5, for signoff."""
    top = layout.create_cell("t_res_high_po")
    pins = place(top, resistor(layout, 5.0), 0, 0)
    low = pins["a"][0][1]
    high = pins["b"][0][1]

    # stack vias on the heads
    via_stack(top, MET1, MET3, low)
    label(top, MET3, "a", low.center())
    stack = kdb.DBox(-0.6, high.top + 1.0, 1.4, high.top + 3.0)
    rect(top, MET1, high.left, high.bottom, high.right, stack.top)
    via_stack(top, LI1, MET5, stack)
    label(top, MET5, "b", stack.center())

    # tap the substrate
    body = place(top, tap(layout, "ptap", 0.69, 0.5), 0, -1.5)
    label(top, MET1, "sub", body["b"][0][1].center())
    return top


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "devices.gds"
    layout = kdb.Layout()
    layout.dbu = 0.001

    # draw every device kind
    for kind, w, l, nf in (("nfet_01v8", 4, 0.5, 2), ("pfet_01v8", 6, 0.5, 3),
                           ("nfet_01v8_lvt", 12, 0.15, 1), ("pfet_01v8_lvt", 8, 0.35, 4)):
        cell = test_cell(layout, kind, w, l, nf)
        print("drew %s, %.2f x %.2f um" % (cell.name, cell.dbbox().width(), cell.dbbox().height()))
    cell = test_resistor(layout)
    print("drew %s" % cell.name)
    for kind in ("ptap", "ntap"):
        top = layout.create_cell("t_%s" % kind)
        pins = place(top, tap(layout, kind, 2.0, 0.5), 0, 0)
        label(top, MET1, "b", pins["b"][0][1].center())
        print("drew %s" % top.name)
    layout.write(output)
    print("wrote %s" % output)


def subcircuit_instances(path):
    """Each instance line of a SPICE netlist, as (subcircuit, words, line)."""
    subckt = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                subckt = words[1]
            elif words[0].lower() == ".ends":
                subckt = None
            elif subckt and words[0][0] in "Xx":
                yield subckt, words, line
