#!/usr/bin/env python3
import math
import sys

import klayout.db as db

# DEVICE SIZES
# Pair: (flavour, W um, L um, fingers), as in blocks/dickson_core.spice; W is the total over the fingers.
# XN1 stands for XNA1 and XNB1: the two branches' devices are drawn alike, mirrored about their tub.
SIZES = {
    "XN1": ("nfet_01v8_lvt", 3.0, 0.5, 1),
    "XN2": ("nfet_01v8_lvt", 3.0, 0.5, 1),
    "XN3": ("nfet_01v8_lvt", 3.0, 0.5, 1),
    "XP1": ("pfet_01v8_lvt", 6.0, 3.0, 1),
    "XP2": ("pfet_01v8_lvt", 8.0, 1.2, 1),
    "XP3": ("pfet_01v8_lvt", 8.0, 1.2, 1),
    "XS1": ("nfet_01v8_lvt", 0.42, 0.5, 1),
    "XS2": ("nfet_01v8_lvt", 0.42, 0.5, 1),
    "XS3": ("nfet_01v8_lvt", 0.42, 0.5, 1),
    "XN4": ("nfet_01v8_lvt", 4.0, 0.5, 1),
    "XNR": ("nfet_01v8", 1.5, 0.15, 1),
}
UNIT = 50.0
UNITS = 4
FOURTH = 30.0

# Flying caps left to right, with the plate each hangs on: the plates alternate BPA, BPB.
COLUMNS = [("A3", "BPA"), ("B3", "BPB"), ("B2", "BPA"), ("A2", "BPB"), ("A1", "BPA"), ("B1", "BPB")]
TRACKS = ["VPV", "D1", "D2", "VCORE", "A1", "B1", "A2", "B2", "A3", "B3", "A4", "B4"]
RAILS = ["VPV", "D1", "D2", "VCORE"]

FLAVOURS = {
    "nfet_01v8": ("n", None),
    "nfet_01v8_lvt": ("n", "lvtn"),
    "pfet_01v8": ("p", None),
    "pfet_01v8_lvt": ("p", "lvtn"),
    "pfet_01v8_hvt": ("p", "hvtp"),
}
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "npc": (95, 20),
}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
# Marker layers are gathered and closed over their minimum spacing before they are written.
CLOSED = {"nsdm": 0.19, "psdm": 0.19, "lvtn": 0.19, "hvtp": 0.19, "npc": 0.135}

# Every terminal leaves on a 0.26 um met1 stub, and neighbouring stubs stay a pitch apart.
STUB = 0.13
PITCH = 0.42
TAP = 0.41
TRACK = 1.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dickson_core")
gathered = {name: db.Region() for name in CLOSED}
HERE = db.DTrans()


def snap(value):
    return round(value / 0.005) * 0.005


def centred(span, used):
    return math.floor((span - used) / 2 / 0.005 + 1e-6) * 0.005


def rect(layer, x0, y0, x1, y1, frame=HERE):
    shape = frame * db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    if layer in gathered:
        gathered[layer].insert(shape.to_itype(layout.dbu))
    else:
        top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def cuts(layer, size, space, x0, y0, x1, y1, frame=HERE):
    """As many cuts as fit in the box, centred; returns the box that they fill."""
    pitch = size + space
    columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
    left = x0 + centred(x1 - x0, (columns - 1) * pitch + size)
    bottom = y0 + centred(y1 - y0, (rows - 1) * pitch + size)
    for i in range(columns):
        for j in range(rows):
            rect(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size, frame)
    return db.DBox(left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size)


def contact_column(x, y0, y1, frame):
    """Licons up a diffusion between y0 and y1, under li and mcons; returns the mcons' box."""
    licons = cuts("licon", 0.17, 0.17, x - 0.085, y0, x + 0.085, y1, frame)
    bottom, top_edge = licons.bottom - 0.08, max(licons.top + 0.08, licons.bottom + 0.32)
    rect("li", x - 0.085, bottom, x + 0.085, top_edge, frame)
    return cuts("mcon", 0.17, 0.19, x - 0.085, bottom, x + 0.085, top_edge, frame)


def finger_width(pair):
    _, width, _, fingers = SIZES[pair]
    return snap(width / fingers)


def first_role(pair, last):
    """The role of a device's first region that leaves `last` on its last one."""
    other = "d" if last == "s" else "s"
    return last if SIZES[pair][3] % 2 == 0 else other


def gate(x, y, width, length, frame):
    head, centre = y + width, x + length / 2
    half = max(length / 2, 0.135)
    rect("poly", x, y - 0.13, x + length, head + 0.5, frame)
    rect("poly", centre - half, head + 0.17, centre + half, head + 0.5, frame)
    rect("licon", centre - 0.085, head + 0.25, centre + 0.085, head + 0.42, frame)
    rect("npc", centre - 0.185, head + 0.15, centre + 0.185, head + 0.52, frame)
    rect("li", centre - 0.085, head + 0.16, centre + 0.085, head + 0.52, frame)
    rect("mcon", centre - 0.085, head + 0.25, centre + 0.085, head + 0.42, frame)
    return centre, head + 0.19


def transistor(pair, x, y, first, frame):
    """A pair's device from local x, its diffusion's bottom at y; returns its right edge and {role: [(x, y)]}."""
    flavour, _, length, fingers = SIZES[pair]
    polarity, threshold = FLAVOURS[flavour]
    width = finger_width(pair)
    gap = max(0.055, snap(PITCH - 0.085 - length / 2))
    terminals = {"s": [], "d": [], "g": []}
    role, cursor = first, x
    for index in range(fingers + 1):
        centre = cursor + (0.145 if index == 0 else gap + 0.085)
        mcons = contact_column(centre, y + 0.06, y + width - 0.06, frame)
        terminals[role].append((centre, mcons.bottom - 0.06))
        cursor = centre + 0.085 + (0.06 if index == fingers else gap)
        role = "d" if role == "s" else "s"
        if index < fingers:
            terminals["g"].append(gate(cursor, y, width, length, frame))
            cursor += length
    rect("diff", x, y, cursor, y + width, frame)
    rect("nsdm" if polarity == "n" else "psdm", x - 0.125, y - 0.125, cursor + 0.125, y + width + 0.125, frame)
    if threshold:
        rect(threshold, x - 0.18, y - 0.18, cursor + 0.18, y + width + 0.18, frame)
    return cursor, terminals


def tap(kind, x, y, height, frame):
    rect("tap", x, y, x + TAP, y + height, frame)
    rect("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, x + TAP + 0.125, y + height + 0.125, frame)
    mcons = contact_column(x + TAP / 2, y + 0.06, y + height - 0.06, frame)
    rect("met1", x + TAP / 2 - STUB, mcons.bottom - 0.06, x + TAP / 2 + STUB, mcons.top + 0.06, frame)
    return x + TAP, (x + TAP / 2, mcons.bottom - 0.06)


def bridge(x0, x1, y, frame):
    rect("li", x0 - 0.085, y + 0.1, x1 + 0.085, y + 0.4, frame)


def via_up(x, y, frame=HERE):
    """via1 centred at (x, y) and via2 above it on a met2 pad; the met3 over them must reach down to y + 0.435."""
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075, frame)
    rect("met2", x - 0.2, y - 0.25, x + 0.2, y + 0.85, frame)
    rect("via2", x - 0.1, y + 0.5, x + 0.1, y + 0.7, frame)


def via_down(x, y, frame=HERE):
    """via1 centred at (x, y) and via2 below it on a met2 pad; the met3 under them must reach up to y - 0.435."""
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075, frame)
    rect("met2", x - 0.2, y - 0.85, x + 0.2, y + 0.25, frame)
    rect("via2", x - 0.1, y - 0.7, x + 0.1, y - 0.5, frame)


# SWITCH TUBS
# A tub is drawn from its centre outwards, once for each branch, the left one mirrored. Its deep
# n-well's ring holds the PMOS and ties to D(k); the p-well hole holds the NMOS and ties to D(k-1).
# Every terminal that must reach a track or a plate is kept in stubs as (net, x, y).
DEVICE_Y = 4.5
DNWELL_Y = DEVICE_Y - 1.5
stubs = []


def keep(net, points, frame):
    for point in points:
        where = frame * db.DPoint(*point)
        stubs.append((net, where.x, where.y))


def partner(node):
    return {"A": "B", "B": "A"}[node[0]] + node[1:]


def stage_half(stage, own, frame):
    """One branch's switches of a stage; returns the hole's and the deep n-well's half widths."""
    letter = own[0]
    rail_in, rail_out = RAILS[stage - 1], RAILS[stage]
    gate_p = f"{letter}{stage - 1}" if stage > 1 else "BP" + partner(letter)
    starter, switch, pmos = f"XS{stage}", f"XN{stage}", f"XP{stage}"

    starter_end, starter_pins = transistor(starter, 0.3, DEVICE_Y, first_role(starter, "d"), frame)
    tap_end, _ = tap("p", starter_end + 0.27, DEVICE_Y, finger_width(switch), frame)
    switch_end, switch_pins = transistor(switch, tap_end + 0.27, DEVICE_Y, "d", frame)
    well = switch_end + 0.34
    pmos_end, pmos_pins = transistor(pmos, well + 0.18, DEVICE_Y, first_role(pmos, "d"), frame)
    ntap_end, (ntap_x, _) = tap("n", pmos_end + 0.27, DEVICE_Y, finger_width(pmos), frame)
    bridge(starter_pins["d"][-1][0], switch_pins["d"][0][0], DEVICE_Y, frame)
    bridge(pmos_pins["d"][-1][0], ntap_x, DEVICE_Y, frame)

    for pins, gate_net, drain in ((starter_pins, partner(own), rail_in),
                                  (switch_pins, f"{letter}{stage + 1}", rail_in),
                                  (pmos_pins, gate_p, rail_out)):
        keep(own, pins["s"], frame)
        keep(drain, pins["d"], frame)
        keep(gate_net, pins["g"], frame)
    return well, ntap_end + 0.3


def fourth_half(own, frame):
    tap_end, (tap_x, _) = tap("p", 0.3, DEVICE_Y, finger_width("XN4"), frame)
    switch_end, pins = transistor("XN4", tap_end + 0.27, DEVICE_Y, "d", frame)
    bridge(tap_x, pins["d"][0][0], DEVICE_Y, frame)
    well = switch_end + 0.34
    ntap_end, ntap = tap("n", well + 0.18, DEVICE_Y, finger_width("XN4"), frame)
    keep(own, pins["s"], frame)
    keep("VCORE", pins["d"] + [ntap], frame)
    keep(partner(own), pins["g"], frame)
    return well, max(ntap_end + 0.3, well + 1.03)


def tub(centre, left, right, half, nmos, pmos):
    """Draws both halves and the wells; nmos and pmos are the pairs whose height the hole and ring must hold."""
    well, edge = half(left, db.DTrans(db.DTrans.M90, centre, 0))
    half(right, db.DTrans(centre, 0))
    hole_top = DEVICE_Y + max(map(finger_width, nmos)) + 0.6
    top_edge = max([hole_top + 1.03] + [DEVICE_Y + finger_width(pair) + 0.6 for pair in pmos])
    rect("dnwell", centre - edge, DNWELL_Y, centre + edge, top_edge)
    outer = db.DBox(centre - edge - 0.4, DNWELL_Y - 0.4, centre + edge + 0.4, top_edge + 0.4)
    hole = db.DBox(centre - well, DNWELL_Y + 1.03, centre + well, hole_top)
    rect("nwell", outer.left, outer.bottom, hole.left, outer.top)
    rect("nwell", hole.right, outer.bottom, outer.right, outer.top)
    rect("nwell", outer.left, outer.bottom, outer.right, hole.bottom)
    rect("nwell", outer.left, hole.top, outer.right, outer.top)
    return outer.top


def stage_tub(stage, centre, left):
    def half(own, frame):
        return stage_half(stage, own, frame)
    return tub(centre, left, partner(left), half, [f"XN{stage}", f"XS{stage}"], [f"XP{stage}"])


# FLOORPLAN
# A side column at the left edge, where the phase generator will sit, holds the fourth cell's caps,
# the bottom-plate risers and the reuse switch. The six flying caps follow, one column each, and the
# tubs sit under them in a strip along the bottom, below a channel of met2 tracks.
SIDE = 1.5
LANE = SIDE + FOURTH + 2.5
ARRAY_X = LANE + 3.0
COLUMN = UNIT + 1.0
COLUMN_PITCH = COLUMN + 1.5
WIDTH = ARRAY_X + 5 * COLUMN_PITCH + COLUMN + 0.5


def column_x(index):
    return ARRAY_X + index * COLUMN_PITCH


tub_tops = [
    stage_tub(3, column_x(1) - 0.75, "A3"),
    stage_tub(2, column_x(3) - 0.75, "B2"),
    stage_tub(1, column_x(4) + COLUMN / 2, "A1"),
    tub(SIDE + 10.0, "A4", "B4", fourth_half, ["XN4"], []),
]

CHANNEL_Y = max(tub_tops) + 1.2
track_y = {net: CHANNEL_Y + index * TRACK for index, net in enumerate(TRACKS)}
STRAP = 4.0
STRAP_B = track_y[TRACKS[-1]] + 1.5
CAP_Y = STRAP_B + STRAP + 2.4
CAP_TOP = CAP_Y + UNITS * UNIT + (UNITS - 1) * 1.5
STRAP_A = CAP_TOP + 2.4
HEIGHT = STRAP_A + STRAP

# BOTTOM-PLATE STRAPS
rect("met3", 0, STRAP_B, WIDTH, STRAP_B + STRAP)
rect("met3", 0, STRAP_A, WIDTH, HEIGHT)

# FLYING CAPS
# Met4 reaches each top plate as five strips over via3 columns, not as a sheet: Magic counts met4 to
# met3 area and fringe capacitance straight through a capm, which a sheet would add to every cap (4 %).
STRIPS = 5


def top_plate_contacts(x0, y0, side):
    """Via3 columns over a capm unit; returns their x."""
    pitch = (side - 1.0) / STRIPS
    columns = [snap(x0 + 0.5 + (i + 0.5) * pitch) for i in range(STRIPS)]
    for x in columns:
        cuts("via3", 0.2, 2.3, x - 0.1, y0 + 0.5, x + 0.1, y0 + side - 0.5)
    return columns


def strips(columns, x0, x1, y0, y1):
    """Met4 over the via3 columns from y0 to y1, joined by a bar from x0 to x1 along y0."""
    for x in columns:
        rect("met4", x - 0.25, y0, x + 0.25, y1)
    rect("met4", x0, y0 - 0.6, x1, y0 + 0.4)


for index, (name, plate) in enumerate(COLUMNS):
    x = column_x(index)
    if plate == "BPA":
        rect("met3", x, CAP_Y - 0.8, x + COLUMN, STRAP_A + 1.0)
    else:
        rect("met3", x, STRAP_B + STRAP - 1.0, x + COLUMN, CAP_TOP + 0.8)
    for row in range(UNITS):
        y = CAP_Y + row * (UNIT + 1.5)
        rect("capm", x + 0.5, y, x + 0.5 + UNIT, y + UNIT)
        columns = top_plate_contacts(x + 0.5, y, UNIT)
    strips(columns, x + 0.5, x + 0.5 + UNIT, CAP_Y, CAP_TOP)

tails = {"A3": column_x(1) - 5.75, "B3": column_x(1) + 4.25, "B2": column_x(3) - 5.75,
         "A2": column_x(3) + 4.25, "A1": column_x(4) + 20.0, "B1": column_x(5) + 2.5}
for name, x in tails.items():
    rect("met4", x - 1.0, track_y[name] - 0.5, x + 1.0, CAP_Y)

# FOURTH CELL CAPS
# A4 sits on the BPB strap and B4 hangs from the BPA strap; B4 comes down a met4 lane beside A4.
rect("met3", SIDE, STRAP_B + STRAP - 1.0, SIDE + FOURTH + 1.0, CAP_Y + FOURTH + 0.8)
rect("capm", SIDE + 0.5, CAP_Y, SIDE + 0.5 + FOURTH, CAP_Y + FOURTH)
strips(top_plate_contacts(SIDE + 0.5, CAP_Y, FOURTH), SIDE + 0.5, SIDE + 0.5 + FOURTH, CAP_Y, CAP_Y + FOURTH)
tails["A4"] = SIDE + 3.0
rect("met4", SIDE + 2.0, track_y["A4"] - 0.5, SIDE + 4.0, CAP_Y)

rect("met3", SIDE, CAP_TOP - FOURTH - 0.8, SIDE + FOURTH + 1.0, STRAP_A + 1.0)
rect("capm", SIDE + 0.5, CAP_TOP - FOURTH, SIDE + 0.5 + FOURTH, CAP_TOP)
strips(top_plate_contacts(SIDE + 0.5, CAP_TOP - FOURTH, FOURTH), SIDE + 0.5, LANE + 2.0, CAP_TOP - FOURTH, CAP_TOP)
tails["B4"] = LANE + 1.0
rect("met4", LANE, track_y["B4"] - 0.5, LANE + 2.0, CAP_TOP - FOURTH)

# REUSE SWITCH
# In the substrate at VSS, halfway up the side column. Sources drop to the riser from BPB, drains rise to
# the one from BPA, and the two risers are of one length, so that neither plate carries more met3.
SWITCH_X = 8.0
width = finger_width("XNR")
switch_y = snap((CAP_Y + CAP_TOP - width) / 2)
switch_end, switch_pins = transistor("XNR", SWITCH_X, switch_y, "s", HERE)
_, (tap_x, _) = tap("p", SWITCH_X - 0.27 - TAP, switch_y, width, HERE)
middle = snap((SWITCH_X + switch_end) / 2)
riser_left, riser_right = min(SWITCH_X - 0.3, middle - 1.0), max(switch_end + 0.3, middle + 1.0)
p3_y = switch_y + width + 1.0
source_y, drain_y = switch_y - 2.0, switch_y + width + 2.0

for x, _ in switch_pins["s"]:
    rect("met1", x - STUB, source_y - 0.16, x + STUB, switch_y + width)
    via_down(x, source_y)
for x, bottom in switch_pins["d"]:
    rect("met1", x - STUB, bottom, x + STUB, drain_y + 0.16)
    via_up(x, drain_y)
for x, bottom in switch_pins["g"]:
    rect("met1", x - STUB, bottom, x + STUB, p3_y + 0.16)
    rect("via", x - 0.075, p3_y - 0.075, x + 0.075, p3_y + 0.075)
rect("met2", 0, p3_y - 0.25, switch_pins["g"][-1][0] + 0.2, p3_y + 0.25)
rect("met3", riser_left, CAP_Y + FOURTH + 0.5, riser_right, source_y - 0.2)
rect("met3", riser_left, drain_y + 0.2, riser_right, CAP_TOP - FOURTH - 0.5)
rect("met1", 0.2, switch_y, tap_x, switch_y + width)

# SUBSTRATE TIES
rect("tap", SIDE, 0.2, WIDTH - SIDE, 0.61)
rect("psdm", SIDE - 0.125, 0.075, WIDTH - SIDE + 0.125, 0.735)
cuts("licon", 0.17, 0.17, SIDE + 0.06, 0.32, WIDTH - SIDE - 0.06, 0.49)
rect("li", SIDE + 0.06, 0.24, WIDTH - SIDE - 0.06, 0.57)
cuts("mcon", 0.17, 0.19, SIDE + 0.1, 0.32, WIDTH - SIDE - 0.1, 0.49)
rect("met1", 0, 0, WIDTH, 0.8)
rect("met1", 0.2, 0, 1.0, switch_y + width)

# CHANNEL
# One met2 track a net; met1 stubs rise from the tubs and met4 tails fall from the caps onto it.
reach = {net: [] for net in TRACKS}
for net, x, y in stubs:
    if net in track_y:
        rect("met1", x - STUB, y, x + STUB, track_y[net] + 0.16)
        rect("via", x - 0.075, track_y[net] - 0.075, x + 0.075, track_y[net] + 0.075)
        reach[net].append(x)
    elif net == "BPB":
        rect("met1", x - STUB, y, x + STUB, STRAP_B + 1.16)
        via_up(x, STRAP_B + 1.0)
    else:
        # BPA is taken from the bottom edge of the A1 plate, above the tub of stage 1.
        rect("met1", x - STUB, y, x + STUB, CAP_Y - 0.94)
        via_up(x, CAP_Y - 1.1)

for net, x in tails.items():
    y = track_y[net]
    rect("via2", x - 0.35, y - 0.1, x - 0.15, y + 0.1)
    rect("met3", x - 0.5, y - 0.3, x + 0.5, y + 0.3)
    rect("via3", x + 0.15, y - 0.1, x + 0.35, y + 0.1)
    reach[net] += [x - 0.5, x + 0.5]

for net, xs in reach.items():
    left = 0 if net == "VCORE" else min(xs) - 0.3
    right = WIDTH if net == "VPV" else max(xs) + 0.3
    rect("met2", left, track_y[net] - 0.25, right, track_y[net] + 0.25)

# MARKER LAYERS
for name, spacing in CLOSED.items():
    grow = round(spacing / layout.dbu)
    top.shapes(layout.layer(*LAYERS[name])).insert(gathered[name].merged().sized(grow).sized(-grow))

# PINS
pins = [
    ("VSS", "met1", db.DBox(0, 0, 1.0, 0.8)),
    ("VCORE", "met2", db.DBox(0, track_y["VCORE"] - 0.25, 1.0, track_y["VCORE"] + 0.25)),
    ("VPV", "met2", db.DBox(WIDTH - 1.0, track_y["VPV"] - 0.25, WIDTH, track_y["VPV"] + 0.25)),
    ("P3", "met2", db.DBox(0, p3_y - 0.25, 1.0, p3_y + 0.25)),
    ("BPB", "met3", db.DBox(0, STRAP_B, 1.0, STRAP_B + STRAP)),
    ("BPA", "met3", db.DBox(0, STRAP_A, 1.0, HEIGHT)),
]
for name, layer, box in pins:
    pin = layout.layer(*PINS[layer])
    top.shapes(pin).insert(box)
    top.shapes(pin).insert(db.DText(name, box.center().x, box.center().y))

layout.write(sys.argv[1])
