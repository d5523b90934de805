# Nilsa core layout
import os
import sys

import pya

LAYOUT = pya.Layout()
LAYOUT.technology_name = "sg13g2"
LAYOUT.dbu = 0.001

# drawing layers
METAL = [None] + [LAYOUT.layer(n, 0) for n in (8, 10, 30, 50, 67)]
PIN = [None] + [LAYOUT.layer(n, 2) for n in (8, 10, 30, 50, 67)]
TEXT = [None] + [LAYOUT.layer(n, 25) for n in (8, 10, 30, 50, 67)]
VIA = [None] + [LAYOUT.layer(n, 0) for n in (19, 29, 49, 66)]
NWELL = LAYOUT.layer(31, 0)
POLY = LAYOUT.layer(5, 0)
CONT = LAYOUT.layer(6, 0)
PSD = LAYOUT.layer(14, 0)
NSD = LAYOUT.layer(7, 0)
SALBLOCK = LAYOUT.layer(28, 0)
EXTBLOCK = LAYOUT.layer(111, 0)
TOPVIA = LAYOUT.layer(125, 0)
TOPMETAL = LAYOUT.layer(126, 0)

VIA_SIZE = 0.19
VIA_PAD = 0.4


def place(cell, device, params, x, y, rotation=0, mirror=False):
    """Place a kit PCell with its origin at (x, y) in um."""
    pcell = LAYOUT.create_cell(device, "SG13_dev", params)
    transform = pya.DCplxTrans(1, rotation, mirror, x, y)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), transform))
    return pcell, transform


def shapes_of(pcell, transform, layer):
    """Boxes of one layer of a placed PCell, in the parent's um."""
    boxes = []
    found = pcell.begin_shapes_rec(layer)
    while not found.at_end():
        boxes.append(found.shape().dbbox().transformed(transform * found.dtrans()))
        found.next()
    return boxes


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def rect(cell, metal, x1, y1, x2, y2):
    box(cell, METAL[metal], x1, y1, x2, y2)


def wire(cell, metal, points, width):
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(METAL[metal]).insert(path)


def via(cell, x, y, bottom, top):
    """Stack vias from metal bottom to metal top, centred on (x, y)."""
    half = VIA_PAD / 2
    for metal in range(bottom, top + 1):
        rect(cell, metal, x - half, y - half, x + half, y + half)
    for level in range(bottom, top):
        cell.shapes(VIA[level]).insert(pya.DBox(x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2))


def pin(cell, metal, name, x1, y1, x2, y2):
    """Label a port on its metal: the pin box lies inside the drawn metal."""
    rect(cell, metal, x1, y1, x2, y2)
    cell.shapes(PIN[metal]).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(TEXT[metal]).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


DRAWERS = {}


# nilsa_amp integrator amplifier
AMP_PITCH = 0.7


def amp_mos(cell, device, w, l, ng, x, y):
    """Place a MOS with its Activ corner at (x, y) and add a contacted gate bar above it."""
    place(cell, device, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
    finger = w / ng
    pitch = l + 0.38
    left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
    top = y + finger
    box(cell, POLY, left, top + 0.1, right, top + 0.51)
    contact = left + 0.1
    while contact + 0.16 <= right - 0.1 + 1e-6:
        box(cell, CONT, contact, top + 0.28, contact + 0.16, top + 0.44)
        contact += 0.4
    rect(cell, 1, left + 0.05, top + 0.23, right - 0.05, top + 0.49)
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    return strips, (left + right) / 2, top + 0.49


def amp_row(cell, routes, devices, y, below, above):
    """Draw a row of MOS and drop their strips and gates onto the channel tracks."""
    for device, w, l, ng, x, nets, gate in devices:
        strips, gate_x, gate_top = amp_mos(cell, device, w, l, ng, x, y)
        for index, strip in enumerate(strips):
            net = nets[index % len(nets)]
            if net == "ring":
                rect(cell, 1, strip - 0.08, 0.5, strip + 0.08, y + 0.1)
                continue
            track = below[net]
            rect(cell, 1, strip - 0.08, track, strip + 0.08, y + 0.1)
            via(cell, strip, track, 1, 2)
            routes.setdefault(track, []).append(strip)
        if gate == "ring":
            rect(cell, 1, strips[0] - 0.08, gate_top - 0.5, strips[-1] + 0.08, gate_top)
            continue
        track = above[gate]
        rect(cell, 1, gate_x - 0.15, gate_top - 0.1, gate_x + 0.15, track)
        via(cell, gate_x, track, 1, 2)
        routes.setdefault(track, []).append(gate_x)


def amp_channel(base, nets):
    return {net: base + index * AMP_PITCH for index, net in enumerate(nets)}


def amp_lane(cell, routes, x, tracks, ends=()):
    """Run a Metal3 lane at x through its net's tracks and to extra end points."""
    for track in tracks:
        via(cell, x, track, 2, 3)
        routes.setdefault(track, []).append(x)
    heights = list(tracks) + list(ends)
    rect(cell, 3, x - 0.2, min(heights), x + 0.2, max(heights))


def amp_resistor_array(cell, device, w, length, x0, y0, pitch, members):
    """Draw interleaved resistor strips, each member chained in series.

    members maps a name to its positions in the array. The first member joins on
    Metal1 loops outside the heads, the others on Metal2 over the heads, so the
    chains can cross. Returns the bottom head centres of every member's two ends.
    """
    params = {"w": f"{w:g}u", "l": f"{length:g}u", "b": "0"}
    count = max(max(positions) for positions in members.values()) + 1
    for position in range(count):
        place(cell, device, params, x0 + position * pitch, y0)
    head = 0.28
    right = x0 + (count - 1) * pitch + w
    box(cell, PSD, x0 - 0.18, y0 - 0.61, right + 0.18, y0 + length + 0.61)
    box(cell, EXTBLOCK, x0 - 0.2, y0 - 0.61, right + 0.2, y0 + length + 0.61)
    box(cell, SALBLOCK, x0 - 0.2, y0, right + 0.2, y0 + length)
    if device == "rhigh":
        box(cell, NSD, x0 - 0.18, y0 - 0.61, right + 0.18, y0 + length + 0.61)
    ends = {}
    for order, (name, positions) in enumerate(members.items()):
        centres = [x0 + position * pitch + w / 2 for position in positions]
        for index in range(len(centres) - 1):
            at_top = index % 2 == 0
            y_head = y0 + length + head if at_top else y0 - head
            a, b = centres[index], centres[index + 1]
            if order == 0 and b - a > pitch + 1e-6:
                sign = 1 if at_top else -1
                loop = y_head + sign * 0.72
                for centre in (a, b):
                    rect(cell, 1, centre - w / 2 + 0.02, y_head, centre + w / 2 - 0.02, loop + sign * 0.15)
                rect(cell, 1, a - w / 2 + 0.02, loop - 0.15, b + w / 2 - 0.02, loop + 0.15)
            elif order == 0:
                rect(cell, 1, a - w / 2 + 0.02, y_head - 0.13, b + w / 2 - 0.02, y_head + 0.13)
            else:
                via(cell, a, y_head, 1, 2)
                via(cell, b, y_head, 1, 2)
                rect(cell, 2, a, y_head - 0.2, b, y_head + 0.2)
        ends[name] = (centres[0], centres[-1], y0 - head)
    return ends


def amp_divider(cell, strips, x0, y0):
    """Interleave two equal rhigh chains and join their inner ends below the array.

    Returns the outer ends' x, the heads' y and the y of the inner joint.
    """
    chains = amp_resistor_array(cell, "rhigh", 0.5, 31, x0, y0, 1.0,
                                {"first": list(range(0, strips, 2)), "second": list(range(1, strips, 2))})
    first_x, middle_first, head_y = chains["first"]
    middle_second, second_x, _ = chains["second"]
    middle_y = y0 - 1.8
    for x in (middle_first, middle_second):
        via(cell, x, head_y, 1, 2)
        rect(cell, 2, x - 0.2, middle_y, x + 0.2, head_y)
    rect(cell, 2, middle_second, middle_y - 0.2, middle_first, middle_y + 0.2)
    return first_x, second_x, head_y, middle_y


def amp_mim(cell, x, y, island_x):
    """Place a 36 um MIM and bring its top plate down to a via stack below it."""
    place(cell, "cmim", {"w": "36u", "l": "36u"}, x, y)
    island_y = y - 0.6 - 1.56 - 0.82
    box(cell, METAL[5], island_x - 0.82, island_y - 0.82, island_x + 0.82, island_y + 0.82)
    box(cell, TOPVIA, island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
    box(cell, TOPMETAL, island_x - 0.82, island_y - 0.82, island_x + 0.82, y + 1.0)
    via(cell, island_x, island_y, 3, 5)
    return island_y


def draw_nilsa_amp(cell):
    routes = {}
    nmos, pmos = "nmos", "pmos"

    # tap the substrate around the NMOS rows
    # The side strips stop 0.3 um short of the corners because overlapping tap
    # PCells merge their contacts into shapes that Cnt.a refuses.
    ring = 42.5
    place(cell, "ptap1", {"w": f"{2 * ring:g}u", "l": "1u"}, -ring, 0)
    place(cell, "ptap1", {"w": f"{2 * ring:g}u", "l": "1u"}, -ring, 36.1)
    for x in (-ring, ring - 1):
        place(cell, "ptap1", {"w": "1u", "l": "34.5u"}, x, 1.3)
        rect(cell, 1, x + 0.08, 0.5, x + 0.92, 36.6)
    rect(cell, 1, -ring + 0.08, 0.03, ring - 0.08, 0.97)
    rect(cell, 1, -ring + 0.08, 36.13, ring - 0.08, 37.07)
    for x in (-ring, ring - 1):
        box(cell, PSD, x - 0.03, -0.03, x + 1.03, 37.13)

    # draw the input pair as ABBA units between dummies, cascodes outside
    a_below = amp_channel(1.9, ["o1n", "d1n", "tail", "d1p", "o1p"])
    a_above = amp_channel(11.8, ["vcas", "inp", "inn"])
    # Every terminal of a dummy goes to the ring, so LVS drops it as shorted.
    row = [(nmos, 20, 1, 4, -40.5, ["d1n", "o1n"], "vcas")]
    for unit in range(22):
        x = -33.68 + unit * 3.08
        if unit in (0, 21):
            row.append((nmos, 5, 2, 1, x, ["ring"], "ring"))
        elif "ABBA"[(unit - 1) % 4] == "A":
            row.append((nmos, 5, 2, 1, x, ["tail", "d1n"], "inp"))
        else:
            row.append((nmos, 5, 2, 1, x, ["tail", "d1p"], "inn"))
    row.append((nmos, 20, 1, 4, 34.68, ["d1p", "o1p"], "vcas"))
    amp_row(cell, routes, row, 5.6, a_below, a_above)

    # place the second-stage sinks around the bias diode
    b_below = amp_channel(13.9, ["vss", "outp", "outn", "iamp"])
    b_above = amp_channel(22.1, ["iamp"])
    amp_row(cell, routes, [
        (nmos, 32, 4, 8, -38.68, ["vss", "outp"], "iamp"),
        (nmos, 4, 4, 1, -2.34, ["vss", "iamp"], "iamp"),
        (nmos, 32, 4, 8, 3.34, ["vss", "outn"], "iamp"),
    ], 16.9, b_below, b_above)

    # place the tail, bias and common-mode amplifier
    c_below = amp_channel(22.8, ["vss", "tail", "ctail", "pbias", "vcas", "cd1", "cd2", "vcas_drop"])
    c_above = amp_channel(33.1, ["iamp", "vcas", "cms", "vref"])
    amp_row(cell, routes, [
        (nmos, 4, 2, 1, -36.77, ["ctail", "cd1"], "cms"),
        (nmos, 8, 2, 2, -33.09, ["ctail", "cd2"], "vref"),
        (nmos, 4, 2, 1, -27.03, ["ctail", "cd1"], "vref"),
        (nmos, 8, 4, 2, -23.35, ["vss", "ctail"], "iamp"),
        (nmos, 24, 4, 6, -13.29, ["vss", "tail"], "iamp"),
        (nmos, 4, 4, 1, 14.29, ["vss", "pbias"], "iamp"),
        (nmos, 1, 4, 1, 19.97, ["vcas_drop", "vcas"], "vcas"),
    ], 27.9, c_below, c_above)

    # tie the channel ground tracks to the ring
    for track in (b_below["vss"], c_below["vss"]):
        for x in (-ring + 0.5, ring - 0.5):
            via(cell, x, track, 1, 2)
            routes.setdefault(track, []).append(x)

    # place the PMOS rows in one NWell, tapped along the top
    box(cell, NWELL, -43, 38.5, 43, 60.8)
    place(cell, "ntap1", {"w": "85u", "l": "1u"}, -42.5, 59.4)
    p1_below = amp_channel(39.8, ["vdd", "pbias", "outp", "outn", "vcas"])
    p1_above = amp_channel(49.7, ["pbias", "o1n", "o1p"])
    amp_row(cell, routes, [
        (pmos, 2, 2, 1, -27.0, ["vdd", "pbias"], "pbias"),
        (pmos, 80, 1, 16, -23.0, ["vdd", "outp"], "o1n"),
        (pmos, 80, 1, 16, 0.62, ["vdd", "outn"], "o1p"),
        (pmos, 1, 2, 1, 24.32, ["vdd", "vcas"], "pbias"),
    ], 43.5, p1_below, p1_above)
    p2_below = amp_channel(51.8, ["vdd", "cd1", "o1n", "o1p", "cd2"])
    p2_above = amp_channel(58.1, ["cd1", "cd2"])
    amp_row(cell, routes, [
        (pmos, 1.67, 1.5, 1, -9.62, ["vdd", "cd1"], "cd1"),
        (pmos, 4.5, 1.5, 3, -6.44, ["vdd", "o1n"], "cd1"),
        (pmos, 4.5, 1.5, 3, 0.5, ["vdd", "o1p"], "cd1"),
        (pmos, 1.67, 1.5, 1, 7.44, ["vdd", "cd2"], "cd2"),
    ], 55.5, p2_below, p2_above)

    # place the Miller capacitors
    island_p = amp_mim(cell, -37.6, 66, -9)
    island_n = amp_mim(cell, 1.6, 66, 9)

    # place the compensation resistors above their capacitors
    y_res = 106
    rc_p = amp_resistor_array(cell, "rppd", 1, 20, -38, y_res, 1.6, {"p": list(range(8))})["p"]
    rc_n = amp_resistor_array(cell, "rppd", 1, 20, 25.8, y_res, 1.6, {"n": list(range(7, -1, -1))})["n"]
    for ccx, outx, head_y in (rc_p, rc_n):
        via(cell, ccx, head_y, 1, 5)
        box(cell, METAL[5], ccx - 0.5, 102.0, ccx + 0.5, head_y + 0.2)
    for (ccx, outx, head_y), lane in ((rc_p, -11), (rc_n, 11)):
        via(cell, outx, head_y, 1, 4)
        via(cell, lane, head_y, 3, 4)
        rect(cell, 4, outx, head_y - 0.2, lane, head_y + 0.2)

    # place the cascode bias resistor right of the capacitors, both ends at the bottom
    # The vss lane of the divider runs between it and the capacitors on Metal3, so its
    # ends cross that lane on Metal2 and Metal4.
    tail_x, drop_x, drop_y = amp_resistor_array(cell, "rhigh", 0.5, 21, 40.0, 63.0, 1.0, {"drop": [0, 1]})["drop"]
    via(cell, tail_x, drop_y, 1, 2)
    rect(cell, 2, 32, drop_y - 0.2, tail_x, drop_y + 0.2)
    via(cell, 32, drop_y, 2, 3)
    via(cell, drop_x, drop_y, 1, 4)
    rect(cell, 4, 30, drop_y - 0.2, drop_x, drop_y + 0.2)
    via(cell, 30, drop_y, 3, 4)

    # interleave the common-mode sense pair
    senp_x, senn_x, head_y, cms_y = amp_divider(cell, 40, -20, y_res)
    for x, name in ((senp_x, "senp"), (senn_x, "senn")):
        via(cell, x, head_y, 1, 3)
        pin(cell, 3, name, x - 0.2, head_y - 0.2, x + 0.2, head_y + 0.2)

    # interleave the reference divider
    vdd_x, vss_x, div_head, vref_y = amp_divider(cell, 80, -40, 142)
    via(cell, vdd_x, div_head, 1, 3)
    via(cell, vss_x, div_head, 1, 3)

    # join the channels with Metal3 lanes
    amp_lane(cell, routes, 0, [a_below["tail"], c_below["tail"]])
    amp_lane(cell, routes, 32, [c_below["tail"]], [drop_y])
    amp_lane(cell, routes, 30, [c_below["vcas_drop"]], [drop_y])
    amp_lane(cell, routes, -1.5, [b_below["iamp"], b_above["iamp"], c_above["iamp"]])
    amp_lane(cell, routes, 26, [a_above["vcas"], c_below["vcas"], c_above["vcas"], p1_below["vcas"]])
    amp_lane(cell, routes, -9, [a_below["o1n"], p1_above["o1n"], p2_below["o1n"]], [island_p])
    amp_lane(cell, routes, 9, [a_below["o1p"], p1_above["o1p"], p2_below["o1p"]], [island_n])
    amp_lane(cell, routes, -11, [b_below["outp"], p1_below["outp"]], [rc_p[2]])
    amp_lane(cell, routes, 11, [b_below["outn"], p1_below["outn"]], [rc_n[2]])
    amp_lane(cell, routes, 13, [c_below["pbias"], p1_below["pbias"], p1_above["pbias"]])
    amp_lane(cell, routes, -13, [c_below["cd1"], p2_below["cd1"], p2_above["cd1"]])
    amp_lane(cell, routes, 15, [c_below["cd2"], p2_below["cd2"], p2_above["cd2"]])
    amp_lane(cell, routes, -16, [c_above["cms"]], [cms_y])
    via(cell, -16, cms_y, 2, 3)
    amp_lane(cell, routes, -18, [c_above["vref"]], [vref_y])
    via(cell, -18, vref_y, 2, 3)
    amp_lane(cell, routes, vdd_x, [p1_below["vdd"], p2_below["vdd"]], [59.9, div_head])
    via(cell, vdd_x, 59.9, 1, 3)
    amp_lane(cell, routes, vss_x, [], [36.6, div_head])
    via(cell, vss_x, 36.6, 1, 3)

    # label the ports
    for track, x, name in ((a_above["inp"], -41, "inp"), (a_above["inn"], 41, "inn"),
                           (b_below["iamp"], -41, "iamp"),
                           (b_below["outp"], -41, "outp"), (b_below["outn"], 41, "outn")):
        routes[track].append(x)
        pin(cell, 2, name, x - 0.2, track - 0.2, x + 0.2, track + 0.2)
    pin(cell, 1, "vss", -1, 0.1, 1, 0.9)
    pin(cell, 1, "vdd", -1, 59.5, 1, 60.3)

    # draw each track across its connections
    for track, xs in routes.items():
        rect(cell, 2, min(xs) - 0.2, track - 0.2, max(xs) + 0.2, track + 0.2)


DRAWERS["nilsa_amp"] = draw_nilsa_amp


# nilsa_intrc integrator network

# band of Metal2 rails between the NMOS and PMOS rows, one per net
# vgp and vgn sit apart at the top of the band to keep their coupling low and equal
INTRC_RAILS = [
    "inp", "inn", "bigp", "bign", "smallp", "smalln",
    "zp", "zn", "s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "outp", "outn", "rp", "rn",
    "cap0", "cap1", "ncap0", "ncap1", "ncap2", "tm_reset", "nreset",
    "tm_big_pos", "nbig_pos", "tm_big_neg", "nbig_neg",
    "tm_small_pos", "nsmall_pos", "tm_small_neg", "nsmall_neg", "cap2",
    None, "vgp", None, None, "vgn",
]
INTRC_PORTS = {"inp", "inn", "vgp", "vgn", "outp", "outn", "bigp", "bign", "smallp", "smalln",
               "cap2", "cap1", "cap0", "tm_reset", "tm_big_pos", "tm_big_neg", "tm_small_pos", "tm_small_neg"}
INTRC_RAIL_Y = 9.0
INTRC_RAIL_PITCH = 0.75
INTRC_NMOS_Y = 3.0
INTRC_PMOS_Y = 40.0
INTRC_VDD_Y = 46.5

# capacitor array: unit bottom-plate nets by row (bottom first) and column
INTRC_UNIT = 27.9
INTRC_PITCH_X = 30.0
INTRC_PITCH_Y = 32.9
INTRC_GAP = 5.0
INTRC_DUMMY = 6.0
INTRC_ARRAY = [
    ["zp", "s2p", "s1p", "s2n", "zn"],
    ["s2n", "zn", "s1n", "zp", "s2p"],
    ["s0p", "s2n", "s1n", "s2p", "s0n"],
    ["s2p", "zn", "s1p", "zp", "s2n"],
]


def intrc_rail_y(net):
    return INTRC_RAIL_Y + INTRC_RAIL_PITCH * INTRC_RAILS.index(net)


def intrc_drop(cell, taps, net, x, y, metal):
    """Run a vertical wire on metal from y to the net's rail and via down to Metal2."""
    rail = intrc_rail_y(net)
    half = 0.1 if metal == 1 else 0.15
    rect(cell, metal, x - half, y, x + half, rail)
    if metal == 1:
        via(cell, x, rail, 1, 2)
    else:
        via(cell, x, rail, 2, metal)
    taps.setdefault(net, []).append(x)


def intrc_topvia(cell, x, y):
    """TopVia1 from Metal5 to TopMetal1, with pads."""
    rect(cell, 5, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    box(cell, TOPVIA, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, TOPMETAL, x - 0.9, y - 0.9, x + 0.9, y + 0.9)


def intrc_gate_contact(cell, x, y, x1, y1, x2, y2):
    """Poly pad (x1..x2, y1..y2) with one contact and a Metal1 pad centred at (x, y)."""
    box(cell, POLY, x1, y1, x2, y2)
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, 1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def intrc_gate_pair(cell, taps, x, net_a, net_b, gate_n, gate_p):
    """Transmission gate: NMOS 4/1 below the rails, PMOS 10/1 in two fingers above."""
    place(cell, "nmos", {"w": "4u", "l": "1u", "ng": "1"}, x, INTRC_NMOS_Y)
    top = INTRC_NMOS_Y + 4.0
    intrc_drop(cell, taps, net_a, x + 0.15, top - 0.2, 1)
    intrc_drop(cell, taps, net_b, x + 1.53, top - 0.2, 1)
    intrc_gate_contact(cell, x + 0.84, top + 0.5, x + 0.34, top, x + 1.34, top + 0.8)
    intrc_drop(cell, taps, gate_n, x + 0.84, top + 0.5, 1)

    # PMOS offset so that no line shares an x with the NMOS
    xp = x + 2.76
    bottom = INTRC_PMOS_Y
    place(cell, "pmos", {"w": "10u", "l": "1u", "ng": "2"}, xp, bottom)
    for offset, net in ((0.15, net_a), (1.53, net_b), (2.91, net_a)):
        intrc_drop(cell, taps, net, xp + offset, bottom + 0.2, 1)
    for gate in (0.84, 2.22):
        intrc_gate_contact(cell, xp + gate, bottom - 0.5, xp + gate - 0.5, bottom - 0.8, xp + gate + 0.5, bottom)
        intrc_drop(cell, taps, gate_p, xp + gate, bottom - 0.5, 1)


def intrc_inverter(cell, taps, x, net_in, net_out):
    """Minimum inverter; gate contacts sit off the source end, clear of the drain line."""
    place(cell, "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, x, INTRC_NMOS_Y)
    top = INTRC_NMOS_Y + 0.5
    rect(cell, 1, x + 0.07, 1.2, x + 0.23, top)
    intrc_drop(cell, taps, net_out, x + 0.66, top - 0.1, 1)
    box(cell, POLY, x + 0.34, top, x + 0.47, top + 0.6)
    intrc_gate_contact(cell, x + 0.1, top + 0.42, x - 0.1, top + 0.25, x + 0.47, top + 0.59)
    intrc_drop(cell, taps, net_in, x + 0.1, top + 0.42, 1)

    xp = x + 1.2
    bottom = INTRC_PMOS_Y
    place(cell, "pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, xp, bottom)
    rect(cell, 1, xp + 0.07, bottom + 1.0, xp + 0.23, INTRC_VDD_Y)
    intrc_drop(cell, taps, net_out, xp + 0.66, bottom + 0.1, 1)
    box(cell, POLY, xp + 0.34, bottom - 0.6, xp + 0.47, bottom)
    intrc_gate_contact(cell, xp + 0.1, bottom - 0.42, xp - 0.1, bottom - 0.59, xp + 0.47, bottom - 0.25)
    intrc_drop(cell, taps, net_in, xp + 0.1, bottom - 0.42, 1)


def intrc_resistor_group(cell, taps, x0, y0, length, count, nets):
    """Two resistors of count segments each, interleaved A B A B with a dummy at each end.

    Segments are straight PCells joined by Metal2 jumpers, so LVS merges them in series.
    nets: start of A, start of B, end of A, end of B, all at the bottom.
    """
    pitch = 2.0
    last = 2 * count + 1
    for position in range(last + 1):
        place(cell, "rppd", {"w": "1u", "l": f"{length:g}u", "b": "0"}, x0 + pitch * position, y0)

    # serpentine jumpers, A on the inner row and B on the outer row
    bottom, top = y0 - 0.3, y0 + length + 0.3
    for member, row in ((1, 1.2), (2, 2.4)):
        for index in range(count - 1):
            x1 = x0 + pitch * (member + 2 * index) + 0.5
            x2 = x1 + 2 * pitch
            head, jumper = (top, top + row) if index % 2 == 0 else (bottom, bottom - row)
            for x in (x1, x2):
                rect(cell, 1, x - 0.1, head, x + 0.1, jumper)
                via(cell, x, jumper, 1, 2)
            wire(cell, 2, [(x1, jumper), (x2, jumper)], 0.3)

    # terminals down to the rails on Metal3
    ends = (1, 2, 2 * count - 1, 2 * count)
    for position, net in zip(ends, nets):
        x = x0 + pitch * position + 0.5
        rect(cell, 1, x - 0.1, bottom, x + 0.1, y0 - 3.6)
        via(cell, x, y0 - 3.6, 1, 3)
        intrc_drop(cell, taps, net, x, y0 - 3.6, 3)

    # dummies shorted along their outer side and tied to the substrate
    for position, side in ((0, -1), (last, 1)):
        x = x0 + pitch * position + 0.5
        line = x + side * 1.2
        rect(cell, 1, line - 0.15, bottom - 0.13, line + 0.15, top + 0.13)
        rect(cell, 1, x, bottom - 0.13, line, bottom + 0.13)
        rect(cell, 1, x, top - 0.13, line, top + 0.13)
        rect(cell, 1, line - 0.15, y0 - 2.5, line + 0.15, bottom)
        place(cell, "ptap1", {"w": "1u", "l": "1u"}, line + side * 0.35 - 0.5, y0 - 3.2)


def intrc_dummy_tie(cell, x, y, dx, dy):
    """Tie a dummy MIM's plates to the substrate at (x, y), just outside its MIM edge."""
    box(cell, TOPMETAL, x - 0.9 + min(dx, 0), y - 0.9 + min(dy, 0), x + 0.9 + max(dx, 0), y + 0.9 + max(dy, 0))
    rect(cell, 5, x - 0.5 + min(dx, 0), y - 0.5 + min(dy, 0), x + 0.5 + max(dx, 0), y + 0.5 + max(dy, 0))
    intrc_topvia(cell, x, y)
    via(cell, x, y, 1, 5)
    place(cell, "ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y - 0.5)


def intrc_capacitor_array(cell, taps, ax, ay):
    """Twenty units in four rows, tied by TopMetal1 buses in the row gaps.

    Each side has three buses; the middle gap holds one of each, so vgp and vgn see the same surroundings.
    """
    width = 4 * INTRC_PITCH_X + INTRC_UNIT
    middle = INTRC_GAP + 3.6
    rows = [ay + row * INTRC_PITCH_Y + (middle - INTRC_GAP if row >= 2 else 0) for row in range(4)]
    height = rows[3] + INTRC_UNIT - ay
    half = INTRC_UNIT / 2
    inset = INTRC_GAP / 2
    buses = {
        "vgp": [ay - inset, rows[1] + INTRC_UNIT + inset, rows[3] - inset],
        "vgn": [rows[1] - inset, rows[2] - inset, rows[3] + INTRC_UNIT + inset],
    }
    row_bus = {"vgp": [0, 1, 2, 2], "vgn": [0, 0, 1, 2]}
    vgp_x = ax - inset
    vgn_x = ax + width + inset

    # units and their straps to the buses
    tracks = {}
    for row, nets in enumerate(INTRC_ARRAY):
        for column, net in enumerate(nets):
            x, y = ax + column * INTRC_PITCH_X, rows[row]
            place(cell, "cmim", {"w": "27.9u", "l": "27.9u"}, x, y)
            side = "vgp" if net.endswith("p") else "vgn"
            bus = buses[side][row_bus[side][row]]
            box(cell, TOPMETAL, x + half - 3, y + half, x + half + 3, bus + (0.9 if bus > y else -0.9))
            tracks.setdefault((column, net), []).append(y + half)

    # vgp buses end at the left strip, vgn buses at the right one
    for y in buses["vgp"]:
        box(cell, TOPMETAL, vgp_x - 0.9, y - 0.9, ax + 4 * INTRC_PITCH_X + half + 3, y + 0.9)
    for y in buses["vgn"]:
        box(cell, TOPMETAL, ax + half - 3, y - 0.9, vgn_x + 0.9, y + 0.9)
    for net, x in (("vgp", vgp_x), ("vgn", vgn_x)):
        rail = intrc_rail_y(net)
        box(cell, TOPMETAL, x - 0.9, rail - 0.9, x + 0.9, buses["vgn"][2] + 0.9)
        intrc_topvia(cell, x, rail)
        via(cell, x, rail, 2, 5)
        taps.setdefault(net, []).append(x)

    # bottom plates: one Metal4 track per net and column, down to the rails
    for column in range(5):
        nets = [net for (c, net) in tracks if c == column]
        for slot, net in enumerate(nets):
            x = ax + column * INTRC_PITCH_X + 4.5 + 6.0 * slot
            for y in tracks[(column, net)]:
                via(cell, x, y, 4, 5)
            rect(cell, 4, x - 0.3, intrc_rail_y(net), x + 0.3, max(tracks[(column, net)]))
            via(cell, x, intrc_rail_y(net), 2, 4)
            taps.setdefault(net, []).append(x)

    # dummy MIMs around the array, open at the two lower corners for the strips
    edge = INTRC_GAP + INTRC_DUMMY
    dummies = (
        (ax - edge, ay, INTRC_DUMMY, height, (ax - edge - 2.0, ay + height / 2, 2.0, 0)),
        (ax + width + INTRC_GAP, ay, INTRC_DUMMY, height, (ax + width + edge + 2.0, ay + height / 2, -2.0, 0)),
        (ax, ay - edge, width, INTRC_DUMMY, (ax + 2.0, ay - edge - 2.0, 0, 2.0)),
        (ax, ay + height + INTRC_GAP, width, INTRC_DUMMY, (ax + width / 2, ay + height + edge + 2.0, 0, -2.0)),
    )
    for x, y, w, l, tie in dummies:
        place(cell, "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)
        intrc_dummy_tie(cell, *tie)


def draw_nilsa_intrc(cell):
    taps = {}

    # resistors left and right of the array
    y0 = 56.0
    intrc_resistor_group(cell, taps, 2.0, y0, 139.0, 14, ("inp", "inn", "vgp", "vgn"))
    ax = 80.0
    intrc_capacitor_array(cell, taps, ax, 62.0)
    intrc_resistor_group(cell, taps, 246.0, y0, 139.0, 14, ("vgp", "vgn", "rp", "rn"))
    intrc_resistor_group(cell, taps, 310.0, y0, 135.0, 4, ("zp", "zn", "outn", "outp"))

    # switch rows under the array, each gate pair beside its inverter
    slices = [
        ("cap0", "ncap0", [("s0p", "zp"), ("s0n", "zn")]),
        ("cap1", "ncap1", [("s1p", "zp"), ("s1n", "zn")]),
        ("cap2", "ncap2", [("s2p", "zp"), ("s2n", "zn")]),
        ("tm_reset", "nreset", [("rp", "outn"), ("rn", "outp")]),
        ("tm_big_pos", "nbig_pos", [("inp", "bigp"), ("inn", "bign")]),
        ("tm_big_neg", "nbig_neg", [("inp", "bign"), ("inn", "bigp")]),
        ("tm_small_pos", "nsmall_pos", [("inp", "smallp"), ("inn", "smalln")]),
        ("tm_small_neg", "nsmall_neg", [("inp", "smalln"), ("inn", "smallp")]),
    ]
    start = ax + 6.0
    x = start
    for control, inverted, gates in slices:
        intrc_inverter(cell, taps, x, control, inverted)
        x += 3.0
        for net_a, net_b in gates:
            intrc_gate_pair(cell, taps, x, net_a, net_b, control, inverted)
            x += 7.0
    end = x

    # supply rails, substrate ties and the NWell
    pin(cell, 1, "vss", start - 2.0, 0.0, end + 1.0, 1.2)
    pin(cell, 1, "vdd", start - 2.0, INTRC_VDD_Y, end + 1.0, INTRC_VDD_Y + 1.2)
    tie = start - 1.5
    while tie < end:
        place(cell, "ptap1", {"w": "1u", "l": "1u"}, tie, 0.1)
        place(cell, "ntap1", {"w": "1u", "l": "1u"}, tie, INTRC_VDD_Y + 0.1)
        tie += 8.0
    cell.shapes(NWELL).insert(pya.DBox(start - 2.0, INTRC_PMOS_Y - 1.2, end + 1.0, INTRC_VDD_Y + 1.6))

    # rails, with the ports labelled at their left ends
    for net, xs in taps.items():
        y = intrc_rail_y(net)
        rect(cell, 2, min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
        if net in INTRC_PORTS:
            pin(cell, 2, net, min(xs) - 0.2, y - 0.15, min(xs) + 1.0, y + 0.15)


DRAWERS["nilsa_intrc"] = draw_nilsa_intrc


# nilsa_comp comparator


def comp_mos(cell, device, w, l, x, y, ng=1):
    """Place a MOS with its active area's lower left corner at (x, y); return its strip and gate x."""
    place(cell, device, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
    pitch = l + 0.38
    return [x + 0.15 + i * pitch for i in range(ng + 1)], [x + 0.34 + l / 2 + i * pitch for i in range(ng)]


def comp_gate(cell, x, l, edge, y, pad_x=None):
    """Contact a gate on poly at height y beyond its active edge, moved sideways to pad_x if given."""
    pad_x = x if pad_x is None else pad_x
    half = max(l, 0.3) / 2
    box(cell, POLY, x - l / 2, edge, x + l / 2, y)
    box(cell, POLY, min(x - l / 2, pad_x - half), y - 0.15, max(x + l / 2, pad_x + half), y + 0.15)
    box(cell, CONT, pad_x - 0.08, y - 0.08, pad_x + 0.08, y + 0.08)
    rect(cell, 1, pad_x - 0.17, y - 0.17, pad_x + 0.17, y + 0.17)
    return pad_x, y


def comp_cut(cell, level, x, y):
    half = VIA_SIZE / 2
    cell.shapes(VIA[level]).insert(pya.DBox(x - half, y - half, x + half, y + half))


def comp_pad(cell, metal, x, y):
    """Smallest landing on a metal: Metal3 runs across, the others run up."""
    if metal == 3:
        rect(cell, 3, x - 0.155, y - 0.12, x + 0.155, y + 0.12)
    else:
        half = 0.105 if metal == 1 else 0.1
        rect(cell, metal, x - half, y - 0.155, x + half, y + 0.155)


def comp_stack(cell, x, y, bottom, top):
    """Stack vias with slim end pads; inner pads are 0.38 um squares for the minimum area."""
    for metal in range(bottom, top + 1):
        if metal in (bottom, top):
            comp_pad(cell, metal, x, y)
        else:
            rect(cell, metal, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    for level in range(bottom, top):
        comp_cut(cell, level, x, y)


def comp_line(cell, metal, x, y1, y2):
    """Vertical line 0.2 um wide over two via centres, at least 0.75 um long."""
    low, high = min(y1, y2) - 0.155, max(y1, y2) + 0.155
    grow = max(0.0, 0.75 - (high - low)) / 2
    rect(cell, metal, x - 0.1, low - grow, x + 0.1, high + grow)


def comp_track(cell, y, x1, x2):
    rect(cell, 3, min(x1, x2) - 0.155, y - 0.12, max(x1, x2) + 0.155, y + 0.12)


def comp_drop(cell, x, y_from, y_track):
    """Join a Metal1 point to the Metal3 track at y_track through a Metal2 line."""
    comp_stack(cell, x, y_from, 1, 2)
    comp_stack(cell, x, y_track, 2, 3)
    comp_line(cell, 2, x, y_from, y_track)


def comp_strip(cell, x, y1, y2):
    rect(cell, 1, x - 0.08, y1, x + 0.08, y2)


def draw_nilsa_comp(cell):
    # set rails and rows
    cap_edge = 7.5
    rail_x = cap_edge + 26.9
    vss_low, vdd_rail, vss_high = (0.0, 1.0), (12.0, 13.0), (18.6, 19.6)
    y_tail, y_in, y_latch, y_pmos = 2.0, 5.2, 8.0, 10.4
    y_logic_p, y_pad, y_bar, y_logic_n = 13.5, 16.0, 16.55, 17.0

    # tie substrate and wells
    for low, high in (vss_low, vss_high):
        rect(cell, 1, -rail_x, low, rail_x, high)
        place(cell, "ptap1", {"w": "12.4u", "l": "1u"}, -6.2, low)
    rect(cell, 1, -7.0, vdd_rail[0], 6.0, vdd_rail[1])
    place(cell, "ntap1", {"w": "11u", "l": "1u"}, -5.5, vdd_rail[0])
    box(cell, NWELL, -7.1, y_pmos - 0.31, 6.0, y_logic_p + 2.31)
    box(cell, PSD, -4.73, y_pmos - 0.3, 4.73, y_pmos + 1.3)
    box(cell, PSD, -6.88, y_logic_p - 0.3, 3.78, y_logic_p + 2.3)

    # place the tail switch
    # Its gate contact is moved right, so the source strip can run down to the rail.
    (tail_source, tail_drain), (tail_gate,) = comp_mos(cell, "nmos", 2, 0.13, -0.405, y_tail)
    comp_strip(cell, tail_source, vss_low[1], y_tail)
    comp_strip(cell, tail_drain, y_tail + 2, y_in + 0.3)
    comp_gate(cell, tail_gate, 0.13, y_tail, y_tail - 0.45, 0.3)
    via(cell, 0.3, y_tail - 0.45, 1, 4)
    rect(cell, 4, -0.1, y_tail - 0.65, 0.5, y_tail - 0.25)

    # place the input pair and its end dummies
    gate_y = y_in - 0.45
    for side, net in ((-1, "inp"), (1, "inn")):
        x0 = -3.31 if side < 0 else 0.25
        strips, gates = comp_mos(cell, "nmos", 4, 1, x0, y_in, ng=2)
        for gate in gates:
            comp_gate(cell, gate, 1, y_in, gate_y)
        box(cell, POLY, gates[0] - 0.5, gate_y - 0.15, gates[1] + 0.5, gate_y + 0.15)
        rect(cell, 1, gates[0] - 0.17, gate_y - 0.17, gates[1] + 0.17, gate_y + 0.17)
        outer = gates[0] if side < 0 else gates[1]
        via(cell, outer, gate_y, 1, 3)
        comp_track(cell, gate_y, outer, side * (cap_edge - 0.95))
        pin(cell, 3, net, side * 5.4 - 0.25, gate_y - 0.12, side * 5.4 + 0.25, gate_y + 0.12)
        for source in (strips[0], strips[2]):
            comp_stack(cell, source, y_in + 1.0, 1, 3)
        comp_strip(cell, strips[1], y_in + 2, y_latch)

        dummy_x = -5.49 if side < 0 else 3.81
        (left, right), (gate,) = comp_mos(cell, "nmos", 2, 1, dummy_x, y_in)
        comp_gate(cell, gate, 1, y_in, gate_y)
        for strip in (left, right):
            comp_strip(cell, strip, vss_low[1], y_in)
        rect(cell, 1, left - 0.08, gate_y - 0.17, right + 0.08, gate_y + 0.17)
    comp_track(cell, y_in + 1.0, -3.16, 3.16)

    # place the latch, NMOS and PMOS of each side on one poly gate
    # The crossing tracks a and b lie symmetric about the gate contacts, each between two
    # clki tracks, so that both see the same coupling. A difference of 0.04 fF to clki
    # moved the threshold by about 1 mV.
    y_cross = 9.7
    y_a, y_b = y_cross - 0.45, y_cross + 0.45
    y_riser, y_logic_tracks = 11.15, 16.85
    for side in (-1, 1):
        x0 = -1.93 if side < 0 else 1.12
        inner_x = 1.27 * side
        outer_x = 1.78 * side
        _, (n_gate,) = comp_mos(cell, "nmos", 1, 0.13, x0, y_latch)
        comp_mos(cell, "pmos", 1, 0.13, x0, y_pmos)
        box(cell, POLY, n_gate - 0.065, y_latch + 1, n_gate + 0.065, y_pmos)
        comp_gate(cell, n_gate, 0.13, y_latch + 1, y_cross, outer_x)
        comp_strip(cell, inner_x, y_latch + 1, y_pmos)
        comp_strip(cell, outer_x, y_pmos + 1, vdd_rail[0])

        # cross the gates over
        own, other = (y_a, y_b) if side < 0 else (y_b, y_a)
        comp_stack(cell, inner_x, own, 1, 3)
        comp_stack(cell, outer_x, other, 2, 3)
        comp_stack(cell, outer_x, y_cross, 1, 2)
        comp_line(cell, 2, outer_x, y_a, y_b)
        comp_stack(cell, inner_x, y_riser, 1, 4)
        rect(cell, 4, inner_x - 0.1, y_riser, inner_x + 0.1, y_logic_tracks)

        # add the precharge switches
        for device_x, to_latch in ((-3.24, True), (-4.55, False)):
            x = device_x if side < 0 else -device_x - 0.81
            strips, (gate,) = comp_mos(cell, "pmos", 0.5, 0.13, x, y_pmos)
            drain, source = (strips[1], strips[0]) if side < 0 else (strips[0], strips[1])
            comp_strip(cell, source, y_pmos + 0.5, vdd_rail[0])
            comp_gate(cell, gate, 0.13, y_pmos, y_pmos - 0.45)
            comp_stack(cell, drain, y_pmos + 0.25, 1, 2)
            if to_latch:
                comp_line(cell, 2, drain, y_pmos + 0.25, y_riser)
                rect(cell, 2, drain, y_riser - 0.1, inner_x, y_riser + 0.1)
            else:
                comp_stack(cell, outer_x, 7.6, 1, 3)
                comp_track(cell, 7.6, outer_x, drain)
                comp_stack(cell, drain, 7.6, 2, 3)
                comp_line(cell, 2, drain, 7.6, y_pmos + 0.25)
        rect(cell, 1, side * 5.0, y_pmos - 0.62, side * 2.665, y_pmos - 0.28)
        comp_stack(cell, side * 4.9, y_cross, 1, 3)
    comp_track(cell, y_a, -1.27, 1.78)
    comp_track(cell, y_b, -1.78, 1.27)
    comp_track(cell, y_cross, -4.9, 4.9)
    for y in (y_a - 0.45, y_cross, y_b + 0.45):
        comp_track(cell, y, -2.2, 2.2)
        comp_stack(cell, 0.0, y, 3, 4)

    # place the buffers, the SR latch and the clock buffer in std-cell style
    # The a and b buffers sit in the middle, so the NOR gates keep the clock buffer away from a.
    tracks = {"clk": 13.7, "clkb": 14.15, "clki": 14.6, "q": 15.05, "qb": 15.5,
              "an": 16.4, "bn": 16.4, "a": y_logic_tracks, "b": y_logic_tracks}
    reach = {name: [] for name in tracks}
    inverters = ((-5.6, 1, 0.5, "clk", "clkb", False), (-4.5, 2, 1, "clkb", "clki", False),
                 (-1.05, 1, 0.5, "a", "an", False), (0.24, 1, 0.5, "b", "bn", True))
    for x0, wp, wn, net_in, net_out, mirrored in inverters:
        strips, (gate,) = comp_mos(cell, "pmos", wp, 0.13, x0, y_logic_p)
        comp_mos(cell, "nmos", wn, 0.13, x0, y_logic_n)
        source, drain = strips[::-1] if mirrored else strips
        box(cell, POLY, gate - 0.065, y_logic_p + wp, gate + 0.065, y_logic_n)
        comp_gate(cell, gate, 0.13, y_logic_p + wp, y_pad, source)
        comp_strip(cell, source, vdd_rail[1], y_logic_p)
        comp_strip(cell, source, y_logic_n + wn, vss_high[0])
        comp_strip(cell, drain, y_logic_p + wp, y_logic_n)
        comp_drop(cell, source, y_pad, tracks[net_in])
        comp_drop(cell, drain, y_bar, tracks[net_out])
        reach[net_in].append(source)
        reach[net_out].append(drain)
    nors = ((-2.85, "an", "q", "qb", True), (1.53, "bn", "qb", "q", False))
    for x0, net_first, net_second, net_out, mirrored in nors:
        (p0, _, p2), gates = comp_mos(cell, "pmos", 4, 0.13, x0, y_logic_p, ng=2)
        (n0, n1, n2), _ = comp_mos(cell, "nmos", 1, 0.13, x0, y_logic_n, ng=2)
        if mirrored:
            supply, out, (second, first), second_pad = p2, p0, gates, p0 - 0.51
        else:
            supply, out, (first, second), second_pad = p0, p2, gates, p2 + 0.51
        for gate in gates:
            box(cell, POLY, gate - 0.065, y_logic_p + 2, gate + 0.065, y_logic_n)
        comp_gate(cell, first, 0.13, y_logic_p + 2, y_pad, supply)
        comp_gate(cell, second, 0.13, y_logic_p + 2, y_pad, second_pad)
        comp_strip(cell, supply, vdd_rail[1], y_logic_p)
        for strip in (n0, n2):
            comp_strip(cell, strip, y_logic_n + 0.5, vss_high[0])
        comp_strip(cell, out, y_logic_p + 2, y_bar + 0.1)
        comp_strip(cell, n1, y_bar - 0.1, y_logic_n)
        rect(cell, 1, min(n1, out) - 0.08, y_bar - 0.1, max(n1, out) + 0.08, y_bar + 0.1)
        comp_drop(cell, supply, y_pad, tracks[net_first])
        comp_drop(cell, second_pad, y_pad, tracks[net_second])
        comp_drop(cell, out, y_pad - 0.05, tracks[net_out])
        reach[net_first].append(supply)
        reach[net_second].append(second_pad)
        reach[net_out].append(out)

    # link the latch and the tail switch on Metal4
    # Quiet nets load a and b as much as supplies do, so the clki, q and qb tracks span
    # both sides alike.
    for net, x in (("a", -1.27), ("b", 1.27), ("clki", 0.0)):
        comp_stack(cell, x, tracks[net], 3, 4)
        reach[net].append(x)
    rect(cell, 4, -0.1, y_tail - 0.45, 0.1, tracks["clki"] + 0.155)
    reach["clki"].append(-min(reach["clki"]))
    reach["clk"].append(-7.0)
    reach["q"] += [-6.3, 6.3]
    reach["qb"] += [-6.3, 6.3]
    for net, xs in reach.items():
        comp_track(cell, tracks[net], min(xs), max(xs))
    pin(cell, 3, "clk", -7.15, tracks["clk"] - 0.12, -6.65, tracks["clk"] + 0.12)
    pin(cell, 3, "q", 5.95, tracks["q"] - 0.12, 6.45, tracks["q"] + 0.12)
    pin(cell, 3, "qb", 5.95, tracks["qb"] - 0.12, 6.45, tracks["qb"] + 0.12)
    pin(cell, 1, "vdd", -1.0, vdd_rail[0] + 0.2, 1.0, vdd_rail[1] - 0.2)
    pin(cell, 1, "vss", -1.0, vss_low[0] + 0.2, 1.0, vss_low[1] - 0.2)

    # add the kickback capacitors beside the inputs
    for side in (-1, 1):
        mim_x = -cap_edge - 26.3 if side < 0 else cap_edge + 0.6
        place(cell, "cmim", {"w": "25.7u", "l": "25.7u"}, mim_x, 0.6)
        via_x = side * (cap_edge - 0.95)
        box(cell, TOPMETAL, side * (cap_edge + 1.5), gate_y - 0.82, side * (cap_edge - 1.58), gate_y + 0.82)
        box(cell, TOPVIA, via_x - 0.21, gate_y - 0.21, via_x + 0.21, gate_y + 0.21)
        box(cell, METAL[5], via_x - 0.31, gate_y - 0.31, via_x + 0.31, gate_y + 0.31)
        via(cell, via_x, gate_y, 3, 5)
        for x in (1.0, 13.0, 25.5):
            for y in (sum(vss_low) / 2, sum(vss_high) / 2):
                via(cell, side * (cap_edge + x), y, 1, 5)

    # add the integration capacitors on dp and dn above the core
    # Each top plate comes down on a TopMetal1 strap to the precharge landing at y = 7.6.
    for side in (-1, 1):
        drain_x = 1.78 * side
        place(cell, "cmim", {"w": "5.2u", "l": "5.2u"}, -6.08 if side < 0 else 0.88, 20.4)
        box(cell, TOPMETAL, drain_x - 0.82, 6.78, drain_x + 0.82, 21.4)
        box(cell, TOPVIA, drain_x - 0.21, 7.39, drain_x + 0.21, 7.81)
        box(cell, METAL[5], drain_x - 0.31, 7.29, drain_x + 0.31, 7.91)
        via(cell, drain_x, 7.6, 3, 5)
        via(cell, 4.5 * side, sum(vss_high) / 2, 1, 5)
        rect(cell, 5, 4.3 * side, sum(vss_high) / 2, 4.7 * side, 20.0)


DRAWERS["nilsa_comp"] = draw_nilsa_comp


def main(names, folder):
    os.makedirs(folder, exist_ok=True)
    for name in names:
        print(f"drawing {name}")
        cell = LAYOUT.create_cell(name)
        DRAWERS[name](cell)
        cell.flatten(True)
        single = pya.SaveLayoutOptions()
        single.add_cell(cell.cell_index())
        path = os.path.join(folder, f"{name}.gds")
        LAYOUT.write(path, single)
        print(f"wrote {path}")


# klayout -zz -r passes its arguments as variables
main(CELLS.split(",") if "CELLS" in globals() else sorted(DRAWERS), OUT if "OUT" in globals() else "build/layout")
