#!/usr/bin/env python3
# ----------------------------------------------------------------------
# espyn_ref.py  Layout of the trimmed reference, espyn_ref
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "espyn_ref.gds"
PNG = ROOT / "doc" / "espyn_ref_layout.png"

# ----------------------------------------------------------------------
# Kit layers (sky130A.lyp)
# ----------------------------------------------------------------------
LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "psdm":    (94, 20),
    "nsdm":    (93, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "rpm":     (86, 20),
    "npc":     (95, 20),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "label2":  (69, 5),
    "pin2":    (69, 16),
    "outline": (235, 4),
}

# ----------------------------------------------------------------------
# Sizes, um
# ----------------------------------------------------------------------
SD       = 0.29    # diffusion past the gate, as ad = 0.29 w in the schematic
CUT      = 0.17    # licon and mcon
PAD_W    = 0.26    # met1 and met2 around a via, across the wire
PAD_H    = 0.32    # along the wire
TRACK_H  = 0.30
PITCH    = 0.50    # tracks and spines
UNIT_GAP = 0.40    # diffusion gap between transistors in a row
HEAD     = 0.325   # gate contact below the diffusion, 0.235 clear of p+ diff

PORTS = ["VDD", "VSS", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "IREF"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("espyn_ref")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
tracks = []        # [net, y, x_low, x_high, [via x]]
ring_ties = []     # (net, x, y_low, y_high) where a track crossing gets mcons


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.shapes(index[layer]).insert(db.DBox(x0, y0, x1, y1))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts_along(start, stop, size, space, margin):
    """Centres of as many cuts as fit between start and stop."""
    room = stop - start - 2 * margin
    count = max(1, int((room + space) / (size + space) + 1e-9))
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) / 2 + size / 2
    return [snap(first + k * (size + space)) for k in range(count)]


# ----------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------
def via1(x, y):
    """Via from met1 to met2 with pads on both, long in y."""
    square("via", x, y, 0.15)
    for layer in ("met1", "met2"):
        box(layer, x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)


def via2(x, y):
    square("via2", x, y, 0.20)
    square("met2", x, y, 0.40)
    square("met3", x, y, 0.40)


def via3(x, y):
    square("via3", x, y, 0.20)
    square("met3", x, y, 0.40)
    square("met4", x, y, 0.40)


def poly_contact(x, y, width=0.33):
    """licon, li and mcon on a poly head centred at (x, y), up to met1."""
    box("poly", x - width / 2, y - 0.165, x + width / 2, y + 0.165)
    square("licon", x, y, CUT)
    square("npc", x, y, CUT + 0.2)
    box("li", x - 0.165, y - 0.095, x + 0.165, y + 0.095)
    square("mcon", x, y, CUT)
    box("met1", x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)


def label(net, x, y):
    box("pin2", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    top.shapes(index["label2"]).insert(db.DText(net, db.DTrans(snap(x), snap(y))))


# ----------------------------------------------------------------------
# Transistor
# ----------------------------------------------------------------------
def contact_column(x, y0, y1, pad_y=None, metal=True):
    """licon, li, mcon and met1 up a source or drain; pad at pad_y."""
    licons = cuts_along(y0, y1, CUT, 0.17, 0.07)
    for y in licons:
        square("licon", x, y, CUT)
    li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
    box("li", x - 0.085, li_low, x + 0.085, li_high)
    if not metal:
        return
    mcons = cuts_along(max(li_low, y0 + 0.09), li_high, CUT, 0.19, 0.0)
    for y in mcons:
        square("mcon", x, y, CUT)
    low, high = mcons[0] - 0.145, mcons[-1] + 0.145
    if pad_y is not None:
        low, high = min(low, pad_y), max(high, pad_y)
        via1(x, pad_y)
    box("met1", x - 0.115, low, x + 0.115, high)


def mos(x, y, kind, w, l, left, gate, right):
    """One transistor, gate along y, its head below the diffusion."""
    width = l + 2 * SD
    box("diff", x, y, x + width, y + w)
    box("poly", x + SD, y - 0.2, x + SD + l, y + w + 0.13)
    centre = x + SD + l / 2
    poly_contact(centre, y - HEAD, max(l, 0.33))
    via1(centre, y - HEAD)

    terminals = [("down", gate, centre, y - HEAD)]
    for net, column in ((left, x + 0.145), (right, x + width - 0.145)):
        contact_column(column, y, y + w, y + w + 0.35)
        terminals.append(("up", net, column, y + w + 0.35))
    return terminals, width


# ----------------------------------------------------------------------
# Resistor, res_high_po with its contact slots
# ----------------------------------------------------------------------
RES_W, RES_L, RES_HEAD = 1.41, 11.1, 2.08


def resistor(x, y, top_net, bottom_net, pads):
    """Body along y from y + RES_HEAD; pads names the ends given vias."""
    total = RES_L + 2 * RES_HEAD
    box("poly", x, y, x + RES_W, y + total)
    box("polyres", x, y + RES_HEAD, x + RES_W, y + RES_HEAD + RES_L)
    terminals = []
    for net, base, direction in ((bottom_net, y, "down"), (top_net, y + total - 2.16, "up")):
        for slot in (0.255, 0.965):
            box("licon", x + slot, base + 0.08, x + slot + 0.19, base + 2.08)
        box("li", x, base, x + RES_W, base + 2.16)
        for column in (0.165, 0.525, 0.885, 1.245):
            for y_cut in cuts_along(base + 0.03, base + 2.13, CUT, 0.19, 0.0):
                square("mcon", x + column, y_cut, CUT)
        box("met1", x + 0.05, base + 0.03, x + RES_W - 0.05, base + 2.13)
        if direction in pads:
            pad_y = base + 0.4 if direction == "down" else base + 1.76
            via1(x + RES_W / 2, pad_y)
            terminals.append((direction, net, x + RES_W / 2, pad_y))
    return terminals, total


def resistor_bank(x, y, segments, pads_for):
    """Segments side by side; equal nets at the same end are joined in li."""
    pitch = RES_W + 0.6
    terminals = []
    for k, (top_net, bottom_net) in enumerate(segments):
        pads = [d for d, net in (("up", top_net), ("down", bottom_net)) if net in pads_for]
        found, total = resistor(x + k * pitch, y, top_net, bottom_net, pads)
        terminals += found
        if k and segments[k - 1][1] == bottom_net:
            box("li", x + k * pitch - 0.6, y + 0.5, x + k * pitch, y + 1.6)
        if k and segments[k - 1][0] == top_net:
            box("li", x + k * pitch - 0.6, y + total - 1.6, x + k * pitch, y + total - 0.5)
    width = len(segments) * pitch - 0.6
    box("rpm", x - 0.2, y - 0.2, x + width + 0.2, y + total + 0.2)
    box("psdm", x - 0.11, y - 0.11, x + width + 0.11, y + total + 0.11)
    box("npc", x - 0.095, y - 0.095, x + width + 0.095, y + total + 0.095)
    return terminals, width


# ----------------------------------------------------------------------
# Start-up pull-up, 16 PMOS in series folded into one column
# ----------------------------------------------------------------------
def pull_stack(x, y, count, w, l, first, last, gate):
    nets = [first] + [f"pull_{k:02d}" for k in range(1, count)] + [last]
    pitch = 0.8
    width = l + 2 * SD
    terminals = []
    for k in range(count):
        base = y + k * pitch
        box("diff", x, base, x + width, base + w)
        pad_left = base + w + 0.35 if k == count - 1 else None
        contact_column(x + 0.145, base, base + w, pad_left, k in (0, count - 1))
        contact_column(x + width - 0.145, base, base + w, None, False)
        if k < count - 1:
            column = x + width - 0.145 if k % 2 == 0 else x + 0.145
            box("li", column - 0.085, base + 0.2, column + 0.085, base + pitch + 0.2)
    height = (count - 1) * pitch + w
    box("psdm", x - 0.125, y - 0.125, x + width + 0.125, y + height + 0.125)
    box("poly", x + SD, y - 0.2, x + SD + l, y + height + 0.13)
    centre = x + SD + l / 2
    poly_contact(centre, y - HEAD, 0.33)
    via1(centre, y - HEAD)

    # first node: a pad below the bottom source, clear of the gate head
    box("met1", x + 0.03, y - HEAD - 0.16, x + 0.26, y + 0.2)
    via1(x + 0.145, y - HEAD)
    terminals.append(("down", nets[0], x + 0.145, y - HEAD))
    terminals.append(("down", gate, centre, y - HEAD))
    terminals.append(("up", nets[-1], x + 0.145, y + height + 0.35))
    return terminals, width


# ----------------------------------------------------------------------
# Kick capacitor, cap_mim_m3_1, top plate on met4
# ----------------------------------------------------------------------
def mim(x, y, side, top_net, bottom_net):
    plate_low = y + 3.0
    box("met3", x, plate_low, x + side + 0.6, plate_low + side + 0.6)
    cap_x, cap_y = x + 0.3, plate_low + 0.3
    box("capm", cap_x, cap_y, cap_x + side, cap_y + side)
    count = int((side - 0.4) / 0.4)
    for i in range(count):
        for j in range(count):
            square("via3", cap_x + 0.4 + 0.4 * i, cap_y + 0.4 + 0.4 * j, 0.2)
    box("met4", cap_x + 0.195, cap_y + 0.195, cap_x + side - 0.195, cap_y + side - 0.195)

    # bottom plate tab and top plate island, 1.34 um clear of the capm
    box("met3", x + 0.3, y + 0.4, x + 0.9, plate_low)
    via2(x + 0.6, y + 0.7)
    island_x = x + side - 0.9
    box("met4", island_x, y + 0.4, island_x + 0.6, cap_y + 1.0)
    box("met3", island_x, y + 0.4, island_x + 0.6, y + 1.4)
    via3(island_x + 0.3, y + 1.1)
    via2(island_x + 0.3, y + 0.7)
    terminals = [("down", bottom_net, x + 0.6, y + 0.7), ("down", top_net, island_x + 0.3, y + 0.7)]
    return terminals, side + 0.6


# ----------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------
def implant(kind, x0, x1, y0, y1):
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def tap_column(x, y0, y1, kind):
    """Substrate or well tap inside a row, for the latch-up distance."""
    box("tap", x, y0, x + 0.29, y1)
    box("li", x, y0, x + 0.29, y1)
    implant("p" if kind == "n" else "n", x, x + 0.29, y0, y1)
    for cy in cuts_along(y0 + 0.1, y1 - 0.1, CUT, 0.33, 0.0):
        square("licon", x + 0.145, cy, CUT)


def draw_row(x, y, units):
    """Place units left to right, diffusion bottoms at y."""
    terminals = []
    run = None
    for unit in units:
        kind, *args = unit
        if run and kind != run[0]:
            implant(run[0], run[1], x - UNIT_GAP, y, y + run[2])
            run = None
        if kind in ("n", "p"):
            run = run or [kind, x, 0.0]
            run[2] = max(run[2], args[0])
            found, width = mos(x, y, kind, *args)
            gap = UNIT_GAP
        elif kind == "tap":
            tap_column(x, y, y + args[0], args[1])
            found, width, gap = [], 0.29, UNIT_GAP
        elif kind == "res":
            found, width = resistor_bank(x + 0.6, y - 1.4, *args)
            width += 1.2
            gap = UNIT_GAP
        elif kind == "pull":
            found, width = pull_stack(x, y, *args)
            gap = UNIT_GAP
        elif kind == "mim":
            found, width = mim(x + 0.6, y - 1.0, *args)
            width += 1.2
            gap = UNIT_GAP
        elif kind == "space":
            found, width, gap = [], args[0], 0
        terminals += found
        x += width + gap
    if run:
        implant(run[0], run[1], x - UNIT_GAP, y, y + run[2])
    return terminals, x


def row_extent(units):
    """Lowest and highest drawn y of a row, relative to its y."""
    low, high = -HEAD - 0.19, 0.0
    for kind, *args in units:
        if kind in ("n", "p"):
            high = max(high, args[0] + 0.51)
        elif kind == "res":
            low = min(low, -1.4 - 0.2)
            high = max(high, -1.4 + RES_L + 2 * RES_HEAD + 0.2)
        elif kind == "pull":
            high = max(high, (args[0] - 1) * 0.8 + args[1] + 0.51)
        elif kind == "mim":
            high = max(high, -1.0 + 3.0 + args[0] + 0.6)
            low = min(low, -1.0 + 0.4)
    return low, high


def nets_of(terminals, direction):
    found = []
    for side, net, _, _ in terminals:
        if side == direction and net not in found:
            found.append(net)
    return found


def stub(x, y_from, y_to):
    box("met2", x - PAD_W / 2, min(y_from, y_to) - PAD_H / 2,
        x + PAD_W / 2, max(y_from, y_to) + PAD_H / 2)


def channel(low, lower, upper):
    """Tracks for the lower row's 'up' terminals, then the upper row's 'down' ones."""
    y = low + 0.25 + TRACK_H / 2
    for group, direction in ((lower, "up"), (upper, "down")):
        for net in nets_of(group, direction):
            xs = [x for side, name, x, _ in group if side == direction and name == net]
            for side, name, x, y_pad in group:
                if side == direction and name == net:
                    stub(x, y_pad, y)
            tracks.append([net, y, min(xs), max(xs), xs])
            y += PITCH


def draw_rows(x, y, rows):
    """Rows bottom-up with a channel below, between and above them."""
    ends = []
    below = []
    for units in rows:
        low, high = row_extent(units)
        count = len(nets_of(below, "up")) + len(down_nets_of(units))
        y_row = y + 0.5 + count * PITCH - low
        terminals, x_end = draw_row(x, y_row, units)
        channel(y, below, terminals)
        below = terminals
        ends.append(x_end)
        y = y_row + high
    channel(y, below, [])
    return ends, y + 0.5 + len(nets_of(below, "up")) * PITCH


def down_nets_of(units):
    nets = []
    for kind, *args in units:
        if kind in ("n", "p"):
            candidates = [args[3]]
        elif kind == "res":
            segments, pads_for = args
            candidates = [b for _, b in segments if b in pads_for]
        elif kind == "pull":
            candidates = [args[3], args[5]]
        elif kind == "mim":
            candidates = [args[2], args[1]]
        else:
            candidates = []
        for net in candidates:
            if net not in nets:
                nets.append(net)
    return nets


# ----------------------------------------------------------------------
# Trim array, W = 1, L = 8 units on shared poly rows
# ----------------------------------------------------------------------
TRIM_GROUPS = [          # drain net, units
    ("dac_drain",   28),
    ("fixed_drain", 54),
    ("bit4_drain",  16),
    ("bit3_drain",   8),
    ("bit2_drain",   4),
    ("bit1_drain",   2),
    ("bit0_drain",   1),
]
TRIM_ROWS, TRIM_COLUMNS = 5, 23
COLUMN_PITCH = 1.5
ROW_PITCH = 9.5
UNIT_L = 8.0


def centroid_plan():
    """Drain net of every cell; groups fill point-mirrored pairs by deficit."""
    centre = ((TRIM_ROWS - 1) / 2, (TRIM_COLUMNS - 1) / 2)
    cells = [(r, c) for r in range(TRIM_ROWS) for c in range(TRIM_COLUMNS)]
    cells.sort(key=lambda cell: ((cell[0] - centre[0]) ** 2 * 4 + (cell[1] - centre[1]) ** 2, cell))
    plan = {cells[0]: "bit0_drain"}
    pairs = []
    for cell in cells[1:]:
        mirror = (TRIM_ROWS - 1 - cell[0], TRIM_COLUMNS - 1 - cell[1])
        if cell not in plan and mirror not in plan and (mirror, cell) not in pairs:
            pairs.append((cell, mirror))
    wanted = {net: count // 2 for net, count in TRIM_GROUPS if net != "bit0_drain"}
    spare = len(pairs) - sum(wanted.values())
    wanted["VSS"] = spare
    given = {net: 0 for net in wanted}
    total = len(pairs)
    for k, pair in enumerate(pairs):
        net = max(wanted, key=lambda n: (wanted[n] * (k + 1) / total - given[n], wanted[n]))
        given[net] += 1
        for cell in pair:
            plan[cell] = net
    return plan


def trim_array(x, y):
    """Active rows between dummy rows, dummy columns at both ends."""
    plan = centroid_plan()
    rows = TRIM_ROWS + 2
    columns = TRIM_COLUMNS + 2
    comb_x = x - 1.0
    height = UNIT_L + 2 * SD
    width = (columns - 1) * COLUMN_PITCH + 1.0
    nets_used = [net for net, _ in TRIM_GROUPS]
    for r in range(rows):
        base = y + r * ROW_PITCH
        gate_low, gate_high = base + SD, base + SD + UNIT_L
        box("poly", comb_x, gate_low, x + width + 0.3, gate_high)
        box("nsdm", x - 0.125, base - 0.125, x + width + 0.125, base + height + 0.125)
        strip = base + height + 0.315
        box("tap", x - 0.3, strip, x + width + 0.3, strip + 0.29)
        box("li", x - 0.3, strip, x + width + 0.3, strip + 0.29)
        box("psdm", x - 0.425, strip - 0.125, x + width + 0.425, strip + 0.415)
        for cx in cuts_along(x - 0.3, x + width + 0.3, CUT, 0.33, 0.1):
            square("licon", cx, strip + 0.145, CUT)

        # source rail, a VSS track of its own
        rail_y = base + 0.145
        rail = ["VSS", rail_y, x, x + width, []]
        tracks.append(rail)

        # drain tracks over the gate
        row_nets = []
        for c in range(columns):
            active = 0 < r < rows - 1 and 0 < c < columns - 1
            net = plan[(r - 1, c - 1)] if active else "VSS"
            if net != "VSS" and net not in row_nets:
                row_nets.append(net)
        row_nets.sort(key=nets_used.index)
        track_y = {net: gate_low + 0.9 + k * 0.9 for k, net in enumerate(row_nets)}
        xs = {net: [] for net in row_nets}

        for c in range(columns):
            left = x + c * COLUMN_PITCH
            centre = left + 0.5
            active = 0 < r < rows - 1 and 0 < c < columns - 1
            net = plan[(r - 1, c - 1)] if active else "VSS"
            box("diff", left, base, left + 1.0, base + height)
            for row_y in (base + 0.145, base + height - 0.145):
                for cx in cuts_along(left, left + 1.0, CUT, 0.17, 0.04):
                    square("licon", cx, row_y, CUT)
                box("li", left - 0.005, row_y - 0.085, left + 1.005, row_y + 0.085)
                for cx in cuts_along(left - 0.005, left + 1.005, CUT, 0.19, 0.0):
                    square("mcon", cx, row_y, CUT)
            drain_y = base + height - 0.145
            box("met1", left + 0.0, drain_y - 0.145, left + 1.0, drain_y + 0.145)
            box("via", centre - 0.075, drain_y - 0.075, centre + 0.075, drain_y + 0.075)
            target = rail_y if net == "VSS" else track_y[net]
            box("met2", centre - 0.16, target - 0.13, centre + 0.16, drain_y + 0.13)
            (rail[4] if net == "VSS" else xs[net]).append(centre)
        for net in row_nets:
            tracks.append([net, track_y[net], min(xs[net]), max(xs[net]), xs[net]])

    # gate comb down the left side, contacted below the bottom row
    top_gate = y + (rows - 1) * ROW_PITCH + SD + UNIT_L
    box("poly", comb_x, y - 1.0, comb_x + 0.5, top_gate)
    poly_contact(comb_x + 0.25, y - 0.75, 0.5)
    tracks.append(["dac_gate", y - 0.75, comb_x + 0.25, comb_x + 0.25, []])
    return width, rows * ROW_PITCH


# ----------------------------------------------------------------------
# Spines, guard rings, labels
# ----------------------------------------------------------------------
def spines(x_right):
    """Join every net with more than one track on a met2 spine."""
    counts = {}
    for net, *_ in tracks:
        counts[net] = counts.get(net, 0) + 1
    nets = [net for net in PORTS if net in counts]
    nets += sorted(net for net, count in counts.items() if count > 1 and net not in nets)
    positions = {}
    for k, net in enumerate(nets):
        spine_x = x_right - k * PITCH
        positions[net] = spine_x
        ys = [y for name, y, *_ in tracks if name == net]
        box("met2", spine_x - PAD_W / 2, min(ys) - PAD_H / 2, spine_x + PAD_W / 2, max(ys) + PAD_H / 2)
        if net in PORTS:
            label(net, spine_x, (min(ys) + max(ys)) / 2)
    for net, y, x_low, x_high, vias in tracks:
        if net in positions:
            x_low = min(x_low, positions[net])
            box("via", positions[net] - 0.075, y - 0.075, positions[net] + 0.075, y + 0.075)
        box("met1", x_low - 0.16, y - TRACK_H / 2, x_high + 0.16, y + TRACK_H / 2)
        for x in vias:
            box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        for tie_net, tie_x, y_low, y_high in ring_ties:
            if tie_net == net and y_low < y < y_high and x_low < tie_x < x_high:
                square("mcon", tie_x, y, CUT)
    return x_right - (len(nets) - 1) * PITCH


def ring(x0, y0, x1, y1, net, kind):
    """Tap ring in li, 0.29 um wide, with licons every 0.5 um."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + 0.29), (x0, y1 - 0.29, x1, y1),
             (x0, y0, x0 + 0.29, y1), (x1 - 0.29, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        box("tap", sx0, sy0, sx1, sy1)
        box("li", sx0, sy0, sx1, sy1)
        box(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        horizontal = sx1 - sx0 > sy1 - sy0
        if horizontal:
            for cx in cuts_along(sx0 + 0.3, sx1 - 0.3, CUT, 0.33, 0.0):
                square("licon", cx, (sy0 + sy1) / 2, CUT)
        else:
            for cy in cuts_along(sy0 + 0.3, sy1 - 0.3, CUT, 0.33, 0.0):
                square("licon", (sx0 + sx1) / 2, cy, CUT)
    ring_ties.append((net, x0 + 0.145, y0, y1))


# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
def unit(kind, w, l, left, gate, right):
    return (kind, w, l, left, gate, right)


def block_rows():
    core = [unit("n", 20, 1, "VSS", "VSS", "VSS")]
    core += [unit("n", 20, 1, "resistor_top", "core_gate", "right_drain")] * 2
    core += [unit("n", 20, 1, "VSS", "core_gate", "core_gate")]
    core += [unit("n", 20, 1, "resistor_top", "core_gate", "right_drain")] * 2
    core += [unit("n", 20, 1, "VSS", "VSS", "VSS")]
    resistors = ("res", [("VSS", "VSS"), ("resistor_top", "resistor_1"),
                         ("resistor_2", "resistor_1"), ("resistor_2", "resistor_3"),
                         ("VSS", "resistor_3"), ("VSS", "VSS")],
                 {"resistor_top", "VSS"})
    bias = [
        unit("n", 2, 0.5, "right_drain", "bias_ncas", "mirror_gate"),
        unit("n", 2, 0.5, "mirror_gate", "bias_ncas", "right_drain"),
        unit("n", 0.5, 8, "VSS", "bias_ncas", "bias_ncas"),
        unit("n", 2.5, 1, "VSS", "core_gate", "bias_pcas"),
        unit("n", 2, 1, "VSS", "core_gate", "start_kick"),
        unit("n", 1, 0.5, "VSS", "start_kick", "mirror_gate"),
        unit("n", 1, 0.5, "VSS", "start_kick", "bias_pcas"),
    ]
    output = [
        unit("n", 1, 0.15, "dac_drain", "VDD", "dac_switch"),
        unit("n", 2, 0.5, "dac_switch", "bias_ncas", "dac_gate"),
        unit("n", 2, 0.5, "dac_gate", "bias_ncas", "dac_switch"),
        unit("n", 1, 0.15, "fixed_drain", "VDD", "out_sum"),
    ]
    for bit in range(5):
        output.append(unit("n", 1, 0.15, f"bit{bit}_drain", f"TRIM{bit}", "out_sum"))
    for k in range(5):
        output.append(unit("n", 2, 0.5, "out_sum", "bias_ncas", "IREF") if k % 2 == 0
                      else unit("n", 2, 0.5, "IREF", "bias_ncas", "out_sum"))

    order = ["dummy", "left", "right", "dac", "dac", "right", "left", "dummy"]
    mirror = {"dummy": ("VDD", "VDD", "VDD"), "left": ("VDD", "mirror_gate", "left_mirror"),
              "right": ("VDD", "mirror_gate", "right_mirror"), "dac": ("VDD", "mirror_gate", "dac_mirror")}
    cascode = {"dummy": ("VDD", "VDD", "VDD"), "left": ("left_mirror", "bias_pcas", "core_gate"),
               "right": ("right_mirror", "bias_pcas", "mirror_gate"),
               "dac": ("dac_mirror", "bias_pcas", "dac_gate")}
    mirrors = [unit("p", 8, 1, *mirror[name]) for name in order]
    cascodes = [unit("p", 8, 0.5, *cascode[name]) for name in order]
    pmos_bias = [unit("p", 2, 1, "VDD", "mirror_gate", "bias_ncas"),
                 unit("p", 0.5, 8, "VDD", "bias_pcas", "bias_pcas")]
    pull = ("pull", 16, 0.42, 20, "VDD", "start_kick", "VSS")
    kick = ("mim", 8, "VDD", "start_kick")

    ptap = ("tap", 2.0, "n")
    ntap = ("tap", 8.0, "p")
    output[7:7] = [ptap]
    nmos = [output + [ptap] + bias[:4] + [ptap] + bias[4:] + [ptap],
            core + [("tap", 20.0, "n"), ("space", 0.6), resistors, ("space", 0.6), kick]]
    pmos = [mirrors + [ntap] + pmos_bias + [("tap", 2.0, "p")],
            cascodes + [ntap, ("space", 0.6), pull]]
    return nmos, pmos


def build():
    x0 = 2.0

    # trim array at the bottom, rows of the rest above
    array_width, array_height = trim_array(x0 + 1.0, 1.5)
    nmos, pmos = block_rows()
    rows_low = 1.5 + array_height
    ends, nmos_top = draw_rows(x0, rows_low, nmos)
    pmos_low = nmos_top + 2.0
    ends_p, pmos_top = draw_rows(x0, pmos_low + 1.5, pmos)

    # extents
    right = max([array_width + x0 + 1.0] + ends + ends_p) + 1.0
    ring(x0 - 1.0, -0.5, right + 1.0, pmos_low - 0.5, "VSS", "p")
    box("nwell", x0 - 1.3, pmos_low, right + 1.3, pmos_top + 1.3)
    ring(x0 - 1.0, pmos_low + 0.3, right + 1.0, pmos_top + 1.0, "VDD", "n")

    left = spines(x0 - 1.6)
    box("outline", left - 1.0, -1.0, right + 2.0, pmos_top + 2.0)
    return (right + 2.0 - left + 1.0, pmos_top + 3.0)


def write_png(width, height):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    caption = lay.Annotation()
    caption.p1 = db.DPoint(-14.0, -4.0)
    caption.p2 = db.DPoint(-14.0 + width, -4.0)
    caption.fmt = "espyn_ref, generated by layout/espyn_ref.py (make layout)"
    caption.style = lay.Annotation.StyleLine
    view.insert_annotation(caption)
    view.zoom_fit()
    view.save_image(str(PNG), 600, 900)


def main():
    width, height = build()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"espyn_ref: {width:.1f} x {height:.1f} um, {GDS.relative_to(ROOT)}")
    if "--png" in sys.argv:
        write_png(width, height)


if __name__ == "__main__":
    main()
