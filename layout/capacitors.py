"""MIM capacitor arrays"""

import itertools
import os
import re
import sys

import klayout.db as db

from devices import subcircuit_instances
from layers import CAPM, LABEL, MET2, MET3, MET4, MET5, VIA2, VIA3, VIA4

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "design", "sc_biquad.sp")

# list units per side with nets: top p, top n, bottom p, bottom n
CAPACITORS = {
    "sc_caps1": [
        ("CA", 32, "g1a", "g1b", "v1p", "v1n"),
        ("C1", 9, "c1rp", "c1rn", "c1lp", "c1ln"),
        ("C4", 9, "c4rp", "c4rn", "c4lp", "c4ln"),
        ("CC1", 16, "v1p", "v1n", "vss", "vss"),
        ("CD", 5, "dp", "dn", "vss", "vss"),
    ],
    "sc_caps2": [
        ("CB", 30, "g2a", "g2b", "outp", "outn"),
        ("C5", 10, "c5rp", "c5rn", "c5lp", "c5ln"),
        ("C6", 9, "c6rp", "c6rn", "c6lp", "c6ln"),
        ("C2", 4, "g2a", "g2b", "inn", "inp"),
        ("CC2", 10, "outp", "outn", "vss", "vss"),
    ],
}

# set unit rows of each half, dummies not counted
ROWS = {"sc_caps1": 11, "sc_caps2": 10}

# size the unit
UNIT_SIDE = 4.85
PLATE_MARGIN = 0.14
STRIP_DEPTH = 0.43
STRIP_VIA_Y = (-0.36, -0.16)
VIA_SIZE = 0.2
VIA3_PITCH = 0.4
VIA3_ROWS = 8
VIA4_SIZE = 0.8
VIA4_BAND = (3.8, 4.6)

# space the array
PITCH_X = 6.4
PITCH_Y = 6.7
AXIS_OFFSET = 0.775
TOP_SLOTS = (0.825, 4.025)
BOTTOM_SLOTS = (0.6, 1.8, 3.0, 4.2)
SHIELD = 0.55

# size the routing
M5_WIDTH = 1.6
M5_END = 0.31
M2_WIDTH = 0.3
M2_END = 0.2
PAD = 0.5
BUS_WIDTH = 1.2
BUS_PITCH = 1.5
BUS_CLEARANCE = 1.5
BUS_MARGIN = 0.6
STRAP = 1.2
PIN_WIDTH = 0.4
AXIS_PIN = 0.5
AXIS_BUS_END = 0.25
TOP_MARGIN = 0.5
SPARE = "vss"


def schematic_units(path=SCHEMATIC):
    """MIM units of the core in the schematic: {(top, bottom): units}."""
    units = {}
    for subckt, words, line in subcircuit_instances(path):
        if subckt == "sc_biquad" and len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            count = re.search(r"\bm=([0-9]+)", line)
            pair = (words[1], words[2])
            units[pair] = units.get(pair, 0) + (int(count.group(1)) if count else 1)
    return units


def check_table(path=SCHEMATIC):
    """Compare the unit counts above with the schematic; returns a list of differences."""
    found = schematic_units(path)
    problems = []
    drawn = set()
    for name, capacitors in CAPACITORS.items():
        for cap, count, top_p, top_n, bottom_p, bottom_n in capacitors:
            for pair in ((top_p, bottom_p), (top_n, bottom_n)):
                drawn.add(pair)
                if found.get(pair) != count:
                    problems.append("%s %s %s to %s: drawn %d units, schematic %s"
                                    % (name, cap, pair[0], pair[1], count, found.get(pair, "none")))
    for pair, count in sorted(found.items()):
        if pair not in drawn:
            problems.append("%d units from %s to %s are in no array" % (count, pair[0], pair[1]))
    return problems


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*LABEL[layer])
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via3_centres():
    count = int((UNIT_SIDE - 2 * PLATE_MARGIN - VIA_SIZE) / VIA3_PITCH) + 1
    start = (UNIT_SIDE - (count - 1) * VIA3_PITCH) / 2
    return [start + step * VIA3_PITCH for step in range(count)]


def mim_unit(layout):
    existing = layout.cell("mim_unit")
    if existing is not None:
        return existing
    cell = layout.create_cell("mim_unit")

    # draw the plates
    box(cell, CAPM, 0, 0, UNIT_SIDE, UNIT_SIDE)
    box(cell, MET3, -PLATE_MARGIN, -STRIP_DEPTH, UNIT_SIDE + PLATE_MARGIN, UNIT_SIDE + PLATE_MARGIN)
    box(cell, MET4, 0, 0, UNIT_SIDE, UNIT_SIDE)

    # contact the top plate
    # The via3 array stops below VIA4_BAND because Magic refuses a via4 stacked on a MIM contact.
    centres = via3_centres()
    for x in centres:
        for y in centres[:VIA3_ROWS]:
            square(cell, VIA3, x, y, VIA_SIZE)
    return cell


def joined_nets(capacitors):
    return {frozenset((cap[2], cap[4])) for cap in capacitors}


def column_options(remaining, nets, rows, forbidden, paired, symmetric):
    copies = 2 if paired else 1
    for net in nets:
        if copies * rows <= remaining[net]:
            yield ((net, rows, rows),)
    for first, net_a in enumerate(nets):
        for net_b in nets[first + 1:]:
            # keep the two nets of one capacitor out of one column, where a riser would cross the other plate
            if frozenset((net_a, net_b)) in forbidden:
                continue
            for count_a in range(1, rows):
                for extra in (0,) if symmetric or not paired else (0, -1, 1):
                    outer_a = count_a + extra
                    if not 0 < outer_a < rows:
                        continue
                    inner_b, outer_b = rows - count_a, rows - outer_a
                    used_a = count_a + outer_a if paired else count_a
                    used_b = inner_b + outer_b if paired else inner_b
                    if used_a <= remaining[net_a] and used_b <= remaining[net_b]:
                        yield ((net_a, count_a, outer_a), (net_b, inner_b, outer_b))


def column_plan(counts, rows, columns, forbidden, symmetric):
    nets = sorted(counts, key=lambda net: -counts[net])
    failed = set()

    def take(remaining, option, paired):
        left = dict(remaining)
        for net, inner, outer in option:
            left[net] -= inner + outer if paired else inner
        return left

    def fill_pairs(remaining, pairs, smallest):
        if pairs == 0:
            return [] if not any(remaining.values()) else None
        key = (tuple(sorted(remaining.items())), pairs, smallest)
        if key in failed:
            return None
        for option in column_options(remaining, nets, rows, forbidden, True, symmetric):
            if smallest is not None and option < smallest:
                continue
            rest = fill_pairs(take(remaining, option, True), pairs - 1, option)
            if rest is not None:
                return [option] + rest
        failed.add(key)
        return None

    # balance odd counts in the centre column
    centres = [None]
    if columns % 2:
        centres = list(column_options(counts, nets, rows, forbidden, False, symmetric))
    for centre in centres:
        left = counts if centre is None else take(counts, centre, False)
        if symmetric and any(count % 2 for count in left.values()):
            continue
        pairs = fill_pairs(left, columns // 2, None)
        if pairs is not None:
            return centre, pairs
    return None


def column_rows(option, rows, position):
    if len(option) == 1:
        return [option[0][0]] * rows
    if position == "centre":
        (inner, count, _), (outer, _, _) = sorted(option, key=lambda item: item[1])
        start = (rows - count + 1) // 2
        return [inner if start <= row < start + count else outer for row in range(rows)]
    (lower, inner_count, outer_count), (upper, _, _) = option
    count = inner_count if position == "inner" else outer_count
    return [lower] * count + [upper] * (rows - count)


def riser_cost(grid, slots, rows, forbidden, ground):
    cost = 0.0
    for column in range(len(grid) - 1):
        near = slots[column][1]
        far = slots[column + 1][0]
        if near and far and frozenset((near, far)) in forbidden:
            cost += rows - max(grid[column].index(near), grid[column + 1].index(far))
    if slots[0][0] == ground:
        cost += 0.5 * (rows - grid[0].index(ground))
    return cost


def half_plan(name):
    capacitors = CAPACITORS[name]
    rows = ROWS[name]
    forbidden = joined_nets(capacitors)
    ground = capacitors[0][2]
    total = sum(cap[1] for cap in capacitors)
    counts = {}
    for cap in capacitors:
        counts[cap[2]] = counts.get(cap[2], 0) + cap[1]

    # widen the half until two top nets per column suffice
    # Spare units may share a column with a net that has a plate on vss before the half is widened, because that
    # puts only ground beside ground.
    relaxed = {pair for pair in forbidden if SPARE not in pair}
    plan = None
    narrowest = -(-total // rows)
    for columns in range(narrowest, narrowest + 4):
        trial = dict(counts)
        if rows * columns > total:
            trial[SPARE] = rows * columns - total
        for rules, symmetric in ((forbidden, True), (forbidden, False), (relaxed, True), (relaxed, False)):
            plan = column_plan(trial, rows, columns, rules, symmetric)
            if plan is not None:
                break
        if plan is not None:
            break
    if plan is None:
        raise ValueError(f"{name}: no column plan for these unit counts in {rows} rows")
    centre, pairs = plan

    # order the columns and riser slots
    # A pair of columns mirrors about the half centre with the outer copy flipped, which keeps each centroid there.
    # Risers of the two nets of one capacitor are kept from running side by side.
    best = None
    for order in sorted(set(itertools.permutations(pairs))):
        grid = [None] * columns
        if centre is not None:
            grid[columns // 2] = column_rows(centre, rows, "centre")
        for index, option in enumerate(order):
            inner = columns // 2 - 1 - index
            grid[inner] = column_rows(option, rows, "inner")
            grid[columns - 1 - inner] = column_rows(option, rows, "outer")[::-1]
        choices = []
        for pattern in grid:
            nets = list(dict.fromkeys(pattern))
            choices.append([nets + [None], [None] + nets] if len(nets) == 1 else [nets, nets[::-1]])
        for slots in itertools.product(*choices):
            cost = riser_cost(grid, slots, rows, forbidden, ground)
            if best is None or cost < best[0]:
                best = (cost, grid, list(slots))
    _, grid, slots = best

    # share a top net among its capacitors by mirrored pairs of units
    units = [[None] * rows for _ in range(columns)]
    for top in counts:
        sharing = [index for index, cap in enumerate(capacitors) if cap[2] == top]
        largest = max(sharing, key=lambda index: capacitors[index][1])
        places = [(column, row) for column in range(columns) for row in range(rows) if grid[column][row] == top]
        orbits = []
        for column, row in places:
            partner = (columns - 1 - column, rows - 1 - row)
            if partner not in places or partner == (column, row):
                orbits.append([(column, row)])
            elif (column, row) < partner:
                orbits.append([(column, row), partner])
        orbits.sort(key=lambda orbit: (abs(orbit[0][0] - (columns - 1) / 2) + abs(orbit[0][1] - (rows - 1) / 2), orbit))
        free = list(range(len(orbits)))
        for index in sharing:
            if index == largest:
                continue
            need = capacitors[index][1]
            steps = -(-need // 2)
            picks = [free[int((step + 0.5) * len(free) / steps)] for step in range(steps)]
            picks += [pick for pick in free if pick not in picks]
            for number, pick in enumerate(picks):
                if need == 0:
                    break
                free.remove(pick)
                take = 1 if number == 0 and need % 2 else min(need, len(orbits[pick]))
                for column, row in orbits[pick][:take]:
                    units[column][row] = index
                need -= take
        for column, row in places:
            if units[column][row] is None:
                units[column][row] = largest
    return units, grid, slots


def unit_x(column):
    return AXIS_OFFSET + column * PITCH_X


def unit_y(row):
    return STRIP_DEPTH + (row + 1) * PITCH_Y


def place(cell, side, layer, u1, y1, u2, y2):
    box(cell, layer, side * u1, y1, side * u2, y2)


def bridge_across(cell, side, column, row):
    left = unit_x(column) + UNIT_SIDE
    right = unit_x(column + 1)
    y = unit_y(row)
    place(cell, side, MET3, left + PLATE_MARGIN, y - STRIP_DEPTH, right - PLATE_MARGIN, y + UNIT_SIDE + PLATE_MARGIN)
    place(cell, side, MET4, left, y, right, y + UNIT_SIDE)
    for offset in via3_centres():
        square(cell, VIA3, side * (left + right) / 2, y + offset, VIA_SIZE)


def bridge_up(cell, side, column, row):
    x = unit_x(column)
    bottom = unit_y(row) + UNIT_SIDE
    top = unit_y(row + 1)
    place(cell, side, MET3, x - PLATE_MARGIN, bottom + PLATE_MARGIN, x + UNIT_SIDE + PLATE_MARGIN, top - STRIP_DEPTH)
    place(cell, side, MET4, x, bottom, x + UNIT_SIDE, top)
    for offset in via3_centres():
        square(cell, VIA3, side * (x + offset), (bottom + top) / 2, VIA_SIZE)


def caps_array(layout, name):
    cell = layout.create_cell(name)
    unit = mim_unit(layout)
    capacitors = CAPACITORS[name]
    rows = ROWS[name]
    units, grid, slots = half_plan(name)
    columns = len(grid)
    ring_top = unit_y(rows)

    # stack the buses above the ring
    # The virtual ground bus comes first with a vss shield over it.
    # Top plate nets come before bottom plate nets, so the two buses of one capacitor are never neighbours.
    ground = capacitors[0][2]
    pins = []
    for position in (2, 4):
        for cap in capacitors[1:] + capacitors[:1]:
            if cap[position] not in pins and cap[position] not in (SPARE, ground):
                pins.append(cap[position])
    bus_order = [ground, SPARE] + pins
    bus_base = ring_top + UNIT_SIDE + BUS_CLEARANCE
    bus_centre = {net: bus_base + index * BUS_PITCH + BUS_WIDTH / 2 for index, net in enumerate(bus_order)}
    top_edge = bus_base + len(bus_order) * BUS_PITCH + TOP_MARGIN

    def bottom_of(column, row):
        index = units[column][row]
        return SPARE if index is None else capacitors[index][4]

    for side_index, side in enumerate((-1, 1)):
        rename = {SPARE: SPARE}
        for cap in capacitors:
            rename[cap[2]] = cap[2 + side_index]
            rename[cap[4]] = cap[4 + side_index]

        # place the units and the dummy ring
        for row in range(-1, rows + 1):
            for column in range(columns + 1):
                origin = unit_x(column) if side > 0 else -unit_x(column) - UNIT_SIDE
                cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(origin, unit_y(row)))))
        for row in (-1, rows):
            for column in range(columns):
                bridge_across(cell, side, column, row)
        for row in range(-1, rows):
            bridge_up(cell, side, columns, row)

        # draw the vss mesh between units
        # The mesh takes the fringe field of every top plate, which otherwise reaches the neighbours' bottom plates
        # and gives each capacitor a different share of parasitic capacitance per unit.
        # A line beside the outer ring column would leave notches that Magic flags (met4.5a), so none is drawn there.
        for gap in range(columns):
            u = gap * PITCH_X
            place(cell, side, MET4, u - SHIELD / 2, unit_y(-1) + UNIT_SIDE, u + SHIELD / 2, ring_top)
        for row in range(-1, rows):
            y = unit_y(row) + (UNIT_SIDE + PITCH_Y) / 2
            place(cell, side, MET4, 0, y - SHIELD / 2, (columns - 1) * PITCH_X + SHIELD / 2, y + SHIELD / 2)

        extents = {}
        for column in range(columns):
            x = unit_x(column)

            # run top plate risers on met5
            for slot, net in enumerate(slots[column]):
                if net is None:
                    continue
                u = x + TOP_SLOTS[slot]
                tops = [row for row in range(rows) if grid[column][row] == net]
                for row in tops:
                    square(cell, VIA4, side * u, unit_y(row) + sum(VIA4_BAND) / 2, VIA4_SIZE)
                if net == SPARE:
                    end = ring_top + sum(VIA4_BAND) / 2
                else:
                    end = bus_centre[net]
                    extents.setdefault(net, []).append(u)
                square(cell, VIA4, side * u, end, VIA4_SIZE)
                start = unit_y(tops[0]) + VIA4_BAND[0] - M5_END
                place(cell, side, MET5, u - M5_WIDTH / 2, start, u + M5_WIDTH / 2, end + VIA4_SIZE / 2 + M5_END)

            # run bottom plate risers on met2
            bottom_nets = list(dict.fromkeys(bottom_of(column, row) for row in range(rows)))
            for slot, net in enumerate(bottom_nets):
                u = x + BOTTOM_SLOTS[slot]
                bottoms = [row for row in range(rows) if bottom_of(column, row) == net]
                for row in bottoms:
                    square(cell, VIA2, side * u, unit_y(row) + sum(STRIP_VIA_Y) / 2, VIA_SIZE)
                if net == SPARE:
                    end = ring_top + sum(STRIP_VIA_Y) / 2
                else:
                    end = bus_centre[net]
                    square(cell, VIA3, side * u, end, VIA_SIZE)
                    square(cell, MET3, side * u, end, PAD)
                    extents.setdefault(net, []).append(u)
                square(cell, VIA2, side * u, end, VIA_SIZE)
                start = unit_y(bottoms[0]) + STRIP_VIA_Y[0] - M2_END / 2
                place(cell, side, MET2, u - M2_WIDTH / 2, start, u + M2_WIDTH / 2, end + M2_END)

        # bring the pins up to the top edge, virtual ground at the axis
        for gap, net in enumerate([ground] + pins):
            u = AXIS_PIN if gap == 0 else gap * PITCH_X
            centre = bus_centre[net]
            square(cell, VIA3, side * u, centre, VIA_SIZE)
            place(cell, side, MET3, u - PIN_WIDTH / 2, centre - PAD / 2, u + PIN_WIDTH / 2, top_edge)
            label(cell, MET3, rename[net], side * u, top_edge - PIN_WIDTH / 2)
            extents.setdefault(net, []).append(u)

        # draw the buses
        for net, positions in extents.items():
            centre = bus_centre[net]
            low = max(min(positions) - BUS_MARGIN, AXIS_BUS_END)
            high = max(positions) + BUS_MARGIN
            place(cell, side, MET4, low, centre - BUS_WIDTH / 2, high, centre + BUS_WIDTH / 2)

        # tie the shield to the ring beyond the end of the virtual ground bus
        strap = max(extents[ground]) + BUS_MARGIN + BUS_PITCH - BUS_WIDTH
        centre = bus_centre[SPARE]
        place(cell, side, MET4, AXIS_BUS_END, centre - BUS_WIDTH / 2, strap + STRAP, centre + BUS_WIDTH / 2)
        place(cell, side, MET4, strap, ring_top + UNIT_SIDE, strap + STRAP, centre)

    # close the ring across the axis
    for row in (-1, rows):
        y = unit_y(row)
        box(cell, MET3, -AXIS_OFFSET + PLATE_MARGIN, y - STRIP_DEPTH, AXIS_OFFSET - PLATE_MARGIN, y + UNIT_SIDE + PLATE_MARGIN)
        box(cell, MET4, -AXIS_OFFSET, y, AXIS_OFFSET, y + UNIT_SIDE)
        for offset in via3_centres():
            square(cell, VIA3, 0, y + offset, VIA_SIZE)
    label(cell, MET3, SPARE, 0, unit_y(-1) + UNIT_SIDE / 2)
    return cell


def sc_caps1(layout):
    return caps_array(layout, "sc_caps1")


def sc_caps2(layout):
    return caps_array(layout, "sc_caps2")


if __name__ == "__main__":
    problems = check_table()
    for problem in problems:
        print("table: %s" % problem)
    print("checked the capacitor table against %s, %d differences" % (os.path.basename(SCHEMATIC), len(problems)))
    out = db.Layout()
    out.dbu = 0.001
    for build in (sc_caps1, sc_caps2):
        cell = build(out)
        bbox = cell.dbbox()
        print(f"{cell.name}: {bbox.width():.2f} x {bbox.height():.2f} um")
    out.write(sys.argv[1])
    print(f"wrote {sys.argv[1]}")
