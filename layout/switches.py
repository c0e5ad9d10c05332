"""SC biquad switches and CMFB"""

import sys

import klayout.db as kdb

from capacitors import mim_unit
from devices import label, mosfet, place, rect, snap, tap, via_stack
from layers import LVTN, MET1, MET2, MET3, MET4, NWELL, VIA2

# device sizes of design/sc_biquad.sp and design/sc_cmfb.sp: kind, W, L, nf
SIZES = {
    "sc_tg.XMN": ("nfet_01v8_lvt", 20, 0.15, 4),
    "sc_tg.XMP": ("pfet_01v8_lvt", 40, 0.35, 8),
    "sc_swp.XMP": ("pfet_01v8_lvt", 32, 0.35, 8),
    "sc_swn.XMN": ("nfet_01v8_lvt", 6, 0.15, 2),
    "XMrstn": ("nfet_01v8", 1, 0.15, 1),
    "XMrstp": ("pfet_01v8", 2, 0.15, 1),
    "sc_cmfb.nfet": ("nfet_01v8_lvt", 1, 0.15, 1),
    "sc_cmfb.pfet": ("pfet_01v8_lvt", 2, 0.35, 1),
}

LANE = 0.3
BUS_WIDTH = 0.4
BUS_PITCH = 0.7
SD = 0.29


def both(cell, layer, box):
    rect(cell, layer, box.left, box.bottom, box.right, box.top)
    rect(cell, layer, -box.right, box.bottom, -box.left, box.top)


def square(x, y, size=0.3):
    return kdb.DBox(snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))


def stack(cell, bottom, top, x, y):
    via_stack(cell, bottom, top, square(x, y))


def lane(cell, x, y0, y1):
    rect(cell, MET3, x - LANE / 2, min(y0, y1), x + LANE / 2, max(y0, y1))


def hline(cell, layer, x0, x1, y, height):
    rect(cell, layer, min(x0, x1), y - height / 2, max(x0, x1), y + height / 2)


def centre_y(box):
    return (box.bottom + box.top) / 2


def finger(device):
    return device.info["w"] / device.info["nf"]


def width(device):
    return device.info["nf"] * (device.info["l"] + SD) + SD


def gate_centre(device):
    """x of the gate bar centre of a one-finger device, from its left edge."""
    return SD + device.info["l"] / 2


def boxes(pins):
    return {name: shapes[0][1] for name, shapes in pins.items()}


def upright(cell, device, x, bottom):
    """Place a device by its left edge and diffusion bottom, gate bar above."""
    return boxes(place(cell, device, x, bottom))


def flipped(cell, device, x, top):
    """Place a device by its left edge and diffusion top, gate bar below."""
    return boxes(place(cell, device, x, top, mirror_y=True))


def flipped_pair(cell, device, x, top):
    """Place a flipped device on the p side and its mirror image on the n side."""
    left = flipped(cell, device, x, top)
    right = boxes(place(cell, device, -x, top, mirror_x=True, mirror_y=True))
    return left, right


def plate_via(cell, x, y):
    """Drop a via2 under the contact strip of a MIM bottom plate, whose met3 already covers it."""
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def pin(cell, net, x, y0, y1, label_y):
    lane(cell, x, y0, y1)
    label(cell, MET3, net, (x, label_y))


def bottom_tie(cell, net, x, y, bus=None):
    """Run a met3 lane from a tap or gate bar at y down to the bottom edge, with its pin there."""
    stack(cell, MET1, MET3, x, y)
    pin(cell, net, x, 0, y, 0.15)
    if bus is not None:
        stack(cell, MET2, MET3, x, bus)


def switch_network(layout, name, nets):
    cell = layout.create_cell(name)
    tg_n = mosfet(layout, *SIZES["sc_tg.XMN"])
    tg_p = mosfet(layout, *SIZES["sc_tg.XMP"])
    sw_p = mosfet(layout, *SIZES["sc_swp.XMP"])

    # set the p side lanes
    x_vg = -0.7
    x_left = -3.2
    x_right = -3.9
    x_sample = -4.7
    x_sampleb = -6.4
    x_vdd = -7.4
    x_vcmi = -8.6
    x_sig = -10.0
    x_cm_gate = -11.0

    # set the columns
    tg_n_x = x_left - 0.5 - width(tg_n)
    tg_p_x = x_left - 0.5 - width(tg_p)
    vg_x = -0.85 - width(sw_p)
    cm_x = vg_x - 0.8 - width(sw_p)

    # count the clock nets that need a bus
    roles = ("sample", "sample", "sampleb", "sampleb", "cm_gate", "cm_gate", "vg_gate", "shortb", "short")
    feeder_nets = [nets[role] for role in roles]
    bus_nets = [net for net in dict.fromkeys(feeder_nets) if feeder_nets.count(net) > 1]
    bus_y = {net: 0.7 + index * BUS_PITCH for index, net in enumerate(bus_nets)}

    # stack the tiers
    ptap_bottom = 0.7 + (len(bus_nets) - 1) * BUS_PITCH + BUS_WIDTH / 2 + 0.4
    top_n = ptap_bottom + 0.5 + 0.45 + 0.51 + finger(tg_n)
    top_p = top_n + 1.0 + 0.51 + finger(tg_p)
    ntap_bottom = top_p + 0.95
    top_v = ntap_bottom + 0.5 + 0.45 + 0.51 + finger(sw_p)
    rail_y = top_v + 1.1
    top_edge = rail_y + 1.0
    pin_y = top_edge - 0.15

    # tie substrate and well
    place(cell, tap(layout, "ptap", 2 * (0.25 - x_sig), 0.5), x_sig - 0.25, ptap_bottom)
    place(cell, tap(layout, "ntap", -2 * cm_x - 0.3, 0.5), cm_x + 0.15, ntap_bottom)
    rect(cell, NWELL, cm_x - 0.25, top_n + 0.7, -cm_x + 0.25, top_v + 0.3)
    rect(cell, LVTN, cm_x - 0.18, top_v - finger(sw_p) - 0.18, -cm_x + 0.18, top_v + 0.18)
    for sign in (1, -1):
        bottom_tie(cell, nets["vss"], sign * x_sig, ptap_bottom + 0.25)
        bottom_tie(cell, nets["vdd"], sign * x_vdd, ntap_bottom + 0.25)

    # place the transmission gates
    tg1_n = flipped_pair(cell, tg_n, tg_n_x, top_n)
    tg1_p = flipped_pair(cell, tg_p, tg_p_x, top_p)
    tg3_n = flipped(cell, tg_n, -width(tg_n) / 2, top_n)
    tg3_p = flipped(cell, tg_p, -width(tg_p) / 2, top_p)

    # place the right plate switches
    vg_sw = flipped_pair(cell, sw_p, vg_x, top_v)
    cm_sw = flipped_pair(cell, sw_p, cm_x, top_v)

    # join the vg switch gates across the axis
    gate = vg_sw[0]["g"]
    hline(cell, MET1, gate.left, -gate.left, centre_y(gate), gate.height())

    # run the gate feeders down to the clock buses
    feeders = [(nets["vg_gate"], 0, vg_sw[0]["g"]), (nets["shortb"], x_vg, tg3_p["g"]),
               (nets["short"], -x_vg, tg3_n["g"])]
    for side, sign in ((0, 1), (1, -1)):
        feeders += [(nets["sample"], sign * x_sample, tg1_n[side]["g"]),
                    (nets["sampleb"], sign * x_sampleb, tg1_p[side]["g"]),
                    (nets["cm_gate"], sign * x_cm_gate, cm_sw[side]["g"])]
    for net, x, gate in feeders:
        bottom_tie(cell, net, x, centre_y(gate), bus_y.get(net))
    for net, y in bus_y.items():
        xs = [x for other, x, _ in feeders if other == net]
        hline(cell, MET2, min(xs) - 0.2, max(xs) + 0.2, y, BUS_WIDTH)

    # bring the signal and left plate of each side to the top edge
    for side, sign in ((0, 1), (1, -1)):
        for device in (tg1_n[side], tg1_p[side]):
            drain = device["d"]
            hline(cell, MET2, sign * x_sig, drain.center().x, centre_y(drain), drain.height())
            stack(cell, MET2, MET3, sign * x_sig, centre_y(drain))
            source = device["s"]
            hline(cell, MET1, source.center().x, sign * x_left, centre_y(source), source.height())
            stack(cell, MET1, MET3, sign * x_left, centre_y(source))
        pin(cell, nets["sig"][side], sign * x_sig, centre_y(tg1_n[side]["d"]), top_edge, pin_y)
        lowest = tg3_n["d"] if side == 0 else tg1_n[side]["s"]
        pin(cell, nets["left"][side], sign * x_left, centre_y(lowest), top_edge, pin_y)

    # short the left plates, drains to the p side and sources to the n side
    for device in (tg3_n, tg3_p):
        drain = device["d"]
        hline(cell, MET2, x_left, drain.right, centre_y(drain), drain.height())
        stack(cell, MET2, MET3, x_left, centre_y(drain))
        source = device["s"]
        hline(cell, MET1, source.left, -x_left, centre_y(source), source.height())

    # bring the right plates and virtual grounds to the top edge
    for side, sign in ((0, 1), (1, -1)):
        bar = cm_sw[side]["s"] + vg_sw[side]["s"]
        hline(cell, MET1, bar.left, bar.right, centre_y(bar), bar.height())
        stack(cell, MET1, MET3, sign * x_right, centre_y(bar))
        pin(cell, nets["right"][side], sign * x_right, centre_y(bar), top_edge, pin_y)

        drain = vg_sw[side]["d"]
        hline(cell, MET2, drain.center().x, sign * x_vg, centre_y(drain), drain.height())
        stack(cell, MET2, MET3, sign * x_vg, centre_y(drain))
        pin(cell, nets["vg"][side], sign * x_vg, centre_y(drain), top_edge, pin_y)

        drain = cm_sw[side]["d"]
        stack(cell, MET2, MET3, sign * x_vcmi, centre_y(drain))
        lane(cell, sign * x_vcmi, centre_y(drain), rail_y)
        stack(cell, MET2, MET3, sign * x_vcmi, rail_y)

    # join vcmi over the switches and pin it on the axis
    hline(cell, MET2, x_vcmi - 0.2, -x_vcmi + 0.2, rail_y, BUS_WIDTH)
    stack(cell, MET2, MET3, 0, rail_y)
    pin(cell, nets["vcmi"], 0, rail_y, top_edge, pin_y)
    return cell


def sc_switches_b(layout):
    return switch_network(layout, "sc_switches_b", {
        "sig": ("sigp", "sign"), "left": ("leftp", "leftn"), "right": ("rightp", "rightn"),
        "vg": ("vgp", "vgn"), "vcmi": "vcmi", "vdd": "vdd", "vss": "vss",
        "sample": "ph", "sampleb": "phb", "short": "other", "shortb": "otherb",
        "vg_gate": "pheb", "cm_gate": "otherb",
    })


def sc_switches_a(layout):
    return switch_network(layout, "sc_switches_a", {
        "sig": ("sigp", "sign"), "left": ("leftp", "leftn"), "right": ("rightp", "rightn"),
        "vg": ("vgp", "vgn"), "vcmi": "vcmi", "vdd": "vdd", "vss": "vss",
        "sample": "p1", "sampleb": "p1b", "short": "p2", "shortb": "p2b",
        "vg_gate": "p2b", "cm_gate": "p1eb",
    })


def sc_reset(layout):
    """Inverter and output resets. The PMOS virtual-ground resets sit beside the switch networks instead."""
    cell = layout.create_cell("sc_reset")
    inv_n = mosfet(layout, *SIZES["XMrstn"])
    inv_p = mosfet(layout, *SIZES["XMrstp"])
    short_n = mosfet(layout, *SIZES["sc_swn.XMN"])

    # set the p side lanes
    x_v1 = -1.2
    x_out = -3.355
    x_cmfb2 = -5.6
    x_rstb = -6.9
    x_inv = -8.0
    x_rst = x_inv + gate_centre(inv_n)
    x_vdd = -8.6
    x_vss = -9.5
    edge = x_vss - 0.5

    # set the columns
    v1_x = -0.6 - width(short_n)
    out_x = v1_x - 1.0 - width(short_n)

    # stack the tiers
    bus_y = 0.7
    ptap_bottom = bus_y + BUS_WIDTH / 2 + 0.4
    ptap_top = ptap_bottom + 0.5
    top_n = ptap_top + 0.45 + 0.51 + finger(short_n)
    cmfb2_y = top_n + 0.95
    well_bottom = cmfb2_y + 0.55
    ntap_bottom = well_bottom + 0.35
    inv_p_bottom = ntap_bottom + 0.8
    top_edge = inv_p_bottom + finger(inv_p) + 1.6
    pin_y = top_edge - 0.15

    # tie substrate and well
    place(cell, tap(layout, "ptap", -2 * edge, 0.5), edge, ptap_bottom)
    place(cell, tap(layout, "ntap", -2 * edge, 0.5), edge, ntap_bottom)
    rect(cell, NWELL, edge - 0.25, well_bottom, -edge + 0.25, inv_p_bottom + finger(inv_p) + 0.3)
    for sign in (1, -1):
        bottom_tie(cell, "vss", sign * x_vss, ptap_bottom + 0.25)
        bottom_tie(cell, "vdd", sign * x_vdd, ntap_bottom + 0.25)

    # place the inverter with its sources on the taps
    inv_n_pins = upright(cell, inv_n, x_inv, ptap_top + 0.3)
    inv_p_pins = upright(cell, inv_p, x_inv, inv_p_bottom)

    # place the output resets
    v1_sw = flipped_pair(cell, short_n, v1_x, top_n)
    out_sw = flipped_pair(cell, short_n, out_x, top_n)

    # feed rst from the bottom edge to every output reset and the inverter
    gate = out_sw[0]["g"]
    hline(cell, MET1, gate.left, -gate.left, centre_y(gate), gate.height())
    hline(cell, MET2, x_rst - 0.2, 0.2, bus_y, BUS_WIDTH)
    bottom_tie(cell, "rst", 0, centre_y(gate), bus_y)
    bottom_tie(cell, "rst", x_rst, centre_y(inv_n_pins["g"]), bus_y)
    stack(cell, MET1, MET3, x_rst, centre_y(inv_p_pins["g"]))
    lane(cell, x_rst, centre_y(inv_n_pins["g"]), centre_y(inv_p_pins["g"]))

    # take rstb from the inverter drains to the top edge
    for drain in (inv_n_pins["d"], inv_p_pins["d"]):
        hline(cell, MET2, drain.left, x_rstb, centre_y(drain), drain.height())
        stack(cell, MET2, MET3, x_rstb, centre_y(drain))
    pin(cell, "rstb", x_rstb, centre_y(inv_n_pins["d"]), top_edge, pin_y)

    # join cmfb1 across the axis and pin it there
    drain = v1_sw[0]["d"]
    hline(cell, MET2, drain.left, -drain.left, centre_y(drain), drain.height())
    stack(cell, MET2, MET3, 0, centre_y(drain))
    pin(cell, "cmfb1", 0, centre_y(drain), top_edge, pin_y)

    # join cmfb2 on a rail above the output resets and pin it on the p side
    for side, sign in ((0, 1), (1, -1)):
        drain = out_sw[side]["d"]
        hline(cell, MET2, drain.center().x, sign * x_cmfb2, centre_y(drain), drain.height())
        stack(cell, MET2, MET3, sign * x_cmfb2, centre_y(drain))
        stack(cell, MET2, MET3, sign * x_cmfb2, cmfb2_y)
    lane(cell, -x_cmfb2, centre_y(out_sw[1]["d"]), cmfb2_y)
    hline(cell, MET2, x_cmfb2 - 0.2, -x_cmfb2 + 0.2, cmfb2_y, BUS_WIDTH)
    pin(cell, "cmfb2", x_cmfb2, centre_y(out_sw[0]["d"]), top_edge, pin_y)

    # bring the OTA outputs to the top edge
    for side, sign in ((0, 1), (1, -1)):
        for device, x, net in ((v1_sw[side], x_v1, ("v1p", "v1n")), (out_sw[side], x_out, ("outp", "outn"))):
            source = device["s"]
            stack(cell, MET1, MET3, sign * x, centre_y(source))
            pin(cell, net[side], sign * x, centre_y(source), top_edge, pin_y)
    return cell


def sc_cmfb(layout):
    cell = layout.create_cell("sc_cmfb")
    switch_n = mosfet(layout, *SIZES["sc_cmfb.nfet"])
    switch_p = mosfet(layout, *SIZES["sc_cmfb.pfet"])
    unit = mim_unit(layout)
    unit_side = 4.85

    # set the p side lanes
    x_ptap = -3.5
    x_top = -6.4
    x_ntap = -14.75
    x_refresh1 = -16.0
    x_refresh2 = -17.5

    # list the switches from the axis outward as device, left edge, gate, source and drain
    columns = [
        (switch_n, -3.0, "p2", ("refreshp2", "up"), ("cmfbp", "up")),
        (switch_n, -5.4, "p1", ("refreshp2", "up"), ("cmfbn", "down")),
        (switch_n, -7.8, "p1", ("refreshp1", "up"), ("vcm", "down")),
        (switch_n, -10.2, "p2", ("refreshp1", "up"), ("outp", "up")),
        (switch_p, -12.9, "p2b", ("refreshp1", "up"), ("outp", "up")),
    ]
    n_side = {"refreshp1": "refreshn1", "refreshp2": "refreshn2", "outp": "outn"}

    # stack the buses, switches, rails and capacitors
    bus_nets = ["vdd", "vcm", "cmfbn", "p2b", "p1", "p2"]
    bus_y = {net: 0.7 + index * BUS_PITCH for index, net in enumerate(bus_nets)}
    ptap_bottom = bus_y[bus_nets[-1]] + BUS_WIDTH / 2 + 0.4
    gate_bottom = ptap_bottom + 0.95
    rail_base = gate_bottom + 0.51 + finger(switch_p) + 1.15
    rail_y = {net: rail_base + index * BUS_PITCH for index, net in enumerate(("outp", "refreshp1", "refreshp2", "cmfbp"))}
    cap_y = rail_y["cmfbp"] + 2.1
    pin_via_y = cap_y + unit_side + 1.8
    top_edge = pin_via_y + 0.5
    pin_y = top_edge - 0.15

    # tie the substrate
    place(cell, tap(layout, "ptap", 21.8, 0.5), -10.9, ptap_bottom)
    for sign in (1, -1):
        bottom_tie(cell, "vss", sign * x_ptap, ptap_bottom + 0.25)

    # tie the PMOS wells to the vdd bus
    well = kdb.DBox(-15.4, gate_bottom + 0.15, -11.45, gate_bottom + 0.51 + finger(switch_p) + 0.35)
    both(cell, NWELL, well)
    ntap = tap(layout, "ntap", 0.5, well.height() - 1.0)
    for sign in (1, -1):
        place(cell, ntap, sign * x_ntap - 0.25, well.bottom + 0.5)
        bottom_tie(cell, "vdd", sign * x_ntap, well.center().y, bus_y["vdd"])
    hline(cell, MET2, x_ntap - 0.2, -x_ntap + 0.2, bus_y["vdd"], BUS_WIDTH)

    # place the switches and run each terminal to a bus below or a rail above
    extents = {}
    for device, x, gate_net, source_net, drain_net in columns:
        top = gate_bottom + 0.51 + finger(device)
        gate_x = x + gate_centre(device)
        pair = flipped_pair(cell, device, x, top)
        for side, sign in ((0, 1), (1, -1)):
            pins = pair[side]

            # feed the gate from its clock bus
            bottom_tie(cell, gate_net, sign * gate_x, centre_y(pins["g"]), bus_y[gate_net])
            extents.setdefault(gate_net, []).append(sign * gate_x)

            # take the source out beside the device
            source = pins["s"]
            source_x = sign * (x - 0.3)
            hline(cell, MET1, source_x, source.center().x, centre_y(source), source.height())
            stack(cell, MET1, MET3, source_x, centre_y(source))

            # take the drain out on the other side
            drain = pins["d"]
            drain_x = sign * (x + width(device) + 0.3)
            hline(cell, MET2, drain_x, drain.center().x, centre_y(drain), drain.height())
            stack(cell, MET2, MET3, drain_x, centre_y(drain))

            for (net, direction), lane_x, y in ((source_net, source_x, centre_y(source)),
                                                (drain_net, drain_x, centre_y(drain))):
                if direction == "down":
                    pin(cell, net, lane_x, 0, y, 0.15)
                    stack(cell, MET2, MET3, lane_x, bus_y[net])
                else:
                    lane(cell, lane_x, y, rail_y[net])
                    stack(cell, MET2, MET3, lane_x, rail_y[net])
                name = n_side.get(net, net) if sign < 0 else net
                extents.setdefault(name, []).append(lane_x)

    # join the clocks, vcm and cmfbn on their buses
    for net in bus_nets[1:]:
        hline(cell, MET2, min(extents[net]) - 0.2, max(extents[net]) + 0.2, bus_y[net], BUS_WIDTH)

    # Pin p1b on a stub of its own, because the CMFB has the port but no device on it.
    pin(cell, "p1b", 0, 0, 0.8, 0.15)

    # place the units, sensing pair nearest the axis
    lefts = [-(0.775 + unit_side + index * 6.4) for index in range(3)]
    for left in lefts:
        for origin in (left, -left - unit_side):
            cell.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(kdb.DVector(origin, cap_y))))

    # merge the sensing bottom plates across both gaps and the top plates of each side
    both(cell, MET3, kdb.DBox(lefts[1] + unit_side + 0.14, cap_y - 0.43, lefts[0] - 0.14, cap_y + unit_side + 0.14))
    rect(cell, MET3, lefts[0] + unit_side + 0.14, cap_y - 0.43, -lefts[0] - unit_side - 0.14, cap_y + unit_side + 0.14)
    both(cell, MET4, kdb.DBox(lefts[1] + unit_side, cap_y, lefts[0], cap_y + unit_side))

    # run the sensing top plates down to the outp rail and up to the pins
    for sign, net in ((1, "outp"), (-1, "outn")):
        x = sign * x_top
        rect(cell, MET4, x - 0.2, rail_y["outp"] - 0.2, x + 0.2, pin_via_y + 0.3)
        via_stack(cell, MET2, MET4, square(x, rail_y["outp"]))
        via_stack(cell, MET3, MET4, square(x, pin_via_y))
        rect(cell, MET3, x - 0.2, pin_via_y - 0.3, x + 0.2, top_edge)
        label(cell, MET3, net, (x, pin_y))
        extents[net].append(x)

    # run the refresh plates down to their rails
    for sign, (top_net, bottom_net) in ((1, ("refreshp1", "refreshp2")), (-1, ("refreshn1", "refreshn2"))):
        x = sign * x_refresh1
        rect(cell, MET4, x - 0.2, rail_y["refreshp1"] - 0.2, x + 0.2, cap_y + 0.5)
        via_stack(cell, MET2, MET4, square(x, rail_y["refreshp1"]))
        extents[top_net].append(x)
        x = sign * x_refresh2
        plate_via(cell, x, cap_y - 0.26)
        rect(cell, MET2, x - 0.15, rail_y["refreshp2"], x + 0.15, cap_y - 0.26)
        extents[bottom_net].append(x)

    # run the sensing bottom plates down to the cmfbp rail and up to the pin
    plate_via(cell, 0, cap_y - 0.26)
    rect(cell, MET2, -0.15, rail_y["cmfbp"], 0.15, cap_y - 0.26)
    rect(cell, MET3, -0.4, cap_y + unit_side, 0.4, top_edge)
    label(cell, MET3, "cmfbp", (0, pin_y))
    extents["cmfbp"].append(0)

    # draw the rails
    for net, y in rail_y.items():
        for name in {net, n_side.get(net, net)}:
            hline(cell, MET2, min(extents[name]) - 0.2, max(extents[name]) + 0.2, y, BUS_WIDTH)
    return cell


def sc_side_switch(layout, height):
    """One PMOS switch beside a switch network, gate and well tie on the bottom edge, a and b on the top edge."""
    cell = layout.create_cell("sc_side_switch")
    switch = mosfet(layout, *SIZES["sc_swp.XMP"])
    left = 0.4
    right = left + width(switch)

    # stack the tap and the switch
    ntap_bottom = 0.7
    top = ntap_bottom + 0.5 + 0.45 + 0.51 + finger(switch)
    place(cell, tap(layout, "ntap", width(switch), 0.5), left, ntap_bottom)
    rect(cell, NWELL, left - 0.4, ntap_bottom - 0.4, right + 0.4, top + 0.3)
    rect(cell, LVTN, left - 0.18, top - finger(switch) - 0.18, right + 0.18, top + 0.18)
    pins = flipped(cell, switch, left, top)

    # tie the gate and the well to the bottom edge
    bottom_tie(cell, "gb", left + 1.0, centre_y(pins["g"]))
    bottom_tie(cell, "vdd", left + 4.4, ntap_bottom + 0.25)

    # bring the drain and the source to the top edge
    stack(cell, MET2, MET3, left + 1.5, centre_y(pins["d"]))
    pin(cell, "a", left + 1.5, centre_y(pins["d"]), height, height - 0.15)
    stack(cell, MET1, MET3, left + 4.0, centre_y(pins["s"]))
    pin(cell, "b", left + 4.0, centre_y(pins["s"]), height, height - 0.15)
    return cell


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "switches.gds"
    layout = kdb.Layout()
    layout.dbu = 0.001
    for build in (sc_switches_b, sc_switches_a, sc_reset, sc_cmfb):
        cell = build(layout)
        box = cell.dbbox()
        print("drew %s, %.2f x %.2f um" % (cell.name, box.width(), box.height()))
    layout.write(output)
    print("wrote %s" % output)
