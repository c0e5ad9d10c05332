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

# Map the networks' and OTAs' pins to core nets
S1 = {"sigp": "inp", "sign": "inn", "leftp": "c1lp", "leftn": "c1ln", "rightp": "c1rp", "rightn": "c1rn",
      "vgp": "g1a", "vgn": "g1b", "ph": "p1", "phb": "p1b", "pheb": "p1eb", "other": "p2", "otherb": "p2b"}
S4 = {"sigp": "outn", "sign": "outp", "leftp": "c4lp", "leftn": "c4ln", "rightp": "c4rp", "rightn": "c4rn",
      "vgp": "g1a", "vgn": "g1b", "ph": "p1", "phb": "p1b", "pheb": "p1eb", "other": "p2", "otherb": "p2b"}
S5 = {"sigp": "v1p", "sign": "v1n", "leftp": "c5lp", "leftn": "c5ln", "rightp": "c5rp", "rightn": "c5rn",
      "vgp": "g2a", "vgn": "g2b", "ph": "p2", "phb": "p2b", "pheb": "p2eb", "other": "p1", "otherb": "p1b"}
S6 = {"sigp": "outn", "sign": "outp", "leftp": "c6lp", "leftn": "c6ln", "rightp": "c6rp", "rightn": "c6rn",
      "vgp": "g2a", "vgn": "g2b"}
OTA1 = {"inp": "g1b", "inn": "g1a", "outp": "v1p", "outn": "v1n", "cmfbp": "cmfb1", "cmfbn": "cmref1",
        "ibias": "ibias_1"}
OTA2 = {"inp": "g2b", "inn": "g2a", "outp": "outp", "outn": "outn", "cmfbp": "cmfb2", "cmfbn": "cmref2",
        "ibias": "ibias_2"}

# Stack every block on the axis, from the bottom edge up: cell, instance, turned over, cell pin to core net.
# Each capacitor array faces the switches of its pairs, and each OTA faces the switches on its virtual grounds.
STACK = [
    ("sc_caps1", "caps1", False, {}),
    ("sc_switches_b", "s1", True, S1),
    ("sc_switches_b", "s4", False, S4),
    ("ota", "ota1", True, OTA1),
    ("sc_cmfb", "cmfb1", True, {"outp": "v1p", "outn": "v1n", "cmfbp": "cmfb1", "cmfbn": "cmref1"}),
    ("sc_reset", "reset", False, {}),
    ("sc_cmfb", "cmfb2", False, {"cmfbp": "cmfb2", "cmfbn": "cmref2"}),
    ("ota", "ota2", False, OTA2),
    ("sc_switches_b", "s5", True, S5),
    ("sc_switches_a", "s6", False, S6),
    ("sc_caps2", "caps2", True, {}),
]

# Place cells beside a block as a mirrored pair: instance, cell, p side nets, n side nets
BESIDE = {
    "s1": ("sc_side_switch", {"a": "dp", "b": "g1a", "gb": "p2b"}, {"a": "dn", "b": "g1b", "gb": "p2b"}),
    "s4": ("sc_side_switch", {"a": "g1a", "b": "vcmi", "gb": "rstb"}, {"a": "g1b", "b": "vcmi", "gb": "rstb"}),
    "s5": ("sc_side_switch", {"a": "g2a", "b": "vcmi", "gb": "rstb"}, {"a": "g2b", "b": "vcmi", "gb": "rstb"}),
}
BESIDE_GAP = 1.5

# Nets that enter on the bottom edge
BUS = ("vss", "vdd", "p1", "p1b", "p1eb", "p2", "p2b", "p2eb", "rst", "vcm", "vcmi", "ibias_1", "ibias_2")

# Differential pairs, the p side net first
PAIRS = [("g1a", "g1b"), ("g2a", "g2b"), ("v1p", "v1n"), ("outp", "outn"), ("inp", "inn"), ("dp", "dn")]
PAIRS += [("c%d%sp" % (number, end), "c%d%sn" % (number, end)) for number in (1, 4, 5, 6) for end in "lr"]

# Give trunks out from the axis in this order, virtual grounds and outputs nearest
PRIORITY = ["g1a", "g2a", "v1p", "outp", "c1rp", "c4rp", "c5rp", "c6rp", "c1lp", "c4lp", "c5lp", "c6lp",
            "cmfb1", "cmfb2", "cmref1", "cmref2", "inp"]

# Widen the supplies
WIDTH = {"vdd": 2.0, "vss": 2.0}

# OTA supply spines, full height, met3
SPINES = {"vss": (-32.9, 32.9), "vdd": (-32.1, 32.1)}

LANE = 0.3
CLEAR = 0.69
PAD = 0.4
TRACK = 0.4
GAP = 0.6
EDGE = 1.0
MARGIN = 1.2
SHARE = 0.5
STEP = 0.05

# Space signal trunks well apart, because each runs beside its neighbour for most of the core's height
SPREAD = 2.4


def build_parts(layout):
    """Draw each block once; returns name to cell."""
    network = switches.sc_switches_b(layout)
    return {
        "ota": ota.ota_folded_cascode(layout).cell,
        "sc_switches_b": network,
        "sc_switches_a": switches.sc_switches_a(layout),
        "sc_reset": switches.sc_reset(layout),
        "sc_cmfb": switches.sc_cmfb(layout),
        "sc_caps1": capacitors.sc_caps1(layout),
        "sc_caps2": capacitors.sc_caps2(layout),
        "sc_side_switch": switches.sc_side_switch(layout, network.dbbox().top),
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


def via(cell, x, y, width=PAD, height=PAD):
    width, height = max(width, PAD), max(height, PAD)
    via_stack(cell, MET2, MET3, kdb.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))


def vertical(cell, x, y0, y1, width=LANE):
    rect(cell, MET3, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(cell, y, x0, x1, width=TRACK):
    rect(cell, MET2, min(x0, x1) - PAD / 2, y - width / 2, max(x0, x1) + PAD / 2, y + width / 2)


def partners():
    mirror = {}
    for first, second in PAIRS:
        mirror[first], mirror[second] = second, first
    return mirror


def key(x):
    return round(x, 2)


class Level:
    """One block of the stack with its pins in the block's own frame, turned over if flipped."""

    def __init__(self, layout, cell, name, flipped, nets, beside=None):
        self.cell = cell
        self.name = name
        self.flipped = flipped
        box = cell.dbbox()
        self.height = box.top
        self.half = max(-box.left, box.right)
        self.beside = []
        if beside:
            # mirror the n side cell onto the p side, so the pair is symmetric about the axis
            other, p_nets, n_nets = beside
            width = other.dbbox().right
            inner = self.half + BESIDE_GAP
            self.beside = [(other, kdb.DTrans(kdb.DTrans.M90, kdb.DVector(-inner, 0)), p_nets),
                           (other, kdb.DTrans(inner, 0), n_nets)]
            self.height = max(self.height, other.dbbox().top)
            self.half = inner + width
        self.bottom_pins = []
        self.top_pins = []
        self.side_pins = []
        self.spines = []
        for pin, metal, px, py in cell_pins(layout, cell):
            net = nets.get(pin, pin)
            if metal == MET3 and abs(py - box.top) < 0.5:
                self.edge_pin(net, px, "top")
            elif metal == MET3 and abs(py - box.bottom) < 0.5:
                self.edge_pin(net, px, "bottom")
            elif metal == MET3 and name.startswith("sc_caps") and pin == "vss":
                # the dummy ring reaches the far edge of the array on the axis
                self.edge_pin(net, 0.0, "bottom")
            elif metal == MET2 and pin in ("vdd", "vss") and name == "ota":
                # join the OTA's supply spines, which meet its rails higher up
                for spine in SPINES[pin]:
                    self.spines.append((spine, py))
                    self.edge_pin(pin, spine, "bottom")
            elif metal == MET2 and pin in ("outp", "outn"):
                self.side_pins.append((net, px, py))
        for other, trans, other_nets in self.beside:
            top_edge = other.dbbox().top
            for pin, metal, px, py in cell_pins(layout, other):
                point = trans * kdb.DPoint(px, py)
                net = other_nets.get(pin, pin)
                if metal == MET3 and abs(py - top_edge) < 0.5:
                    self.edge_pin(net, point.x, "top")
                elif metal == MET3 and py < 0.5:
                    self.edge_pin(net, point.x, "bottom")
        self.base = 0.0

    def edge_pin(self, net, x, edge):
        if self.flipped:
            edge = "top" if edge == "bottom" else "bottom"
        (self.top_pins if edge == "top" else self.bottom_pins).append((net, x))

    def y(self, local):
        """Core y of a point given in the block's own frame."""
        return self.base + (self.height - local if self.flipped else local)

    def place(self, top):
        if self.flipped:
            trans = kdb.DTrans(kdb.DTrans.M0, kdb.DVector(0, self.base + self.height))
        else:
            trans = kdb.DTrans(0, self.base)
        top.insert(kdb.DCellInstArray(self.cell.cell_index(), trans))
        for other, local, _ in self.beside:
            top.insert(kdb.DCellInstArray(other.cell_index(), trans * local))


def order_groups(groups, lanes):
    """Order the tracks of one channel bottom up so that no lane of one net runs into another's.

    A lane from the block below must end below every track that a lane of another net, close beside it,
    comes down to from the block above. Returns None where no order exists.
    """
    owner = {}
    for index, group in enumerate(groups):
        for net, role in group:
            owner[(net, role)] = index

    def track(net, side):
        return owner[(net, side)] if (net, side) in owner else owner[(net, "both")]

    after = {index: set() for index in range(len(groups))}
    for net_b, x_b, side_b in lanes:
        for net_a, x_a, side_a in lanes:
            if side_b == "below" and side_a == "above" and net_a != net_b and abs(x_a - x_b) < CLEAR:
                first, second = track(net_b, "below"), track(net_a, "above")
                if first == second:
                    return None
                after[first].add(second)
    before = {index: 0 for index in after}
    for index, later in after.items():
        for other in later:
            before[other] += 1
    ready = sorted(index for index, count in before.items() if count == 0)
    order = []
    while ready:
        index = ready.pop(0)
        order.append(groups[index])
        for other in sorted(after[index]):
            before[other] -= 1
            if before[other] == 0:
                ready.append(other)
        ready.sort()
    return order if len(order) == len(groups) else None


def sc_biquad(layout):
    parts = build_parts(layout)
    top = layout.create_cell("sc_biquad")
    mirror = partners()
    levels = []
    for name, instance, flipped, nets in STACK:
        beside = BESIDE.get(instance)
        if beside:
            beside = (parts[beside[0]],) + beside[1:]
        levels.append(Level(layout, parts[name], name, flipped, nets, beside))
    channels = len(levels) + 1

    # collect the lanes of each channel; channel i lies under level i
    lanes = [[] for _ in range(channels)]
    for index, level in enumerate(levels):
        lanes[index] += [(net, x, "above") for net, x in level.bottom_pins]
        lanes[index + 1] += [(net, x, "below") for net, x in level.top_pins]
    sides = {}
    for index, level in enumerate(levels):
        for net, px, py in level.side_pins:
            sides.setdefault(net, []).append((index, px, py))

    # find the channels and the trunk sides of each net
    reach = {}
    for index, here in enumerate(lanes):
        for net, _, _ in here:
            reach.setdefault(net, set()).add(index)
    for net in BUS:
        reach.setdefault(net, set()).add(0)
    xs_of = {}
    for here in lanes:
        for net, x, _ in here:
            xs_of.setdefault(net, []).append(x)
    for net, pins in sides.items():
        xs_of.setdefault(net, []).extend(px for _, px, _ in pins)

    def symmetric(net):
        return sorted(key(x) for x in xs_of.get(net, [])) == sorted(key(-x) for x in xs_of.get(net, []))

    trunk_sides = {}
    for net in sorted(reach):
        if len(reach[net]) < 2 and net not in sides:
            continue
        if net in trunk_sides:
            continue
        if net in BUS or symmetric(net):
            choice = (-1, 1)
        elif net in sides:
            choice = tuple(sorted({-1 if px < 0 else 1 for _, px, _ in sides[net]}))
        else:
            left = sum(1 for x in xs_of[net] if x < -CLEAR)
            right = sum(1 for x in xs_of[net] if x > CLEAR)
            choice = (-1,) if left > right else (1,) if right > left else (-1,) if net in mirror else (-1, 1)
        trunk_sides[net] = choice
        if net in mirror and mirror[net] not in trunk_sides:
            trunk_sides[mirror[net]] = tuple(sorted(-side for side in choice))

    # group each channel's tracks, a mirrored pair sharing one track where neither crosses the axis
    plans = []
    for index, here in enumerate(lanes):
        nets = sorted({net for net, _, _ in here} | ({net for net in BUS} if index == 0 else set()))
        extent = {}
        for net in nets:
            xs = [x for other, x, _ in here if other == net]
            xs += [side * 1e3 for side in trunk_sides.get(net, ())]
            extent[net] = (min(xs), max(xs))
        groups = []
        done = set()
        for net in nets:
            if net in done:
                continue
            partner = mirror.get(net)
            low, high = extent[net]
            if (partner in extent and partner not in done and index != 0
                    and sorted(key(-x) for other, x, _ in here if other == net)
                    == sorted(key(x) for other, x, _ in here if other == partner)
                    and (high < -SHARE or low > SHARE)):
                groups.append(((net, "both"), (partner, "both")))
                done |= {net, partner}
            else:
                groups.append(((net, "both"),))
                done.add(net)
        order = order_groups(groups, here)
        if order is None:
            # Split each trunked net into a lower track for the lanes from below and an upper one for the
            # lanes from above, joined by its trunks, where the blocks on either side cross their lanes.
            lower, upper = [], []
            for group in groups:
                for side, bucket in (("below", lower), ("above", upper)):
                    members = tuple((net, side) for net, _ in group
                                    if any(other == net and where == side for other, _, where in here)
                                    or (net in trunk_sides and index != 0))
                    if members:
                        bucket.append(members)
            for net, _ in (member for group in groups for member in group):
                has_lanes = {where for other, _, where in here if other == net}
                if has_lanes == {"below", "above"} and net not in trunk_sides:
                    raise ValueError(f"{net} crosses channel {index} with no trunk to join its tracks")
            order = lower + upper
        plans.append(order)

    # stack the levels and give every track its height
    tracks = {}
    y = 0.0
    for index in range(channels):
        y += EDGE
        for position, group in enumerate(plans[index]):
            width = max(WIDTH.get(net, TRACK) for net, _ in group)
            if position:
                y += GAP + width / 2
            for net, role in group:
                tracks.setdefault((net, index), []).append((y, role))
            y += width / 2
        y += EDGE
        if index < len(levels):
            levels[index].base = y
            y += levels[index].height
    core_top = y - EDGE

    def channel_bottom(index):
        return levels[index - 1].base + levels[index - 1].height if index else 0.0

    def channel_top(index):
        return levels[index].base if index < len(levels) else core_top

    # give each trunk its place beside the blocks it passes
    spans = {}
    for net in trunk_sides:
        heights = [y for index in reach.get(net, ()) for y, _ in tracks[(net, index)]]
        heights += [levels[index].y(py) for index, _, py in sides.get(net, [])]
        spans[net] = (min(heights), max(heights))
    ordered = [net for net in PRIORITY if net in trunk_sides]
    ordered += sorted(net for net in trunk_sides if net not in ordered and net not in WIDTH)
    ordered += sorted(net for net in trunk_sides if net in WIDTH)
    placed = []
    trunk_x = {}
    for net in ordered:
        if net in trunk_x:
            continue
        members = [net] + ([mirror[net]] if net in mirror and mirror[net] in trunk_sides else [])
        width = WIDTH.get(net, LANE)
        low = min(spans[member][0] for member in members)
        high = max(spans[member][1] for member in members)
        passed = [level.half for level in levels if level.base < high and level.base + level.height > low]
        near = [x for index, here in enumerate(lanes) for other, x, _ in here
                if other not in members and low - EDGE < channel_top(index) and channel_bottom(index) < high + EDGE]
        distance = max(passed, default=0.0) + MARGIN + width / 2
        while True:
            positions = [(member, side * distance) for member in members for side in trunk_sides[member]]
            clash = False
            for member, x in positions:
                low_m, high_m = spans[member]
                for other_x, other_width, other_low, other_high, other_net in placed:
                    space = SPREAD if member not in BUS and other_net not in BUS else 0.6
                    if other_low < high_m + 1.0 and low_m - 1.0 < other_high and \
                            abs(x - other_x) < (width + other_width) / 2 + space:
                        clash = True
                if any(abs(x - lane_x) < CLEAR + width / 2 for lane_x in near):
                    clash = True
            if not clash:
                break
            distance = round(distance + STEP, 3)
        for member, x in positions:
            trunk_x.setdefault(member, []).append(x)
            placed.append((x, width, *spans[member], member))

    # place the blocks
    for level in levels:
        level.place(top)
    left = min(min(xs) for xs in trunk_x.values()) - 1.5
    right = max(max(xs) for xs in trunk_x.values()) + 1.5
    left, right = min(left, -right), max(right, -left)

    # draw the OTA supply spines and output stubs
    for level in levels:
        for x, py in level.spines:
            vertical(top, x, level.y(py), level.y(0.0))
        for net, px, py in level.side_pins:
            y = level.y(py)
            side = -1 if px < 0 else 1
            edge = side * (level.half - 0.5)
            column = min(trunk_x[net], key=lambda x: abs(x - edge))
            rect(top, MET2, min(edge, column), y - 0.2, max(edge, column), y + 0.2)
            via(top, column, y)

    # draw the tracks and the lanes
    pins = {}
    for index, here in enumerate(lanes):
        below = levels[index - 1].base + levels[index - 1].height if index else None
        above = levels[index].base if index < len(levels) else None
        for group in plans[index]:
            for net, role in group:
                y = next(height for height, kind in tracks[(net, index)] if kind == role)
                width = WIDTH.get(net, TRACK)
                mine = [(x, side) for other, x, side in here if other == net and role in ("both", side)]
                xs = [x for x, _ in mine] + trunk_x.get(net, [])
                if index == 0:
                    xs += [left, right]
                horizontal(top, y, min(xs), max(xs), width)
                pins.setdefault(net, (MET2, min(xs), y))
                landed = []
                for x, side in mine:
                    vertical(top, x, below if side == "below" else above, y)
                    if all(abs(x - other) > 0.6 for other in landed):
                        via(top, x, y, height=width)
                        landed.append(x)
                for x in trunk_x.get(net, []):
                    via(top, x, y, WIDTH.get(net, LANE), width)

    # draw the trunks
    for net, xs in trunk_x.items():
        low, high = spans[net]
        for x in xs:
            vertical(top, x, low - 0.2, high + 0.2, WIDTH.get(net, LANE))

    # label the ports on their tracks
    strip_labels(layout, top)
    for net in PORTS:
        if net not in pins:
            raise KeyError(f"port {net} is on no track")
        metal, x, y = pins[net]
        label(top, metal, net, (x + 0.1, y))
    return top


def mirror_difference(layout, top):
    """Drawn area that differs from its mirror image about the axis, and all drawn area, in um2."""
    labels = set(LABEL.values())
    differing = drawn = 0.0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in labels:
            continue
        region = kdb.Region(top.begin_shapes_rec(index))
        region.merge()
        mirrored = region.transformed(kdb.Trans(kdb.Trans.M90))
        differing += (region - mirrored).area() * layout.dbu ** 2
        drawn += region.area() * layout.dbu ** 2
    return differing, drawn


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "sc_biquad.gds"
    problems = capacitors.check_table()
    for problem in problems:
        print(f"table: {problem}")
    print(f"checked the capacitor table against sc_biquad.sp, {len(problems)} differences")
    layout = kdb.Layout()
    layout.dbu = 0.001
    core = sc_biquad(layout)
    box = core.dbbox()
    print(f"sc_biquad: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height() / 1e6:.4f} mm2")
    differing, drawn = mirror_difference(layout, core)
    print(f"sc_biquad: {differing:.0f} of {drawn:.0f} um2 drawn differ from their mirror image")
    layout.write(output)
    print(f"wrote {output}")
