"""Gain-boosted folded-cascode OTA"""

import functools
import math
import os
import re
import sys

import klayout.db as kdb

from devices import Device, finger_row, label, place, rect, resistor, snap, subcircuit_instances, tap, via_stack
from layers import MET1, MET2, MET3, NSDM, NWELL, PSDM, RPM

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "design", "ota_folded_cascode.sp")

# List every transistor as drawn: subcircuit, instance, kind, L, finger width,
# fingers and whether it belongs to the main branch, which follows the scale.
# A main-branch device takes its finger count from its W in the schematic, so
# None stands in its fingers column. The other rows are drawn for the counts
# given here.
TRANSISTORS = [
    ("ota_folded_cascode_core", "XMTAIL", "nfet_01v8", 0.5, 2.0, None, True),
    ("ota_folded_cascode_core", "XMINP", "nfet_01v8", 0.18, 10.0, None, True),
    ("ota_folded_cascode_core", "XMINN", "nfet_01v8", 0.18, 10.0, None, True),
    ("ota_folded_cascode_core", "XMFP", "pfet_01v8", 0.5, 4.0, None, True),
    ("ota_folded_cascode_core", "XMFN", "pfet_01v8", 0.5, 4.0, None, True),
    ("ota_folded_cascode_core", "XMCPP", "pfet_01v8_lvt", 0.35, 10.0, None, True),
    ("ota_folded_cascode_core", "XMCPN", "pfet_01v8_lvt", 0.35, 10.0, None, True),
    ("ota_folded_cascode_core", "XMCNP", "nfet_01v8", 0.15, 10.0, None, True),
    ("ota_folded_cascode_core", "XMCNN", "nfet_01v8", 0.15, 10.0, None, True),
    ("ota_folded_cascode_core", "XMSP", "nfet_01v8", 0.5, 2.0, None, True),
    ("ota_folded_cascode_core", "XMSN", "nfet_01v8", 0.5, 2.0, None, True),
    ("ota_folded_cascode_core", "XMCMP", "nfet_01v8", 0.5, 2.0, None, True),
    ("ota_folded_cascode_core", "XMCMN", "nfet_01v8", 0.5, 2.0, None, True),
    ("ota_folded_cascode_core", "XMB1C", "nfet_01v8", 0.5, 2.0, 1, False),
    ("ota_folded_cascode_core", "XMB1", "nfet_01v8", 0.5, 2.0, 1, False),
    ("ota_folded_cascode_core", "XMB2", "pfet_01v8", 0.5, 4.0, 1, False),
    ("ota_folded_cascode_core", "XMB2C", "pfet_01v8", 0.5, 4.0, 1, False),
    ("ota_folded_cascode_core", "XMB3", "nfet_01v8", 0.5, 2.0, 1, False),
    ("ota_folded_cascode_core", "XMB4", "pfet_01v8", 0.5, 4.0, 1, False),
    ("ota_folded_cascode_core", "XMB4C", "pfet_01v8", 0.5, 4.0, 1, False),
    ("ota_folded_cascode_core", "XMB5C", "nfet_01v8", 0.5, 2.0, 1, False),
    ("ota_folded_cascode_core", "XMB5", "nfet_01v8", 0.5, 2.0, 1, False),
    ("ota_folded_cascode_core", "XMB6", "pfet_01v8", 0.5, 4.0, 1, False),
    ("ota_folded_cascode_core", "XMB6C", "pfet_01v8", 0.5, 4.0, 1, False),
    ("ota_folded_cascode_core", "XMB7C", "nfet_01v8", 0.5, 2.0, 1, False),
    ("ota_folded_cascode_core", "XMB7", "nfet_01v8", 0.5, 2.0, 1, False),
    ("ota_booster_n", "XMT", "pfet_01v8", 0.5, 4.0, 4, False),
    ("ota_booster_n", "XM1", "pfet_01v8_lvt", 0.5, 4.0, 4, False),
    ("ota_booster_n", "XM2", "pfet_01v8_lvt", 0.5, 4.0, 4, False),
    ("ota_booster_n", "XMS1", "nfet_01v8", 0.5, 2.0, 4, False),
    ("ota_booster_n", "XMS2", "nfet_01v8", 0.5, 2.0, 4, False),
    ("ota_booster_n", "XMC1", "nfet_01v8", 0.15, 2.0, 1, False),
    ("ota_booster_n", "XMC2", "nfet_01v8", 0.15, 2.0, 1, False),
    ("ota_booster_n", "XML1", "pfet_01v8_lvt", 0.5, 1.0, 4, False),
    ("ota_booster_n", "XML2", "pfet_01v8_lvt", 0.5, 1.0, 4, False),
    ("ota_booster_p", "XMT", "nfet_01v8", 0.5, 2.0, 3, False),
    ("ota_booster_p", "XM1", "nfet_01v8_lvt", 0.15, 6.0, 2, False),
    ("ota_booster_p", "XM2", "nfet_01v8_lvt", 0.15, 6.0, 2, False),
    ("ota_booster_p", "XMS1", "pfet_01v8", 0.5, 4.0, 6, False),
    ("ota_booster_p", "XMS2", "pfet_01v8", 0.5, 4.0, 6, False),
    ("ota_booster_p", "XMC1", "pfet_01v8", 0.15, 4.0, 3, False),
    ("ota_booster_p", "XMC2", "pfet_01v8", 0.15, 4.0, 3, False),
    ("ota_booster_p", "XML1", "nfet_01v8", 0.5, 2.0, 1, False),
    ("ota_booster_p", "XML2", "nfet_01v8", 0.5, 2.0, 1, False),
]

# list res_high_po bodies, 0.69 um wide
RESISTORS = {"XR1": 58.0, "XR2": 45.5, "XR3": 58.0, "XR4": 51.6}

SPINE = 0.4
SLOT = 0.8


@functools.lru_cache(maxsize=None)
def schematic_devices(path=SCHEMATIC):
    """Transistors and resistors of each subcircuit: {(subckt, name): (model, W, L)}."""
    found = {}
    for subckt, words, line in subcircuit_instances(path):
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model:
            values = dict(re.findall(r"\b(W|L)=([0-9.]+)", line))
            found[(subckt, words[0])] = (model[len("sky130_fd_pr__"):], float(values["W"]), float(values["L"]))
    return found


def check_table(path=SCHEMATIC):
    """Compare the table above with the schematic; returns a list of differences."""
    found = schematic_devices(path)
    problems = []
    drawn = set()
    for subckt, name, kind, length, finger, count, _ in TRANSISTORS:
        drawn.add((subckt, name))
        model, width, gate = found.get((subckt, name), (None, None, None))
        if model is None:
            problems.append("%s %s is not in the schematic" % (subckt, name))
            continue
        if count is None:
            count = max(1, round(width / finger))
            partner = found.get((subckt, name[:-1] + "P"))
            if name.endswith("N") and partner and abs(partner[1] - width) > 1e-6:
                problems.append("%s %s: W=%g, but the drawing follows %sP, W=%g"
                                % (subckt, name, width, name[:-1], partner[1]))
        if model != kind or abs(width - finger * count) > 1e-6 or abs(gate - length) > 1e-6:
            problems.append("%s %s: drawn %s W=%g L=%g, schematic %s W=%g L=%g"
                            % (subckt, name, kind, finger * count, length, model, width, gate))
    for name, length in RESISTORS.items():
        drawn.add(("ota_folded_cascode_core", name))
        model, width, body = found.get(("ota_folded_cascode_core", name), (None, None, None))
        if model != "res_high_po" or abs(width - 0.69) > 1e-6 or abs(body - length) > 1e-6:
            problems.append("%s: drawn res_high_po L=%g, schematic %s L=%s" % (name, length, model, body))
    for key in found:
        if key not in drawn:
            problems.append("%s %s is not drawn" % key)
    return problems


def fingers(name, scale, subckt="ota_folded_cascode_core", even=False):
    """Finger count of a transistor at the given main-branch scale."""
    for entry in TRANSISTORS:
        if entry[0] == subckt and entry[1] == name:
            if entry[5] is None:
                _, width, _ = schematic_devices()[(subckt, name)]
                count = width / entry[4] * scale
            else:
                count = entry[5] * scale if entry[6] else entry[5]
            count = int(math.floor(count + 0.5))
            if even and count % 2:
                count += 1
            return count
    raise KeyError(name)


class Block:
    """A cell whose nets are joined by met3 spines dropped onto met1 and met2 pins."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}
        self.stitches = []

    def pin(self, net, layer, box):
        self.pins.setdefault(net, []).append((layer, box))

    def add(self, device, x, y, nets=None, mirror_x=False, mirror_y=False, angle=0, reach=None, only=None):
        """Place a device; reach stretches its horizontal met1 and met2 pins over (left, right).

        only limits the stretch to the named nets.
        """
        placed = place(self.cell, device, x, y, mirror_x, mirror_y, angle)
        for pin, shapes in placed.items():
            net = nets.get(pin, pin) if nets else pin
            for layer, box in shapes:
                self.pin(net, layer, box)
                if reach and layer in (MET1, MET2) and (only is None or net in only):
                    self.wire(net, layer, min(reach[0], box.left), box.bottom, max(reach[1], box.right), box.top)
        return placed

    def wire(self, net, layer, x0, y0, x1, y1):
        box = rect(self.cell, layer, x0, y0, x1, y1)
        self.pin(net, layer, box)
        return box

    def spine(self, net, x, y0, y1, width=SPINE):
        box = rect(self.cell, MET3, x - width / 2, y0, x + width / 2, y1)
        self.pin(net, MET3, box)
        return box

    def strip(self, kind, net, x0, x1, y, height=0.45):
        """Tap strip from x0 to x1 with its lower edge at y."""
        device = tap(self.layout, kind, snap(x1 - x0), height)
        return self.add(device, x0, y, nets={"b": net})

    def finish(self):
        """Drop a via stack wherever a vertical met3 shape crosses a pin of its own net.

        Crossing pins that touch on one layer share one stack, because two
        stacks side by side would break the via spacing. A met1 crossing
        next to a met2 one only gets via1, bridged on met2 to the other.
        """
        dbu = self.layout.dbu
        for net, shapes in self.pins.items():
            uppers = [box for layer, box in shapes if layer == MET3 and box.height() > box.width()]
            done = set()
            for upper in uppers:
                stacked = []
                for layer in (MET2, MET1):
                    crossing = kdb.Region()
                    for lower_layer, lower in shapes:
                        cross = upper & lower
                        if lower_layer == layer and not cross.empty() and cross.width() >= upper.width() - 1e-6:
                            crossing.insert(cross.to_itype(dbu))
                    crossing.merge()
                    for polygon in crossing.each():
                        box = polygon.bbox().to_dtype(dbu)
                        key = (layer, round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
                        if box.height() < 0.14 or key in done:
                            continue
                        done.add(key)
                        near = [other for other in stacked
                                if other.bottom - 0.45 < box.top and box.bottom < other.top + 0.45]
                        if layer == MET1 and near:
                            via_stack(self.cell, MET1, MET2, box)
                            bridge = box + near[0]
                            rect(self.cell, MET2, upper.left, bridge.bottom, upper.right, bridge.top)
                            continue
                        via_stack(self.cell, layer, MET3, box, outer={MET3: upper})
                        stacked.append(box)

        # stitch rails between spines
        for net, box in self.stitches:
            segments = kdb.Region(box.to_itype(dbu))
            for layer, shape in self.pins[net]:
                if layer == MET3:
                    segments -= kdb.Region(shape.enlarged(0.4, 0).to_itype(dbu))
            for polygon in segments.each():
                piece = polygon.bbox().to_dtype(dbu)
                if piece.width() >= 0.5:
                    via_stack(self.cell, MET1, MET2, piece)

    def shorts(self):
        """Pairs of nets whose shapes come closer than 0.14 um on one layer."""
        found = []
        regions = {}
        for net, shapes in self.pins.items():
            for layer, box in shapes:
                regions.setdefault(layer, {}).setdefault(net, kdb.Region()).insert(box.to_itype(self.layout.dbu))
        for layer, nets in regions.items():
            names = sorted(nets)
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    touching = nets[first].sized(70) & nets[second].sized(70)
                    if not touching.is_empty():
                        found.append((layer, first, second, touching.bbox().to_dtype(self.layout.dbu)))
        return found

    def device(self, exports):
        """The block as a device whose pins are its met3 shapes on the exported nets."""
        pins = {net: [(layer, box) for layer, box in self.pins.get(net, []) if layer == MET3] for net in exports}
        return Device(self.cell, pins)


def well(cell, boxes, margin=0.18):
    """One nwell over the bounding box of the given boxes."""
    total = kdb.DBox()
    for box in boxes:
        total += box
    return rect(cell, NWELL, total.left - margin, total.bottom - margin, total.right + margin, total.top + margin)


def slot(index):
    return snap(SLOT / 2 + index * SLOT)


_BLOCKS = {}


def cached(build):
    """Draw a block once per layout."""
    def wrapper(layout, *args):
        key = (id(layout), build.__name__) + args
        block = _BLOCKS.get(key)
        if block is None or layout.cell(block.cell.name) is None:
            block = _BLOCKS[key] = build(layout, *args)
        return block
    wrapper.__name__ = build.__name__
    wrapper.__doc__ = build.__doc__
    return wrapper


def paired(first, shared, second, count):
    """Strips of two devices of count fingers each, first on the outer strips and both on shared between."""
    strips = [first]
    for index in range(count):
        strips += [shared, second if index % 2 == 0 else first]
    return strips


def row_width(device):
    """Diffusion width of a finger row."""
    info = device.info
    return len(info["gates"]) * (info["l"] + 0.29) + 0.29


def centred(device, middle):
    """Left edge that centres a finger row's diffusion on middle."""
    return snap(middle - row_width(device) / 2)


def finish_booster(block, x, height, cascode, inner):
    """Run a booster's full-height port spines and its inner spines, then label the ports."""
    ports = ("vss", "nbias", cascode, "out", "sense", "ref", "pbias", "vdd")
    tops = {}
    for net in ports:
        # end each port spine at its highest pin to keep it off the rows above
        tops[net] = height if net in ("vss", "vdd") else max(box.top for layer, box in block.pins[net])
        block.spine(net, x[net], 0, tops[net], width=0.3 if net == "sense" else SPINE)
    for net, (bottom, top) in inner.items():
        block.spine(net, x[net], bottom, top)
    block.finish()
    for net in ports:
        label(block.cell, MET3, net, (x[net], tops[net] / 2))
    return block


@cached
def booster_n(layout):
    """Booster of the NMOS cascodes: PMOS LVT pair in its own well, folded into NMOS cascodes."""
    block = Block(layout, "ota_booster_n")
    width = slot(11) + SLOT / 2
    half = snap(width / 2)
    full = (0, width)
    order = ["vss", "nbias", "vbncas", "fold1", "out", "ref", "mirror", "fold2", "tail", "sense", "pbias", "vdd"]
    x = {net: slot(index) for index, net in enumerate(order)}

    # place sinks on a tap
    block.strip("ptap", "vss", 0, width, 0)
    sink = finger_row(layout, "bn_sink", "nfet_01v8", 0.5, 2.0, paired("fold1", "vss", "fold2", 4),
                      ["nbias"] * 8, tracks={"fold1": [(1.5, 1)], "fold2": [(0.5, 1)]}, ends={"vss": "bottom"},
                      local=("fold1", "fold2", "vss"))
    block.add(sink, centred(sink, half), 0.95, reach=full)

    # place cascodes side by side
    cascode1 = finger_row(layout, "bn_cascode1", "nfet_01v8", 0.15, 2.0, ["out", "fold1"], ["vbncas"],
                          tracks={"out": [(1.5, 1)], "fold1": [(0.5, 1)]}, local=("out", "fold1"))
    cascode2 = finger_row(layout, "bn_cascode2", "nfet_01v8", 0.15, 2.0, ["fold2", "mirror"], ["vbncas"],
                          tracks={"fold2": [(0.5, 1)], "mirror": [(1.5, 1)]}, local=("fold2", "mirror"))
    block.add(cascode1, x["out"] - 0.365, 5.0, reach=(0, 4.3))
    block.add(cascode2, x["mirror"] - 0.365, 5.0, reach=(4.5, width))
    block.wire("vbncas", MET1, 0, 7.22, width, 7.51)

    # place the pair in its well
    block.strip("ntap", "tail", 0, width, 7.9)
    pair = finger_row(layout, "bn_pair", "pfet_01v8_lvt", 0.5, 4.0, paired("fold1", "tail", "fold2", 4),
                      ["sense", "ref", "ref", "sense"] * 2,
                      tracks={"fold1": [(0.6, 1)], "tail": [(2.0, 1)], "fold2": [(3.4, 1)]},
                      local=("fold1", "fold2"))
    block.add(pair, centred(pair, half), 9.3, reach=full)
    well(block.cell, [kdb.DBox(0, 7.9, width, 13.3)])

    # place loads and tail source
    block.strip("ntap", "vdd", 0, width, 14.95)
    load = finger_row(layout, "bn_load", "pfet_01v8_lvt", 0.5, 1.0, paired("out", "vdd", "mirror", 4),
                      ["mirror"] * 8, tracks={"out": [(0.27, 1)], "mirror": [(0.73, 1)]}, ends={"vdd": "bottom"},
                      local=("out", "mirror"))
    block.add(load, centred(load, half), 15.9, reach=full)
    source = finger_row(layout, "bn_tail", "pfet_01v8", 0.5, 4.0, ["vdd", "tail"] * 2 + ["vdd"], ["pbias"] * 4,
                        tracks={"tail": [(2.0, 1)]}, ends={"vdd": "bottom"}, local=("tail", "vdd"))
    block.add(source, centred(source, half), 18.2, reach=full)
    well(block.cell, [kdb.DBox(0, 14.95, width, 22.2)])
    height = 22.75

    return finish_booster(block, x, height, "vbncas", {"fold1": (0.95, 13.3), "fold2": (0.95, 13.3),
                                                       "mirror": (5.0, 17.5), "tail": (7.9, 22.2)})


@cached
def booster_p(layout):
    """Booster of the PMOS cascodes: NMOS LVT pair folded into PMOS cascodes."""
    block = Block(layout, "ota_booster_p")
    width = slot(12) + SLOT / 2
    half = snap(width / 2)
    full = (0, width)
    order = ["vss", "nbias", "vbpcas", "fold1", "out", "ref", "mirror", "fold2", "tail", "sense", "pbias", "vdd"]
    x = {net: slot(index) for index, net in enumerate(order)}

    # place tail and load on a tap
    block.strip("ptap", "vss", 0, width, 0)
    sink = finger_row(layout, "bp_tail", "nfet_01v8", 0.5, 2.0, ["vss", "tail", "vss", "tail"], ["nbias"] * 3,
                      tracks={"tail": [(1.0, 1)]}, ends={"vss": "bottom"}, local=("tail", "vss"))
    block.add(sink, half - 1.33, 0.95, reach=full)
    load = finger_row(layout, "bp_load", "nfet_01v8", 0.5, 2.0, ["out", "vss", "mirror"], ["mirror"] * 2,
                      tracks={"out": [(1.5, 1)], "mirror": [(0.5, 1)]}, ends={"vss": "bottom"},
                      local=("out", "mirror"))
    block.add(load, centred(load, half), 5.2, reach=full)

    # place the pair
    pair = finger_row(layout, "bp_pair", "nfet_01v8_lvt", 0.15, 6.0, ["fold1", "tail", "fold2", "tail", "fold1"],
                      ["sense", "ref", "ref", "sense"],
                      tracks={"fold1": [(1.0, 1)], "tail": [(3.0, 1)], "fold2": [(5.0, 1)]},
                      local=("fold1", "fold2"))
    block.add(pair, half - 1.025, 8.75, reach=full)

    # place cascodes and folding sources
    cascode1 = finger_row(layout, "bp_cascode1", "pfet_01v8", 0.15, 4.0, ["out", "fold1"] * 2, ["vbpcas"] * 3,
                          tracks={"out": [(3.0, 1)], "fold1": [(1.0, 1)]}, local=("out", "fold1"))
    cascode2 = finger_row(layout, "bp_cascode2", "pfet_01v8", 0.15, 4.0, ["fold2", "mirror"] * 2, ["vbpcas"] * 3,
                          tracks={"fold2": [(1.0, 1)], "mirror": [(3.0, 1)]}, local=("fold2", "mirror"))
    block.add(cascode1, snap(4.25 - row_width(cascode1)), 15.8, reach=(0, 4.3))
    block.add(cascode2, 4.55, 15.8, reach=(4.5, width))

    # Join the two cascodes' implants, whose edges would otherwise sit closer than psdm.1 allows.
    rect(block.cell, PSDM, snap(4.25 - row_width(cascode1)) - 0.125, 15.675, 4.55 + row_width(cascode2) + 0.125,
         19.925)
    block.wire("vbpcas", MET1, 0, 20.02, width, 20.31)
    block.strip("ntap", "vdd", 0, width, 20.55)
    sources = finger_row(layout, "bp_source", "pfet_01v8", 0.5, 4.0, paired("fold1", "vdd", "fold2", 6),
                         ["pbias"] * 12, tracks={"fold1": [(1.0, 1)], "fold2": [(3.0, 1)]}, ends={"vdd": "bottom"},
                         local=("fold1", "fold2", "vdd"))
    block.add(sources, centred(sources, half), 21.5, reach=full)
    well(block.cell, [kdb.DBox(0, 15.8, width, 25.5)])
    height = 26.05

    return finish_booster(block, x, height, "vbpcas", {"fold1": (8.75, 25.5), "fold2": (8.75, 25.5),
                                                       "mirror": (5.2, 19.8), "tail": (0.95, 14.75)})


def interleaved(count, first, second, source):
    """Strips of two devices of count fingers each on a shared source, mirror-symmetric.

    An even count starts and ends on a source strip, an odd count on drains.
    """
    drains = count if count % 2 == 0 else count + 1
    order = [first if index % 2 == 0 else second for index in range(drains)]
    strips = []
    for drain in order:
        strips += [source, drain] if count % 2 == 0 else [drain, source]
    if count % 2 == 0:
        strips.append(source)
    else:
        strips.pop()
    return strips


def abba(count, first, second, source):
    """Strips and gates of an ABBA row of count fingers, drains at both ends.

    first and second are (drain, gate) pairs.
    """
    strips = [source if index % 2 else (first, second)[(index // 2) % 2][0] for index in range(count + 1)]
    gates = []
    for index in range(count):
        drain = strips[index] if index % 2 == 0 else strips[index + 1]
        gates.append(first[1] if drain == first[0] else second[1])
    return strips, gates


def spread(count, total):
    """count flags set among total positions, spread evenly."""
    return [(index * count) // total != ((index + 1) * count) // total for index in range(total)]


def finger_count(strips, gates):
    """Fingers of each (drain or source net, gate net), counting both strips of a finger."""
    counts = {}
    for index, gate in enumerate(gates):
        for net in (strips[index], strips[index + 1]):
            counts[(net, gate)] = counts.get((net, gate), 0) + 1
    return counts


def split(total, parts):
    return [total // parts + (1 if index < total % parts else 0) for index in range(parts)]


def rail(block, net, y0, y1, x0, x1):
    """Supply rail on met1 and met2, stitched together between the spines."""
    for layer in (MET1, MET2):
        block.wire(net, layer, x0, y0, x1, y1)
    block.stitches.append((net, kdb.DBox(x0, y0, x1, y1)))

class Plan:
    """Sizes and heights that the OTA's sections hand on to the ones drawn after them."""

    def __init__(self, layout, scale):
        self.layout = layout
        self.scale = scale


def outline(block, plan):
    """Size the cascode columns and lay the supply rails."""
    scale = plan.scale
    ncount = fingers("XMCNP", scale)
    pcount = fingers("XMCPP", scale)
    pinner = 0.89
    pouter = snap(pinner + pcount * 0.64 + 0.29)
    ninner = snap(pouter + 1.59)
    nouter = snap(ninner + ncount * 0.44 + 0.29)
    half = max(33.0, snap(nouter + 23.8))
    inner = (-half + 2.0, half - 2.0)

    # lay supply rails
    rail(block, "vss", 0.0, 1.0, -half, half)
    rail(block, "vdd", 1.4, 2.4, -half, half)
    plan.ncount, plan.pcount = ncount, pcount
    plan.pinner, plan.pouter, plan.ninner, plan.nouter = pinner, pouter, ninner, nouter
    plan.half, plan.inner = half, inner


def bias_section(block, plan):
    """Bias resistors, buses and mirror rows along the bottom edge."""
    layout, inner = plan.layout, plan.inner

    # place bias resistors
    resistors = [("XR3", "refn", "vss", 3.3), ("XR4", "vdd", "refp", 4.7), ("XR1", "nbias", "ibias", 6.1),
                 ("XR2", "pbias", "vbpcas", 7.5)]
    for name, low, high, y in resistors:
        body = resistor(layout, RESISTORS[name])
        length = body.cell.dbbox().height() - 0.4
        block.add(body, snap(length / 2), y, nets={"a": high, "b": low}, angle=90)
    longest = max(RESISTORS.values()) + 4.16
    rect(block.cell, RPM, -longest / 2 - 0.2, 3.3 - 0.29, longest / 2 + 0.2, 7.5 + 0.69 + 0.29)

    # connect resistor heads
    heads = {"refn": (-30.6, 3.3), "vss": (30.6, 3.3), "vdd": (-26.8, 4.7), "refp": (26.8, 4.7),
             "nbias": (-29.6, 6.1), "ibias": (29.6, 6.1), "pbias": (-23.8, 7.5), "vbpcas": (23.8, 7.5)}

    # lay bias buses
    buses = ["nbias", "ibias", "pbias", "vbpcas", "refn", "refp", "cmfbn", "local"]
    bus_y = {net: 9.0 + 0.7 * index for index, net in enumerate(buses)}
    for net in buses[:-1]:
        block.wire(net, MET2, inner[0], bus_y[net], inner[1], bus_y[net] + 0.4)
    for net, (x, y) in heads.items():
        if net in ("vss", "vdd"):
            block.spine(net, x, 0.0 if net == "vss" else 1.4, y + 0.69)
        else:
            block.spine(net, x, y, bus_y[net] + 0.4)

    # define bias NMOS rows
    base = 15.5
    row_a = finger_row(layout, "ota_bias_a", "nfet_01v8", 0.5, 2.0, ["refp", "refp5", "vss", "nbias1", "nbias"],
                       ["ibias", "nbias", "nbias", "ibias"],
                       tracks={"nbias": [(0.4, 1)], "vss": [(1.0, 1)], "refp": [(1.6, 1)]})
    row_b = finger_row(layout, "ota_bias_b", "nfet_01v8", 0.5, 2.0, ["cmfbn", "cmfbn7", "vss"], ["ibias", "cmfbn"],
                       tracks={"cmfbn": [(0.6, 1)], "vss": [(1.4, 1)]})
    row_c = finger_row(layout, "ota_bias_c", "nfet_01v8", 0.5, 2.0, ["vbpcas", "vss"], ["nbias"],
                       tracks={"vbpcas": [(1.0, 1)]}, ends={"vss": "bottom"})
    nmos = [(row_a, -7.2, -3.2, {"ibias": -3.6, "nbias": -4.4, "vss": -5.2, "refp": -6.0}),
            (row_b, -10.0, -7.6, {"ibias": -8.0, "cmfbn": -8.8, "vss": -9.6}),
            (row_c, -12.8, -10.4, {"nbias": -10.8, "vss": -11.6, "vbpcas": -12.4})]

    # Define bias PMOS rows. Each cascode sits in a well of its own, tied to its source.
    row_p1 = finger_row(layout, "ota_bias_p1", "pfet_01v8", 0.5, 4.0, ["pbias2", "vdd", "refn4"], ["pbias"] * 2,
                        tracks={"pbias2": [(1.0, 1)], "refn4": [(3.0, 1)]}, ends={"vdd": "bottom"})
    row_p2 = finger_row(layout, "ota_bias_p2", "pfet_01v8", 0.5, 4.0, ["cmfbn6", "vdd"], ["pbias"],
                        tracks={"cmfbn6": [(2.0, 1)]}, ends={"vdd": "bottom"})
    cascodes = {}
    for name, drain, source in (("c2", "pbias", "pbias2"), ("c4", "refn", "refn4"), ("c6", "cmfbn", "cmfbn6")):
        cascodes[name] = finger_row(layout, "ota_bias_" + name, "pfet_01v8", 0.5, 4.0, [drain, source], ["vbpcas"],
                                    tracks={drain: [(1.0, 1)], source: [(3.0, 1)]})
    pmos = [(cascodes["c2"], 3.2, 5.6, {"pbias": 3.6, "pbias2": 4.4, "vbpcas": 5.2}, "pbias2"),
            (row_p1, 7.3, 10.5, {"pbias2": 7.7, "pbias": 8.5, "vdd": 9.3, "refn4": 10.1}, "vdd"),
            (cascodes["c4"], 12.2, 14.6, {"refn4": 12.6, "vbpcas": 13.4, "refn": 14.2}, "refn4"),
            (cascodes["c6"], 16.3, 18.7, {"cmfbn": 16.7, "vbpcas": 17.5, "cmfbn6": 18.3}, "cmfbn6"),
            (row_p2, 20.4, 22.8, {"cmfbn6": 20.8, "pbias": 21.6, "vdd": 22.4}, "vdd")]
    for device, x0, x1, spines in nmos:
        width = device.cell.dbbox().width() - 0.25
        block.add(device, snap((x0 + x1) / 2 - width / 2), base, reach=(x0, x1))
    block.strip("ptap", "vss", -12.8, -3.2, 18.5)
    for device, x0, x1, spines, well_net in pmos:
        width = device.cell.dbbox().width() - 0.36
        block.add(device, snap((x0 + x1) / 2 - width / 2), base, reach=(x0, x1))
        block.strip("ntap", well_net, x0, x1, base - 0.95)
        well(block.cell, [kdb.DBox(x0, base - 0.95, x1, base + 4.0)])
    block.wire("pbias2", MET2, 4.2, bus_y["local"], 7.9, bus_y["local"] + 0.4)
    block.wire("refn4", MET2, 9.9, bus_y["local"], 12.8, bus_y["local"] + 0.4)
    block.wire("cmfbn6", MET2, 18.1, bus_y["local"], 21.0, bus_y["local"] + 0.4)

    # drop bias spines
    for device, x0, x1, spines, *_ in nmos + pmos:
        for net, x in spines.items():
            if net == "vss":
                block.spine(net, x, 0.0, 18.95)
            elif net == "vdd":
                block.spine(net, x, 1.4, base + 4.0)
            else:
                bottom = bus_y.get(net, bus_y["local"])
                block.spine(net, x, bottom, base + 4.6)
    plan.bus_y = bus_y


def sink_section(block, plan):
    """Interleaved NMOS sinks and the lower channel above them."""
    layout, scale, half, inner, bus_y = plan.layout, plan.scale, plan.half, plan.inner, plan.bus_y

    # place interleaved NMOS sinks
    fixed = fingers("XMSP", scale)
    steered = fingers("XMCMP", scale)
    sink_rows = max(1, math.ceil((fixed + steered) / 40))
    y = 20.7
    sinks_bottom = y + 1.5
    for fixed_row, steered_row in zip(split(fixed, sink_rows), split(steered, sink_rows)):
        count = fixed_row + steered_row
        strips = interleaved(count, "foldnp", "foldnn", "vss")
        gates = ["nbias" if flag else "cmfbp" for flag in spread(fixed_row, count)]
        gates += gates[::-1]
        tally = finger_count(strips, gates)
        assert tally[("foldnp", "nbias")] == tally[("foldnn", "nbias")] == fixed_row
        assert tally[("foldnp", "cmfbp")] == tally[("foldnn", "cmfbp")] == steered_row
        row = finger_row(layout, "ota_sinks_%d_%d" % (fixed_row, steered_row), "nfet_01v8", 0.5, 2.0, strips, gates,
                         tracks={"foldnp": [(0.35, 1)], "vss": [(1.0, 1)], "foldnn": [(1.65, 1)]},
                         local=("foldnp", "foldnn", "vss"))
        block.strip("ptap", "vss", -half, half, y)
        block.add(row, -snap(row.cell.dbbox().width() / 2 - 0.125), y + 1.5, reach=inner,
                  only=("vss", "nbias", "cmfbp"))
        y += 1.5 + 2.0 + 0.69 + 0.4
    sinks_top = y - 0.4
    fold_ends = {"foldnp": snap(sinks_bottom + 0.35 - 0.16), "foldnn": snap(sinks_bottom + 1.65 - 0.16)}

    # lay the lower channel
    lower = ["gatenp", "vss", "vdd", "nbias", "pbias", "vbpcas", "ibias", "refn", "refp"]
    channel = {net: snap(sinks_top + 0.4 + 0.7 * index) for index, net in enumerate(lower)}
    for net in lower:
        if net == "gatenp":
            block.wire(net, MET2, inner[0], channel[net], -0.25, channel[net] + 0.4)
            block.wire(net[:-1] + "n", MET2, 0.25, channel[net], inner[1], channel[net] + 0.4)
        elif net in ("vss", "vdd"):
            block.wire(net, MET2, -half, channel[net], half, channel[net] + 0.4)
        else:
            block.wire(net, MET2, inner[0], channel[net], inner[1], channel[net] + 0.4)
    for sign in (-1, 1):
        block.spine("vss", sign * (half - 2.4), 20.7, channel["vss"] + 0.4)
    for net, x in (("nbias", -0.8), ("pbias", 0.8), ("vbpcas", -1.6), ("ibias", 1.6), ("refn", -2.4),
                   ("refp", 2.4)):
        block.spine(net, x, bus_y[net], channel[net] + 0.4)
    block.spine("cmfbp", 0.0, 0.0, sinks_top)
    block.spine("ibias", -16.0, 0.0, bus_y["ibias"] + 0.4)
    block.spine("cmfbn", 25.2, 0.0, bus_y["cmfbn"] + 0.4)
    band = snap(channel["refp"] + 0.9)
    cascode = snap(band + 1.0)
    plan.sinks_bottom, plan.fold_ends, plan.channel, plan.cascode = sinks_bottom, fold_ends, channel, cascode


def cascode_section(block, plan):
    """Both cascode columns of each side and the upper channel above them."""
    layout, half, inner, channel, cascode = plan.layout, plan.half, plan.inner, plan.channel, plan.cascode
    ncount, pcount = plan.ncount, plan.pcount
    pinner, pouter, ninner, nouter = plan.pinner, plan.pouter, plan.ninner, plan.nouter
    sinks_bottom = plan.sinks_bottom

    # Place cascodes. Their source strips keep full met1, because li1 along
    # them would add series resistance to the folding nodes.
    for side, sign in (("p", -1), ("n", 1)):
        strips = ["fold" + "n" + side if index % 2 == 0 else "out" + side for index in range(ncount + 1)]
        ncas = finger_row(layout, "ota_cascode_n" + side, "nfet_01v8", 0.15, 10.0, strips, ["gaten" + side] * ncount,
                          tracks={"foldn" + side: [(2.5, 2)], "out" + side: [(7.5, 2)]},
                          local=("out" + side,))
        strips = ["fold" + "p" + side if index % 2 == 0 else "out" + side for index in range(pcount + 1)]
        pcas = finger_row(layout, "ota_cascode_p" + side, "pfet_01v8_lvt", 0.35, 10.0, strips,
                          ["gatep" + side] * pcount,
                          tracks={"foldp" + side: [(2.5, 2)], "out" + side: [(7.5, 2)]},
                          local=("out" + side,))
        if sign < 0:
            block.add(pcas, -pouter, cascode, reach=(-pouter, -pinner))
            block.add(ncas, -nouter, cascode + 10.0, mirror_y=True, reach=(-nouter - 0.35, -ninner + 0.3))
        else:
            block.add(pcas, pouter, cascode, mirror_x=True, reach=(pinner, pouter))
            block.add(ncas, nouter, cascode + 10.0, mirror_x=True, mirror_y=True, reach=(ninner - 0.3, nouter + 0.35))
        edges = sorted((sign * (nouter + 0.35), sign * (ninner - 0.3)))
        block.strip("ptap", "vss", edges[0], edges[1], cascode + 10.5)

    # tap the cascode well
    block.strip("ntap", "vdd", -pouter, pouter, cascode - 0.95)
    for sign in (-1, 1):
        block.spine("vdd", sign * (pouter - 1.5), channel["vdd"], cascode - 0.5)

    # lay the upper channel
    upper = ["outp", "gatepp", "vss"]
    top_channel = {net: snap(cascode + 11.45 + 0.7 * index) for index, net in enumerate(upper)}
    for net in upper:
        edge = half if net in ("vss", "outp") else inner[1]
        if net == "vss":
            block.wire(net, MET2, -edge, top_channel[net], edge, top_channel[net] + 0.4)
        else:
            block.wire(net, MET2, -edge, top_channel[net], -0.25, top_channel[net] + 0.4)
            block.wire(net[:-1] + "n", MET2, 0.25, top_channel[net], edge, top_channel[net] + 0.4)

    # run cascode spines
    for side, sign in (("p", -1), ("n", 1)):
        block.spine("foldn" + side, sign * (nouter - 0.7), sinks_bottom, cascode + 8.0)
        block.spine("gaten" + side, sign * (nouter + 0.1), channel["gatenp"], cascode - 0.1)
        block.spine("out" + side, sign * (nouter - 1.5), cascode + 2.0, top_channel["outp"] + 0.4)
        block.spine("out" + side, sign * (pouter - 0.7), cascode + 7.0, top_channel["outp"] + 0.4)
        block.spine("gatep" + side, sign * (pouter - 1.5), cascode + 10.0, top_channel["gatepp"] + 0.4)
        block.spine("vss", sign * (nouter - 0.7), cascode + 10.5, top_channel["vss"] + 0.4)
    fold_base = snap(top_channel["vss"] + 1.4)
    plan.top_channel, plan.fold_base = top_channel, fold_base


def folding_section(block, plan):
    """Interleaved PMOS folding sources in one well."""
    layout, scale, half, inner, channel = plan.layout, plan.scale, plan.half, plan.inner, plan.channel
    fold_base, fold_ends, cascode, pouter = plan.fold_base, plan.fold_ends, plan.cascode, plan.pouter

    # place interleaved folding sources
    sources = fingers("XMFP", scale)
    source_rows = max(2, math.ceil(sources / 36))
    y = fold_base
    fold_tracks = []
    for count in split(sources, source_rows):
        strips = interleaved(count, "foldpp", "foldpn", "vdd")
        row = finger_row(layout, "ota_sources_%d" % count, "pfet_01v8", 0.5, 4.0, strips, ["pbias"] * (2 * count),
                         tracks={"foldpp": [(1.1, 1)], "foldpn": [(2.9, 1)]}, ends={"vdd": "bottom"},
                         local=("foldpp", "foldpn", "vdd"))
        block.strip("ntap", "vdd", -half, half, y)
        block.add(row, -snap(row.cell.dbbox().width() / 2 - 0.18), y + 0.95, reach=inner, only=("vdd", "pbias"))
        fold_tracks.append(y + 0.95)
        y += 0.95 + 4.0 + 0.53 + 0.32
    fold_top = y - 0.32 - 0.53
    fold_ends.update({"foldpp": snap(fold_tracks[-1] + 1.1 - 0.16), "foldpn": snap(fold_tracks[-1] + 2.9 - 0.16)})
    rect(block.cell, NWELL, -half - 0.18, fold_base - 0.18, half + 0.18, fold_top + 0.18)
    rect(block.cell, NWELL, -pouter - 0.18, cascode - 1.13, pouter + 0.18, fold_base)
    for sign in (-1, 1):
        block.spine("pbias", sign * 3.2, channel["pbias"], fold_top + 0.53)
    plan.fold_top = fold_top


def pair_section(block, plan):
    """Tail rows, then the input pair in ABBA order with a dummy at each row end."""
    layout, scale, half, inner, channel, fold_top = (plan.layout, plan.scale, plan.half, plan.inner, plan.channel,
                                                     plan.fold_top)

    # place the tail
    tail = fingers("XMTAIL", scale, even=True)
    tail_rows = max(1, math.ceil(tail / 70))
    y = snap(fold_top + 0.18 + 0.67)
    tail_bottom = y + 0.95
    for count in split(tail // 2, tail_rows):
        strips = ["vss" if index % 2 == 0 else "tail" for index in range(2 * count + 1)]
        row = finger_row(layout, "ota_tail_%d" % (2 * count), "nfet_01v8", 0.5, 2.0, strips, ["nbias"] * (2 * count),
                         tracks={"tail": [(1.0, 2)]}, ends={"vss": "bottom"})
        block.strip("ptap", "vss", -half, half, y)
        block.add(row, -snap(row.cell.dbbox().width() / 2 - 0.125), y + 0.95, reach=inner)
        y += 0.95 + 2.0 + 0.53 + 0.32
    tail_top = y - 0.32 - 0.53
    for sign in (-1, 1):
        block.spine("nbias", sign * 4.0, channel["nbias"], tail_top + 0.53)

    # place ABBA pair rows and dummies
    pair = fingers("XMINP", scale)
    plus = ("foldpn", "inp")
    minus = ("foldpp", "inn")
    y = snap(tail_top + 0.85)
    block.strip("ptap", "vss", -half, half, y)
    band = snap(y + 1.1)
    y = snap(y + 1.4)
    pair_bottom = y
    dummy_edge = 0.0
    dummy = finger_row(layout, "ota_pair_dummy", "nfet_01v8", 0.18, 10.0, ["vss", "vss"], ["vss"],
                       ends={"vss": "bottom"})
    for index, first, second in ((0, minus, plus), (1, plus, minus)):
        strips, gates = abba(pair, first, second, "tail")
        row = finger_row(layout, "ota_pair_%d" % index, "nfet_01v8", 0.18, 10.0, strips, gates,
                         tracks={"tail": [(1.2, 2), (8.8, 2)], "foldpp": [(3.6, 2)], "foldpn": [(6.4, 2)]},
                         local=("foldpp", "foldpn"))
        width = row.cell.dbbox().width() - 0.25
        block.add(row, -snap(width / 2), y, reach=(-snap(width / 2), snap(width / 2)))
        for sign in (-1, 1):
            x0 = sign * snap(width / 2 + 0.27) - (0.76 if sign < 0 else 0)
            block.add(dummy, x0, y, reach=(x0, x0 + 0.76))
            dummy_edge = max(dummy_edge, abs(x0), abs(x0 + 0.76))
        y = snap(y + 10.0 + 1.9)
    pair_top = snap(y - 1.9)
    rect(block.cell, NSDM, -dummy_edge - 0.125, pair_bottom - 0.125, dummy_edge + 0.125, pair_top + 0.125)
    dummy_x = snap(width / 2 + 0.27 + 0.38)
    plan.tail_bottom, plan.pair_bottom, plan.pair_top, plan.band, plan.dummy_x = (tail_bottom, pair_bottom, pair_top,
                                                                                  band, dummy_x)


def booster_section(block, plan):
    """Four boosters beside the pair, each spine dropped to its channel."""
    layout, half, band, channel, top_channel, fold_ends = (plan.layout, plan.half, plan.band, plan.channel,
                                                           plan.top_channel, plan.fold_ends)

    # place boosters beside the pair
    booster_cells = {"n": booster_n(layout), "p": booster_p(layout)}
    band_top = band
    for side, sign in (("p", -1), ("n", 1)):
        for kind, origin in (("n", half - 2.0), ("p", half - 13.3)):
            booster = booster_cells[kind].device(["sense", "ref", "out", "pbias", "nbias", "vbncas", "vbpcas",
                                                  "vdd", "vss"])
            nets = {"sense": "fold%s%s" % (kind, side), "out": "gate%s%s" % (kind, side),
                    "ref": "refn" if kind == "n" else "refp", "vbncas": "ibias"}
            block.add(booster, sign * origin, band, nets=nets, mirror_x=sign > 0)
            for pin, shapes in booster.pins.items():
                for layer, box in shapes:
                    net = nets.get(pin, pin)
                    plain = net[:-1] + "p" if net.startswith(("fold", "gate")) else net
                    x = sign * origin + (-1 if sign > 0 else 1) * box.center().x
                    if net.startswith("fold"):
                        bottom = fold_ends[net]
                    elif plain in top_channel and kind == "p":
                        bottom = top_channel[plain]
                    else:
                        bottom = channel[plain]
                    block.spine(net, x, bottom, band + 0.01, width=0.3 if pin == "sense" else SPINE)
                    band_top = max(band_top, band + box.top)
    plan.band_top = band_top


def ota_folded_cascode(layout, scale=1.0):
    """Gain-boosted folded-cascode OTA, p side left of x = 0 and n side right of it."""
    block = Block(layout, "ota_folded_cascode")
    plan = Plan(layout, scale)

    # draw the sections from the bottom edge up
    for section in (outline, bias_section, sink_section, cascode_section, folding_section, pair_section,
                    booster_section):
        section(block, plan)
    half, cascode, top_channel = plan.half, plan.cascode, plan.top_channel
    pair_bottom, pair_top, tail_bottom, dummy_x = plan.pair_bottom, plan.pair_top, plan.tail_bottom, plan.dummy_x
    band_top = plan.band_top

    # tap along the top edge
    top_tap = snap(max(pair_top + 1.1, band_top + 0.4))
    block.strip("ptap", "vss", -half, half, top_tap)
    top = snap(top_tap + 1.0)

    # run pair and folding spines
    block.spine("tail", 0.0, tail_bottom, pair_top)
    fold_reach = snap(pair_top - 10.0 + 6.4 + 0.32)
    block.spine("foldpp", -1.2, cascode + 2.5 - 0.32, fold_reach, width=0.3)
    block.spine("foldpn", 1.2, cascode + 2.5 - 0.32, fold_reach, width=0.3)
    block.spine("inp", -2.0, pair_bottom - 0.8, top)
    block.spine("inn", 2.0, pair_bottom - 0.8, top)
    for sign in (-1, 1):
        block.spine("vss", sign * dummy_x, pair_bottom - 0.6, top_tap + 0.45)

    # run supply spines at the edges
    for sign in (-1, 1):
        block.spine("vss", sign * (half - 0.4), 0.0, top)
        block.spine("vdd", sign * (half - 1.2), 1.4, top)
    block.finish()

    # label the ports
    label(block.cell, MET3, "inp", (-2.0, top - 0.3))
    label(block.cell, MET3, "inn", (2.0, top - 0.3))
    label(block.cell, MET2, "outp", (-half + 0.3, top_channel["outp"] + 0.2))
    label(block.cell, MET2, "outn", (half - 0.3, top_channel["outp"] + 0.2))
    label(block.cell, MET3, "cmfbp", (0.0, 0.3))
    label(block.cell, MET3, "ibias", (-16.0, 0.3))
    label(block.cell, MET3, "cmfbn", (25.2, 0.3))
    label(block.cell, MET2, "vss", (-20.0, 0.5))
    label(block.cell, MET2, "vdd", (-20.0, 1.9))
    return block


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "ota.gds"
    scale = float(sys.argv[2]) if len(sys.argv) > 2 else 1.0
    problems = check_table()
    for problem in problems:
        print("table: %s" % problem)
    print("checked the device table against %s, %d differences" % (os.path.basename(SCHEMATIC), len(problems)))
    layout = kdb.Layout()
    layout.dbu = 0.001

    # draw the boosters and the OTA
    for build in (booster_n, booster_p, ota_folded_cascode):
        block = build(layout, scale) if build is ota_folded_cascode else build(layout)
        for layer, first, second, box in block.shorts():
            print("short on %s between %s and %s at %s" % (layer, first, second, box))
        print("drew %s, %.2f x %.2f um" % (block.cell.name, block.cell.dbbox().width(), block.cell.dbbox().height()))

    # list the main branch as drawn
    for subckt, name, kind, length, finger, count, main in TRANSISTORS:
        if main:
            drawn = fingers(name, scale, even=name == "XMTAIL")
            print("  %-7s %-14s W=%g L=%g nf=%d" % (name, kind, drawn * finger, length, drawn))
    layout.write(output)
    print("wrote %s" % output)
