"""Draws abelia_core and abelia_bank from SKY130 layers with klayout.db and writes build/layout/CELL.gds."""

import argparse
import collections
import types
from pathlib import Path

import klayout.db as db
import numpy

# Device sizes (um)
CORE_N_FINGER_W = 5.0      # nfet_01v8_lvt pair, 20 fingers a side
CORE_N_L = 0.15
CORE_N_FINGERS = 20
CORE_P_FINGER_W = 5.0      # pfet_01v8_lvt pair, 36 fingers a side
CORE_P_L = 0.35
CORE_P_FINGERS = 36

UNIT_MIM = 5.03            # cap_mim_m3_1 side, w = l
UNIT_SWITCH_W = 19.5       # nfet_01v8 switch, total width
UNIT_SWITCH_L = 0.15
UNIT_SWITCH_FINGERS = 3
UNIT_INNER_LICON = 2       # licon columns on each inner strip, which carries two fingers' current
UNIT_GATE_CLEAR = 0.055    # licon to gate in the switch (licon.11)
UNIT_DIFF_ENCLOSURE = 0.04 # diffusion past the licon of an outer strip (licon.5)
UNIT_SPINE_VIA2 = 1        # via2 columns from each spine up to its plate
UNIT_CAPM_INNER = 1.5      # capm's inner edge off the centre line at least; it sets the array's pitch
UNIT_BIAS_L = 80.0         # res_high_po w 0.35, one a side
UNIT_BIAS_BARS = 7         # odd, so the bias end lands at the channel
RES_W = 0.35

DIVIDER_BAR_L = 3.0        # 2 + 2 bars, tap between them
DIVIDER_BARS = 4
DECAP_MIM = 14.0
SELECT_WN = [0.42, 0.42, 0.84, 1.5, 3.0]
SELECT_WP = [0.84, 0.84, 1.68, 3.0, 6.0]
SELECT_WPASS = [0.42, 0.42, 0.42, 1.0, 2.0]   # tap pass gates, wider for the bits with most units

# Bank floor plan: bit of each unit, top row first; S is the spare
BANK_MAP = [
    "44433444",
    "43201234",
    "4321S234",
    "44433444",
]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44), "boundary": (235, 4),
}
LABEL_PURPOSE = 5
GRID = 0.005

# Magic's SKY130 resistances (its technology file's extract section): ohm a cut, ohm a square
CUT_OHM = {"licon_ndiff": 185.0, "licon_pdiff": 585.0, "licon_poly": 152.0, "mcon": 9.3,
           "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
SHEET_OHM = {"poly": 48.2, "li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """One cell and the shapes drawn into it, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 > x1 and y2 > y1:
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y, mirror=False, rotate=0):
        transform = db.DCplxTrans(1, rotate, mirror, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), transform))

    # Cuts

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many cuts as fit in the box, centred on it."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        sx = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
        sy = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
        self.last_cuts = (sx, sy, snap(sx + (nx - 1) * pitch + size), snap(sy + (ny - 1) * pitch + size))
        self.last_count = nx * ny
        return nx * ny

    def via(self, number, x1, y1, x2, y2):
        """met(number) to met(number+1) over a box; both metals cover the box with margin."""
        size, space, lower, upper = {
            1: (0.15, 0.17, 0.085, 0.085), 2: (0.20, 0.20, 0.085, 0.065),
            3: (0.20, 0.20, 0.09, 0.065), 4: (0.80, 0.80, 0.19, 0.31)}[number]
        count = self.cuts(f"via{number}" if number > 1 else "via1", x1, y1, x2, y2, size, space)
        self.box(f"met{number}", x1 - lower, y1 - lower, x2 + lower, y2 + lower)
        self.box(f"met{number + 1}", x1 - upper, y1 - upper, x2 + upper, y2 + upper)
        return count


# Devices

IMPLANT = {"nfet_01v8_lvt": ("nsdm", True), "pfet_01v8_lvt": ("psdm", True),
           "nfet_01v8": ("nsdm", False), "pfet_01v8": ("psdm", False)}
SD = 0.33  # source/drain strip between gates, licon 0.08 from each gate


class Row:
    """Positions in a finger row: x of each diffusion strip's centre and of each gate's centre."""

    def __init__(self, x0, y0, width, length, count, sd=SD):
        self.x0, self.y0, self.width, self.length = x0, y0, width, length
        self.pitch = sd + length
        self.strips = [snap(x0 + sd / 2 + i * self.pitch) for i in range(count + 1)]
        self.gates = [snap(x0 + sd + length / 2 + i * self.pitch) for i in range(count)]
        self.x1 = snap(x0 + (count + 1) * sd + count * length)
        self.top = snap(y0 + width)


def finger_row(draw, model, x0, y0, width, length, count, gate_below=0.2, gate_above=0.2, sd=SD):
    """A row of count gates sharing one diffusion. Each strip gets licon, li, mcon and a met1 strip.

    gate_below and gate_above are how far the poly runs past the diffusion.
    """
    row = Row(x0, y0, width, length, count, sd)
    implant, low_vt = IMPLANT[model]
    draw.box("diff", x0, y0, row.x1, row.top)
    draw.box(implant, x0 - 0.125, y0 - 0.125, row.x1 + 0.125, row.top + 0.125)
    if low_vt:
        draw.box("lvtn", x0 - 0.18, y0 - 0.18, row.x1 + 0.18, row.top + 0.18)
    if model.startswith("pfet"):
        draw.box("nwell", x0 - 0.18, y0 - 0.18, row.x1 + 0.18, row.top + 0.18)
    for x in row.gates:
        draw.box("poly", x - length / 2, y0 - gate_below, x + length / 2, row.top + gate_above)
    row.contacts = [strip_contacts(draw, x, y0, row.top) for x in row.strips]
    return row


def strip_contacts(draw, x, y0, y1, columns=1, mcon_columns=None):
    """licon column, li, mcon column and a 0.26 um met1 strip on one diffusion strip; returns the cut counts.

    With more columns the licon columns sit 0.34 apart and the mcon columns (as many, unless
    mcon_columns says) 0.36 apart, under one li and one met1 strip that cover them all.
    """
    mcon_columns = mcon_columns or columns
    low, high = y0 + 0.06, y1 - 0.06
    licon_at = [snap(x + 0.34 * (k - (columns - 1) / 2)) for k in range(columns)]
    mcon_at = [snap(x + 0.36 * (k - (mcon_columns - 1) / 2)) for k in range(mcon_columns)]
    count = sum(draw.cuts("licon", at - 0.085, low, at + 0.085, high, 0.17, 0.17) for at in licon_at)
    span = (count // columns - 1) * 0.34 + 0.17
    start = snap((low + high - span) / 2)
    half = max(licon_at[-1], mcon_at[-1]) - x + 0.085
    draw.box("li", x - half, start - 0.08, x + half, start + span + 0.08)
    vias = sum(draw.cuts("mcon", at - 0.085, start, at + 0.085, start + span, 0.17, 0.19) for at in mcon_at)
    _, first, _, last = draw.last_cuts
    metal = 0.13 if mcon_columns == 1 else mcon_at[-1] - x + 0.115
    draw.box("met1", x - metal, min(low, first - 0.06), x + metal, max(high, last + 0.06))
    return {"licon": count, "mcon": vias}


def poly_contact(draw, x, y):
    """Poly pad centred at (x, y) with licon, li, mcon, met1 pad and npc. Returns the met1 pad."""
    draw.box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    draw.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    draw.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    draw.box("li", x - 0.165, y - 0.125, x + 0.165, y + 0.125)
    draw.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return draw.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def gate_strap(draw, x1, x2, y, contacts):
    """Poly strap from x1 to x2 with its bottom edge at y, and a poly contact at each x in contacts."""
    draw.box("poly", x1, y, x2, y + 0.33)
    return [poly_contact(draw, x, y + 0.165) for x in contacts]


def tap_strip(draw, kind, x1, y1, x2, y2, metal_at=None, abut=False):
    """Substrate (ptap) or well (ntap) tie: tap, implant, licon row and li, with mcon and met1 over it all
    or, where metal_at lists x positions, only there. With abut, li and met1 run to the ends so that
    strips of neighbouring cells merge."""
    draw.box("tap", x1, y1, x2, y2)
    draw.box("psdm" if kind == "ptap" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    draw.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    end = 0.0 if abut else 0.04
    draw.box("li", x1 + end, y1 + 0.04, x2 - end, y2 - 0.04)
    if metal_at is None:
        draw.cuts("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.19)
        draw.box("met1", x1 + end * 0.75, y1 + 0.03, x2 - end * 0.75, y2 - 0.03)
    for x in metal_at or []:
        draw.box("mcon", x - 0.085, y1 + 0.12, x + 0.085, y1 + 0.29)
        draw.box("met1", x - 0.13, y1 + 0.03, x + 0.13, y2 - 0.03)


def mim(draw, x, y, side, landing=True):
    """cap_mim_m3_1 with its capm square at (x, y) to (x + side, y + side).

    The met3 bottom plate overhangs by 0.2; the met4 top plate sits on a via3 array over the capm.
    Returns the met4 top plate box, or without landing the capm box, with no via3 and no met4 drawn.
    """
    draw.box("capm", x, y, x + side, y + side)
    draw.box("met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    if not landing:
        return (x, y, x + side, y + side)
    draw.cuts("via3", x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3, 0.2, 0.2)
    return draw.box("met4", x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)


HEAD = 2.08  # poly head beyond the body, holding a 0.19 x 2.0 licon


def poly_bar(draw, x, y, body):
    """One res_high_po bar, 0.35 wide, body from y to y + body, heads below and above.

    Returns the li boxes of the lower and upper head. The caller draws rpm, psdm and npc over its bars.
    """
    draw.box("poly", x, y - HEAD, x + RES_W, y + body + HEAD)
    draw.box("polyres", x, y, x + RES_W, y + body)
    draw.box("licon", x + 0.08, y - 2.0, x + 0.27, y)
    draw.box("licon", x + 0.08, y + body, x + 0.27, y + body + 2.0)
    lower = draw.box("li", x, y - HEAD, x + RES_W, y + 0.08)
    upper = draw.box("li", x, y + body - 0.08, x + RES_W, y + body + HEAD)
    return lower, upper


def resistor_cover(draw, x1, y1, x2, y2):
    """rpm, psdm and npc over a group of bars whose poly spans the box."""
    draw.box("rpm", x1 - 0.46, y1 - 0.2, x2 + 0.46, y2 + 0.2)
    draw.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    draw.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


# Core

STRAP_GAP = 0.075                                   # strap to diffusion (poly.4)
LICON_CLEAR = {"nfet": 0.19, "pfet": 0.235}         # poly licon to n diffusion (licon.14), to p diffusion (licon.9)
CUT_PITCH = 0.34


class StrapEnd:
    """The share of a gate strap that feeds one pair of fingers: poly, licon columns (offset from the pad, and
    the weight of a column shared with the next pad), li, mcons and the met1 pad."""

    def __init__(self, columns, rows, width, fingers, gap, clear, li_height, mcon, pad):
        self.columns, self.rows, self.width, self.fingers = columns, rows, width, fingers
        self.gap, self.clear, self.li_height, self.mcon, self.pad = gap, clear, li_height, mcon, pad
        self.licon = rows * sum(weight for _, weight in columns)
        self.via1 = 0


def strap_end(draw, x1, x2, pad_xs, edge, sign, rows, clear):
    """Poly strap from x1 to x2 beyond a diffusion edge (sign +1 above it, -1 below), rows of licons across it,
    li over them, and a column of mcons with a met1 pad at each x in pad_xs.

    Returns a StrapEnd for each pad, for the two fingers on either side of it. Each takes the licons on its
    side of the strap, half of one that sits on the line between two pads.
    """
    near, far = edge + sign * clear, edge + sign * (clear + rows * CUT_PITCH - 0.17)
    low, high = sorted((near, far))
    draw.box("poly", x1, edge + sign * STRAP_GAP, x2, far + sign * 0.08)
    count = draw.cuts("licon", x1 + 0.05, low, x2 - 0.05, high, 0.17, 0.17)
    left, _, right, _ = draw.last_cuts
    columns = [snap(left + 0.085 + column * CUT_PITCH) for column in range(count // rows)]
    draw.box("li", left - 0.08, low - 0.02, right + 0.08, high + 0.02)
    bounds = [x1] + [(a + b) / 2 for a, b in zip(pad_xs, pad_xs[1:])] + [x2]
    found = []
    for x, start, stop in zip(pad_xs, bounds, bounds[1:]):
        shares = [(column - x, 1.0 if start + 1e-6 < column < stop - 1e-6 else 0.5)
                  for column in columns if start - 1e-6 <= column <= stop + 1e-6]
        mcon = draw.cuts("mcon", x - 0.085, low - 0.02, x + 0.085, high + 0.02, 0.17, 0.19)
        _, first, _, last = draw.last_cuts
        bottom, top = first - 0.06, last + 0.06
        if sign > 0:
            top = max(top, bottom + 0.33)
        else:
            bottom = min(bottom, top - 0.33)
        pad = draw.box("met1", x - 0.13, bottom, x + 0.13, top)
        found.append(StrapEnd(shares, rows, stop - start, 2, STRAP_GAP, clear, high - low + 0.04, mcon, pad))
    return found


def pair_row(draw, model, y0, finger_w, length, groups, flip, rows, join):
    """An ABBA row of one pair with a dummy gate at each end, centred on x = 0.

    Pairs of fingers share a drain; groups of four pairs run A B B A. The gates are strapped at both ends of
    the fingers, with rows of licons on each strap. Without flip the near straps (towards the middle of the
    core) lie above the diffusion; with flip the row is drawn upside down.
    Returns the row and, per pair, (role, drain strip index, {"near": StrapEnd, "far": StrapEnd}).
    """
    pairs = 4 * groups
    count = 2 * pairs + 2
    width = (count + 1) * SD + count * length
    diff_y = y0 if not flip else y0 - finger_w
    row = finger_row(draw, model, -width / 2, diff_y, finger_w, length, count)
    clear = LICON_CLEAR[model[:4]]
    edges = {"near": (row.top, 1) if not flip else (row.y0, -1),
             "far": (row.y0, -1) if not flip else (row.top, 1)}

    # One strap over each run of pairs of the same device (the doubles inside the row, the single pair at each
    # end), widened into the gaps between runs as far as poly spacing allows
    roles = ["ABBA"[pair % 4] for pair in range(pairs)]
    found = [(role, 2 + 2 * pair, {}) for pair, role in enumerate(roles)]
    first = 0
    while first < pairs:
        last = first
        while join and last + 1 < pairs and roles[last + 1] == roles[first]:
            last += 1
        widen = (SD - 0.21) / 2
        x1 = row.gates[1 + 2 * first] - length / 2 - (widen if first > 0 else 0)
        x2 = row.gates[2 + 2 * last] + length / 2 + (widen if last < pairs - 1 else 0)
        drains = [row.strips[2 + 2 * pair] for pair in range(first, last + 1)]
        for name, (edge, side) in edges.items():
            for pair, end in zip(range(first, last + 1), strap_end(draw, x1, x2, drains, edge, side, rows, clear)):
                found[pair][2][name] = end
        first = last + 1

    # One npc band over each end's contacts, since the pads are closer than npc's spacing
    for edge, side in edges.values():
        low, high = sorted((edge + side * (clear - 0.1), edge + side * (clear + rows * CUT_PITCH - 0.07)))
        draw.box("npc", row.x0, low, row.x1, high)

    # Dummies: gate, both strips beside it and a near pad on one met1 patch, all on the source net
    edge, side = edges["near"]
    for gate, outer, inner in ((0, 0, 1), (count - 1, count, count - 1)):
        x = row.gates[gate]
        pad = poly_contact(draw, x, edge + side * (clear + 0.085))
        low, high = sorted((edge - side * 0.4, pad[3] if side > 0 else pad[1]))
        draw.box("met1", row.strips[min(outer, inner)] - 0.13, low, row.strips[max(outer, inner)] + 0.13, high)
    return row, found


def gate_contacts(ends):
    """Cuts of one device's gate, ohm: each strap end's licon, mcon and via1 in series, the ends in parallel."""
    return 1 / sum(1 / (CUT_OHM["licon_poly"] / end.licon + CUT_OHM["mcon"] / end.mcon + via1_ohm(end))
                   for end in ends)


def via1_ohm(end):
    """An end whose pad joins a met1 bus has no via1 in its path."""
    return CUT_OHM["via1"] / end.via1 if end.via1 else 0.0


def gate_straps(ends, length):
    """Cuts, li and strap poly of one device's gate, ohm, the ends in parallel."""
    return 1 / sum(1 / end_ohm(end, length) for end in ends)


def end_ohm(end, length):
    """One strap end from its pad to the channel, ohm.

    The fingers' necks from the diffusion to the strap and the strap from its edge to the first row of licons
    are in series with everything. Each licon is a branch of its own: its cut, the li from it across to the
    pad's mcon column, and, for the rows further out, another cut pitch of strap poly per row, which the
    licons of that row share.
    """
    sheet = SHEET_OHM["poly"]
    neck = sheet * end.gap / length / end.fingers + sheet * (end.clear - end.gap) / end.width
    per_row = end.licon / end.rows
    branches = sum(weight / (CUT_OHM["licon_poly"] + SHEET_OHM["li"] * abs(offset) / end.li_height
                             + sheet * row * CUT_PITCH / end.width * per_row)
                   for row in range(end.rows) for offset, weight in end.columns)
    return neck + 1 / branches + CUT_OHM["mcon"] / end.mcon + via1_ohm(end)


def gate_poly(finger_w, length, fingers, both_ends):
    """Distributed poly of one device's fingers in parallel, ohm: a third of a finger fed at one end,
    a twelfth fed at both."""
    return SHEET_OHM["poly"] * finger_w / length / (12 if both_ends else 3) / fingers


def guard_ring(draw, kind, x1, y1, x2, y2, width=0.41):
    """Closed ring of ptap or ntap with licon, li, mcon and met1 all round; (x1, y1, x2, y2) is its outer edge.
    Returns the four sides as boxes."""
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    implant = "psdm" if kind == "ptap" else "nsdm"
    for left, bottom, right, top in sides:
        draw.box("tap", left, bottom, right, top)
        draw.cuts("licon", left + 0.12, bottom + 0.12, right - 0.12, top - 0.12, 0.17, 0.17)
        draw.cuts("mcon", left + 0.12, bottom + 0.12, right - 0.12, top - 0.12, 0.17, 0.19)
    for left, bottom, right, top in sides[:2]:
        draw.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        draw.box("li", left + 0.04, bottom + 0.04, right - 0.04, top - 0.04)
        draw.box("met1", left + 0.03, bottom + 0.03, right - 0.03, top - 0.03)
    for left, bottom, right, top in sides[2:]:
        draw.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        draw.box("li", left + 0.04, bottom - 0.2, right - 0.04, top + 0.2)
        draw.box("met1", left + 0.03, bottom - 0.2, right - 0.03, top + 0.2)
    return sides


GATE_BUS = 0.3          # met1 gate buses
DRAIN_BUS = 0.5         # met2
SOURCE_BUS = 0.6        # met2
TANK_BUS = 1.0          # met4
STRAP = 0.6             # met3
LANDING = {"n": 3.0, "p": 1.2}      # via arrays of a strap along the buses of each row, and onto met4
CROSSING = "pnnp"       # nets of the straps across both rows, left to right; this order balances the tank nets
JOIN = {"n": True, "p": False}      # one strap over the fingers of a double
BUS_CLEAR = 0.2         # from the pads to the gate bus beyond them
RING_CLEAR = 1.0        # from the outer buses to a guard ring
SIDE_CLEAR = 0.8        # from the ends of the buses to a guard ring
RING_GAP = 1.0          # between the rings, room for the well's edge


class Network:
    """A resistor network, solved for the resistance between a node and ground."""

    def __init__(self):
        self.resistors = []

    def add(self, a, b, ohm):
        self.resistors.append((a, b, ohm))

    def resistance(self, node, ground, extra=()):
        resistors = self.resistors + list(extra)
        names = sorted({end for a, b, _ in resistors for end in (a, b)} - {ground}, key=repr)
        index = {name: number for number, name in enumerate(names)}
        conductance = numpy.zeros((len(names), len(names)))
        for a, b, ohm in resistors:
            for here, there in ((a, b), (b, a)):
                if here != ground:
                    conductance[index[here], index[here]] += 1 / ohm
                    if there != ground:
                        conductance[index[here], index[there]] -= 1 / ohm
        current = numpy.zeros(len(names))
        current[index[node]] = 1.0
        return numpy.linalg.solve(conductance, current)[index[node]]


def stub_runs(pairs, net):
    """Runs of neighbouring pairs whose gates are on net, each with the source strip that its stub climbs:
    the strip between a double, or the outer strip beside a dummy for a single at the end of the row."""
    runs, index = [], 0
    last = len(pairs) - 1
    while index <= last:
        if gate_net(pairs[index][0]) != net:
            index += 1
            continue
        run = [index]
        if index < last and pairs[index + 1][0] == pairs[index][0]:
            run.append(index + 1)
        if len(run) == 2:
            strip = 3 + 2 * index
        elif index == 0:
            strip = 1
        elif index == last:
            strip = 2 * last + 3
        else:
            raise ValueError(f"pair {index} stands alone inside the row")
        runs.append((run, strip))
        index += len(run)
    return runs


def gate_net(role):
    """A is gated by tank_n and drains into tank_p, B the other way round."""
    return "n" if role == "A" else "p"


def pad_reach(model, rows):
    """How far a strap's met1 pad reaches beyond the diffusion edge."""
    scratch = Drawing(db.Layout(), "scratch")
    return strap_end(scratch, 0, 2.0, [1.0], 0, 1, rows, LICON_CLEAR[model[:4]])[0].pad[3]


def landing(draw, x, bus, metal, span):
    """A met3 strap's via array onto a bus (y range) of met1 or met2, span long. Returns the ohms of its cuts."""
    low, high = bus
    centre = (low + high) / 2
    if metal == "met2":
        return CUT_OHM["via2"] / draw.via(2, x - span / 2, low + 0.1, x + span / 2, high - 0.1)
    # The met1 bus itself encloses via1, so no met1 pad sticks out of it beside the pads that join it
    via1 = draw.cuts("via1", x - span / 2, centre - 0.075, x + span / 2, centre + 0.075, 0.15, 0.17)
    via2 = draw.via(2, x - span / 2, centre - 0.1, x + span / 2, centre + 0.1)
    return CUT_OHM["via1"] / via1 + CUT_OHM["via2"] / via2


def core(draw, groups_n, groups_p, rows_n=3, rows_p=1):
    """abelia_core: nmos row at the bottom, pmos row at the top, each pair in its own guard ring.

    Over each row run a drain bus near each edge of the diffusion and the source bus between them. At each end
    of the fingers, the pads of the net whose drain bus is nearer climb to it on short met2 stubs over source
    strips, and the other pads join a met1 gate bus beyond them, so no pad crosses a bus of the other tank net.
    """
    n_reach, p_reach = pad_reach("nfet", rows_n), pad_reach("pfet", rows_p)
    gate_span = BUS_CLEAR + GATE_BUS
    nrow, npairs = pair_row(draw, "nfet_01v8_lvt", 5.0, CORE_N_FINGER_W, CORE_N_L, groups_n, False, rows_n,
                            JOIN["n"])
    n_bottom, n_top = nrow.y0, nrow.top
    p_ring_low = n_top + n_reach + gate_span + RING_CLEAR + 0.41 + RING_GAP
    p_bottom = p_ring_low + 0.41 + RING_CLEAR + gate_span + p_reach
    prow, ppairs = pair_row(draw, "pfet_01v8_lvt", p_bottom + CORE_P_FINGER_W, CORE_P_FINGER_W, CORE_P_L,
                            groups_p, True, rows_p, JOIN["p"])
    p_top = prow.top

    # Per row, each end's edge, its direction away from the diffusion and the net of the drain bus beside it.
    # The nmos has drain_p at its far (bottom) end and the pmos drain_n at its far (top) end, so each tank
    # net gets a near gate bus on one row and a far one on the other.
    rows = {"n": (nrow, npairs, n_reach, {"far": (n_bottom, -1, "p"), "near": (n_top, 1, "n")}),
            "p": (prow, ppairs, p_reach, {"far": (p_top, 1, "n"), "near": (p_bottom, -1, "p")})}
    other = {"p": "n", "n": "p"}
    buses = {}
    for side, (row, pairs, reach, ends) in rows.items():
        for end_name, (edge, sign, net) in ends.items():
            buses[side, "drain", net] = tuple(sorted((edge - sign * 0.4, edge - sign * (0.4 + DRAIN_BUS))))
            buses[side, end_name, other[net]] = tuple(sorted((edge + sign * (reach + BUS_CLEAR),
                                                              edge + sign * (reach + gate_span))))
        middle = (row.y0 + row.top) / 2
        buses[side, "source", ""] = (middle - SOURCE_BUS / 2, middle + SOURCE_BUS / 2)
    spans = {"n": (nrow.x0 - 0.5, nrow.x1 + 0.5), "p": (prow.x0 - 0.5, prow.x1 + 0.5)}
    metal = {name: "met2" if name[1] in ("drain", "source") else "met1" for name in buses}
    for name, (low, high) in buses.items():
        draw.box(metal[name], spans[name[0]][0], low, spans[name[0]][1], high)

    # The gate network: each device's channel ends meet in one node, and the tank port is ground
    network = Network()
    taps = collections.defaultdict(set)
    ends_of = collections.defaultdict(list)
    for side, (row, pairs, reach, ends) in rows.items():
        # Drains to their buses, sources (and the strips beside the dummies) to the source bus
        drains = {drain for _, drain, _ in pairs}
        for role, drain, _ in pairs:
            low, high = buses[side, "drain", other[gate_net(role)]]
            draw.via(1, row.strips[drain] - 0.075, low + 0.1, row.strips[drain] + 0.075, high - 0.1)
        low, high = buses[side, "source", ""]
        for index, x in enumerate(row.strips):
            if index not in drains:
                draw.via(1, x - 0.075, low + 0.15, x + 0.075, high - 0.15)

        for end_name, (edge, sign, net) in ends.items():
            # Pads on the nearer drain bus's net: a via1 each, a met2 bar over each run and a stub up its
            # source strip
            bus = (side, "drain", net)
            for run, strip in stub_runs(pairs, net):
                xs = [row.strips[pairs[index][1]] for index in run] + [row.strips[strip]]
                pad = pairs[run[0]][2][end_name].pad
                inner = pad[1] if sign > 0 else pad[3]
                depth = 0.64 if pad[3] - pad[1] >= 0.64 else 0.32
                centre = inner + sign * depth / 2
                x = row.strips[strip]
                node = ("stub", side, end_name, strip)
                low, high = sorted((inner + sign * 0.085, inner + sign * (depth - 0.085)))
                for index in run:
                    role, drain, straps = pairs[index]
                    x_pad = row.strips[drain]
                    straps[end_name].via1 = draw.via(1, x_pad - 0.075, low, x_pad + 0.075, high)
                    ends_of[side, role].append((straps[end_name], node))
                draw.box("met2", min(xs) - 0.16, inner, max(xs) + 0.16, inner + sign * depth)
                low, high = buses[bus]
                draw.box("met2", x - 0.15, min(centre, low + 0.1), x + 0.15, max(centre, high - 0.1))
                run_length = max(abs(centre - low), abs(centre - high)) + max(abs(x - each) for each in xs)
                network.add(node, (bus, x), SHEET_OHM["met2"] * run_length / 0.3)
                taps[bus].add(x)

            # The other pads straight onto the gate bus
            bus = (side, end_name, other[net])
            low, high = buses[bus]
            for role, drain, straps in pairs:
                if gate_net(role) != net:
                    x, pad = row.strips[drain], straps[end_name].pad
                    draw.box("met1", x - 0.13, min(low, pad[1]), x + 0.13, max(high, pad[3]))
                    ends_of[side, role].append((straps[end_name], (bus, x)))
                    taps[bus].add(x)

    # met3 straps across both rows over the nmos, where they meet the tank buses. The pmos row's buses run
    # on to its ends without more straps, which would add more to the tank nets than they save in resistance.
    tank = {"p": (n_top + 1.0 - TANK_BUS / 2, n_top + 1.0 + TANK_BUS / 2),
            "n": (p_bottom - 1.0 - TANK_BUS / 2, p_bottom - 1.0 + TANK_BUS / 2)}

    def strap(x, names, port):
        levels = sorted([((buses[name][0] + buses[name][1]) / 2, name) for name in names]
                        + [((tank[port][0] + tank[port][1]) / 2, "port")])
        draw.box("met3", x - STRAP / 2, min(min(buses[name][0] for name in names), levels[0][0]),
                 x + STRAP / 2, max(max(buses[name][1] for name in names), levels[-1][0]))
        for (y, name), (above, _) in zip(levels, levels[1:]):
            network.add(("strap", x, y), ("strap", x, above), SHEET_OHM["met3"] * (above - y) / STRAP)
        for y, name in levels:
            if name == "port":
                low, high = tank[port]
                cuts = draw.via(3, x - LANDING["n"] / 2, low + 0.2, x + LANDING["n"] / 2, high - 0.2)
                network.add(("strap", x, y), "port", CUT_OHM["via3"] / cuts)
            else:
                span = LANDING[name[0]]
                network.add(("strap", x, y), (name, x), landing(draw, x, buses[name], metal[name], span))
                taps[name].add(x)

    left, right = spans["n"]
    for index, net in enumerate(CROSSING):
        strap(left + (right - left) * (index + 0.5) / len(CROSSING), [name for name in buses if name[2] == net],
              net)

    # Buses between their taps
    for name, xs in taps.items():
        xs = sorted(xs)
        low, high = buses[name]
        for a, b in zip(xs, xs[1:]):
            network.add((name, a), (name, b), SHEET_OHM[metal[name]] * (b - a) / (high - low))

    # The tank ports, met4 over the straps
    for net, (low, high) in tank.items():
        draw.box("met4", spans["n"][0], low, spans["n"][1], high)
        draw.label("met4", f"tank_{net}", 0, (low + high) / 2)

    # Guard rings: ptap round the nmos pair on vss, ntap round the pmos pair on vdd, inside the pmos well.
    # Nothing leaves either ring on met1.
    n_ring = (spans["n"][0] - SIDE_CLEAR - 0.41, buses["n", "far", "n"][0] - RING_CLEAR - 0.41,
              spans["n"][1] + SIDE_CLEAR + 0.41, buses["n", "near", "p"][1] + RING_CLEAR + 0.41)
    guard_ring(draw, "ptap", *n_ring)
    p_ring = (spans["p"][0] - SIDE_CLEAR - 0.41, p_ring_low,
              spans["p"][1] + SIDE_CLEAR + 0.41, buses["p", "far", "p"][1] + RING_CLEAR + 0.41)
    guard_ring(draw, "ntap", *p_ring)
    draw.box("nwell", p_ring[0] - 0.2, p_ring[1] - 0.2, p_ring[2] + 0.2, p_ring[3] + 0.2)

    # The vdd bus runs out over the ring's sides and drops onto them
    low, high = buses["p", "source", ""]
    draw.box("met2", p_ring[0] + 0.03, low, p_ring[2] - 0.03, high)
    for x in (p_ring[0] + 0.205, p_ring[2] - 0.205):
        draw.via(1, x - 0.075, low + 0.15, x + 0.075, high - 0.15)

    draw.label("met2", "tail", 0, sum(buses["n", "source", ""]) / 2)
    draw.label("met2", "vdd", 0, sum(buses["p", "source", ""]) / 2)
    draw.label("met1", "vss", 0, n_ring[1] + 0.205)

    # Gate resistance of the worse device of each pair, from the tank port to its channel ends
    series = {}
    for side, model, finger_w, groups in (("n", "nfet_01v8_lvt", CORE_N_FINGER_W, groups_n),
                                          ("p", "pfet_01v8_lvt", CORE_P_FINGER_W, groups_p)):
        length = rows[side][0].length
        worst = None
        for role in "AB":
            joined = [(("gate", side, role), node, end_ohm(end, length)) for end, node in ends_of[side, role]]
            total = network.resistance(("gate", side, role), "port", joined)
            if worst is None or total > worst[0]:
                worst = (total, [end for end, _ in ends_of[side, role]])
        total, ends = worst
        contacts = gate_contacts(ends)
        own = gate_straps(ends, length)
        series[f"contacts_{model}"] = contacts
        series[f"straps_{model}"] = own - contacts
        series[f"buses_{model}"] = total - own
        series[f"poly_{model}"] = gate_poly(finger_w, length, 4 * groups, both_ends=True)
        series[f"gate.sky130_fd_pr__{model}"] = total + series[f"poly_{model}"]
    return series


# Bank unit

LINE_NAMES = ["vss"] + [f"gate{k}" for k in range(5)] + [f"bias{k}" for k in range(5)]


def line_y(index):
    """Bottom edge of a channel line; vss sits over the substrate tie, the rest 0.26 wide on a 0.42 pitch."""
    return 0.1 if index == 0 else snap(0.75 + 0.42 * (index - 1))


def line_centre(index):
    return snap(0.3 if index == 0 else line_y(index) + 0.13)


COMB_END_ROWS = 4           # via1 rows in a comb finger past the end of the diffusion
COMB_MIDDLE_ROWS = 4        # and in one across the strips
COMB_MIDDLE = (1 / 3, 2 / 3)    # heights of the n and p fingers across the strips, as parts of the strip


def comb_height(rows):
    """A comb finger's met2 over its via1 rows, 0.32 apart, with 0.055 of enclosure."""
    return snap(0.32 * (rows - 1) + 0.15 + 2 * 0.055)


class UnitGeometry:
    """Where the parts of a bank unit sit, from the device sizes. The pitch follows the MIM side and the switch."""

    def __init__(self):
        side = UNIT_MIM
        self.side = side
        self.finger = snap(UNIT_SWITCH_W / UNIT_SWITCH_FINGERS)

        # Switch strips, as offsets from the centre line: the inner strips carry a finger on each side,
        # so they get UNIT_INNER_LICON columns of licon. Every strip is drawn to the licon rules and no
        # wider, since its junction loads the off switch: licon.11 from each gate, licon.5 from the
        # diffusion's outer edges. strips holds the centre of each strip's contacts.
        fingers = UNIT_SWITCH_FINGERS
        inner = snap(0.34 * UNIT_INNER_LICON - 0.17 + 2 * UNIT_GATE_CLEAR)
        outer = snap(0.17 + UNIT_GATE_CLEAR + UNIT_DIFF_ENCLOSURE)
        self.strip_sd = [outer] + [inner] * (fingers - 1) + [outer]
        self.columns = [1] + [UNIT_INNER_LICON] * (fingers - 1) + [1]
        self.switch_width = snap(sum(self.strip_sd) + fingers * UNIT_SWITCH_L)
        edge = -self.switch_width / 2
        self.strips, self.gates = [], []
        for index, sd in enumerate(self.strip_sd):
            shift = (UNIT_GATE_CLEAR - UNIT_DIFF_ENCLOSURE) / 2
            offset = {0: -shift, fingers: shift}.get(index, 0)
            self.strips.append(snap(edge + sd / 2 + offset))
            edge += sd
            if index < fingers:
                self.gates.append(snap(edge + UNIT_SWITCH_L / 2))
                edge += UNIT_SWITCH_L
        self.body = snap(UNIT_BIAS_L / UNIT_BIAS_BARS)

        # Each bottom plate stands on a met2 spine along the outer strip of its node, through a via2
        # column; the capm keeps 0.14 from it, and the plate stops 0.065 past it toward the centre.
        # Comb fingers in met2 reach from each spine past the inner strips of its node. No met3 crosses
        # the centre line, because Magic wants 1.34 from a capm to any met3 but its own plate.
        outer = abs(self.strips[0])
        self.spine_via2 = [snap(0.4 * (k - (UNIT_SPINE_VIA2 - 1) / 2)) for k in range(UNIT_SPINE_VIA2)]
        reach = max(self.spine_via2) + 0.1
        self.spine_half = snap(reach + 0.04)
        self.riser_half = snap(reach + 0.065)
        self.capm_inner = snap(max(UNIT_CAPM_INNER, outer + reach + 0.14))
        self.plate_edge = snap(outer - reach - 0.065)
        self.comb_tip = snap(max(abs(x) for x in self.strips[1:-1]) + 0.16)
        assert outer - self.spine_half - self.comb_tip >= 0.14, "comb finger too close to the other spine"
        self.bus_inner = snap(self.capm_inner + BANK_BUS_SETBACK)

        self.bar_inner = snap(self.switch_width / 2 + 1.0)
        self.bar_pitch = 0.56
        bars_outer = self.bar_inner + (UNIT_BIAS_BARS - 1) * self.bar_pitch + RES_W
        plate_half = self.capm_inner + side + 0.2
        self.pitch_x = snap(2 * max(plate_half + 0.6, bars_outer + 0.46 + 0.42))
        self.centre = self.pitch_x / 2
        self.res_bottom = 5.3
        self.bar_top = snap(self.res_bottom + self.body + 2 * HEAD)
        # The switch's diffusion stops 0.9 under the plate's top edge, which leaves room above it for
        # the met1 from each bias resistor to its outer strip. The plate holds only the capm: the spines
        # carry the current along the strips.
        plate_height = side + 0.4
        self.plate = (snap(self.bar_top - plate_height), self.bar_top)
        self.capm_low = snap(self.plate[0] + 0.2 + (plate_height - 0.4 - side) / 2)
        self.switch_y = snap(self.bar_top - 0.9 - self.finger)
        self.pitch_y = snap(max(self.bar_top, self.switch_y + self.finger) + 0.6)

        # Comb: one finger of each node past an end of the diffusion, p below and n above, and one
        # across the strips, n low and p high. Each inner strip is taken out at both ends of its own
        # span. Its met1 stops under the other node's fingers, which takes about 0.1 fF of coupling
        # off each, and runs on past the diffusion to its own node's end finger.
        assert fingers == 3, "the comb serves one inner strip a node"
        self.strip_ends = (snap(self.switch_y + 0.06), snap(self.switch_y + self.finger - 0.06))
        low, high = self.strip_ends
        top = snap(self.switch_y + self.finger)
        end, middle = comb_height(COMB_END_ROWS), comb_height(COMB_MIDDLE_ROWS)
        across = [snap(low + (high - low) * part - middle / 2) for part in COMB_MIDDLE]
        self.comb = [(snap(self.switch_y - end), self.switch_y, 0), (across[0], snap(across[0] + middle), 1),
                     (across[1], snap(across[1] + middle), 0), (top, snap(top + end), 1)]
        assert self.comb[-1][1] + 0.07 <= self.pitch_y, "end finger too close to the unit's edge"

        # met1 over the strips; an inner strip's runs 0.085 past the via1 rows of its own fingers
        self.strip_metal = [[(low, high)] for _ in self.strips]
        for index in (1, 2):
            own = [(snap(a - 0.03), snap(b + 0.03)) for a, b, node in self.comb if node == index % 2]
            pieces = [(min([low] + [a for a, _ in own]), max([high] + [b for _, b in own]))]
            for a, b, node in self.comb:
                if node != index % 2:
                    pieces = [(start, stop) for first, last in pieces
                              for start, stop in ((first, min(last, a)), (max(first, b), last)) if stop > start]
            self.strip_metal[index] = pieces
        self.strap_y = snap(self.switch_y - end - 0.5)
        self.spine_ends = [min([low] + [a for a, _, owner in self.comb if owner == node]) for node in (0, 1)]
        self.spine_tops = [max([high, self.plate[1] - 0.065] + [b for _, b, owner in self.comb if owner == node])
                           for node in (0, 1)]


def switch_row(draw, g, cx):
    """The unit's switch on the centre line: diffusion, gates and each strip's contacts.

    Returns an object with the strips' and gates' x and each strip's cut counts.
    """
    left = cx - g.switch_width / 2
    y0, top = g.switch_y, snap(g.switch_y + g.finger)
    draw.box("diff", left, y0, left + g.switch_width, top)
    draw.box("nsdm", left - 0.125, y0 - 0.125, left + g.switch_width + 0.125, top + 0.125)
    row = types.SimpleNamespace(strips=[snap(cx + offset) for offset in g.strips],
                                gates=[snap(cx + offset) for offset in g.gates])
    for x in row.gates:
        draw.box("poly", x - UNIT_SWITCH_L / 2, g.strap_y, x + UNIT_SWITCH_L / 2, top + 0.2)
    row.contacts = [switch_strip(draw, x, y0, top, columns, pieces)
                    for x, columns, pieces in zip(row.strips, g.columns, g.strip_metal)]
    return row


def switch_strip(draw, x, y0, y1, columns, pieces):
    """licon columns 0.34 apart and li over one switch strip, and a 0.26 um met1 strip over each of
    pieces (low, high) with the mcons that fit under it. Returns the cut counts."""
    low, high = y0 + 0.06, y1 - 0.06
    licon_at = [snap(x + 0.34 * (k - (columns - 1) / 2)) for k in range(columns)]
    count = sum(draw.cuts("licon", at - 0.085, low, at + 0.085, high, 0.17, 0.17) for at in licon_at)
    span = (count // columns - 1) * 0.34 + 0.17
    start = snap((low + high - span) / 2)
    half = licon_at[-1] - x + 0.085
    draw.box("li", x - half, start - 0.08, x + half, start + span + 0.08)
    vias = 0
    for a, b in pieces:
        draw.box("met1", x - 0.13, a, x + 0.13, b)
        first, last = max(a + 0.06, start), min(b - 0.06, start + span)
        if last - first >= 0.17:
            vias += draw.cuts("mcon", x - 0.085, first, x + 0.085, last, 0.17, 0.19)
    return {"licon": count, "mcon": vias}


def via1_column(draw, x, low, high):
    """via1 cuts 0.32 apart from low to high over a met1 strip at x. Returns the y of each cut and the count."""
    rows = int((high - low - 0.15) / 0.32 + 1e-6) + 1
    start = snap((low + high - (rows - 1) * 0.32 - 0.15) / 2)
    ys = [snap(start + 0.32 * k + 0.075) for k in range(rows)]
    for y in ys:
        draw.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    return ys, rows


def unit_top_plate(draw, x, y, side, clear):
    """The top plate of a unit's MIM whose capm starts at (x, y): a met4 landing on via3 and a via4
    array over it, whose met5 stops at clear on the side that faces the unit's centre line. Returns
    the via3 and via4 counts.

    Magic cannot stack a via4 on a via3 that lands on capm: the two contacts, each grown by its metal
    enclosure, must not overlap, or the capm loses its connection to met4. So every via3 keeps 0.25
    from every via4 cut, on whichever 0.4 um grid leaves the most.
    """
    landing = (x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
    left, right = landing[0] + 0.19, landing[2] - 0.19
    if clear < x + side / 2:
        left = max(left, clear + 0.31)
    else:
        right = min(right, clear - 0.31)
    draw.box("met4", *landing)
    via4 = draw.via(4, left, landing[1] + 0.19, right, landing[3] - 0.19)
    first_x, first_y, last_x, last_y = draw.last_cuts
    holes = [(a - 0.25, b - 0.25, a + 1.05, b + 1.05) for a in frange(first_x, last_x - 0.8, 1.6)
             for b in frange(first_y, last_y - 0.8, 1.6)]

    def free(cut_x, cut_y):
        return not any(x1 < cut_x + 0.2 - 1e-6 and cut_x < x2 - 1e-6 and y1 < cut_y + 0.2 - 1e-6 and cut_y < y2 - 1e-6
                       for x1, y1, x2, y2 in holes)

    best = []
    for shift_x in (0.0, 0.1, 0.2, 0.3):
        for shift_y in (0.0, 0.1, 0.2, 0.3):
            cuts = [(cut_x, cut_y) for cut_x in frange(landing[0] + 0.065 + shift_x, landing[2] - 0.265, 0.4)
                    for cut_y in frange(landing[1] + 0.065 + shift_y, landing[3] - 0.265, 0.4) if free(cut_x, cut_y)]
            cuts = in_blocks(cuts)
            if len(cuts) > len(best):
                best = cuts
    for cut_x, cut_y in best:
        draw.box("via3", cut_x, cut_y, cut_x + 0.2, cut_y + 0.2)
    return len(best), via4


def in_blocks(cuts, pitch=0.4):
    """The cuts that belong to a 2 by 2 block of the array. Magic merges a MIM's via3 cuts into contact
    areas at least 0.32 wide, so a row or column of single cuts left between the via4 holes fails its DRC."""
    cuts = set(cuts)
    while True:
        kept = {(x, y) for x, y in cuts
                if any({(snap(x + dx), y), (x, snap(y + dy)), (snap(x + dx), snap(y + dy))} <= cuts
                       for dx in (-pitch, pitch) for dy in (-pitch, pitch))}
        if kept == cuts:
            return sorted(cuts)
        cuts = kept


def frange(start, stop, step):
    """start, start + step, ... up to stop, on the drawing grid."""
    return [snap(start + step * k) for k in range(int((stop - start) / step + 1e-6) + 1)]


def channel(draw, g, lines=True):
    """A unit's slice of the channel lines, with the substrate tie under vss; without lines, vss alone."""
    for index in range(len(LINE_NAMES) if lines else 1):
        low = line_y(index)
        draw.box("met2", 0, low, g.pitch_x, low + (0.4 if index == 0 else 0.26))
    tap_strip(draw, "ptap", 0, 0.1, g.pitch_x, 0.51, abut=True)
    for x in (0.8, g.pitch_x / 2, g.pitch_x - 0.8):
        draw.via(1, x - 0.075, 0.225, x + 0.075, 0.375)


def ring_unit(layout, name, geometry, lines=True):
    """A dummy of the outer ring: the unit's two MIMs with both plates on vss, its channel and its tie.

    The ring keeps the MIMs' surroundings even. It leaves out the switch and the resistors, which match
    loosely, because their 19 devices a unit would only slow every simulation of the bank. Each capm
    reaches its bottom plate through a short met4 strap instead of a full top plate, so the tank buses
    that cross the ring rows see little of it. Without lines the channel holds vss alone.
    """
    draw = Drawing(layout, name)
    g = geometry
    cx = g.centre
    channel(draw, g, lines)
    plate_low, plate_high = g.plate
    for sign in (-1, 1):
        inner = cx + sign * g.capm_inner
        x1, x2 = sorted((inner, inner + sign * g.side))
        mim(draw, x1, g.capm_low, g.side, landing=False)
        draw.box("met3", min(x1 - 0.2, cx + sign * 0.6), plate_low, max(x2 + 0.2, cx + sign * 0.6), plate_high)
        dummy_strap(draw, cx + sign * 0.76, inner + sign * 0.4,
                    (g.capm_low + 1.0, snap(g.capm_low + g.side / 2), g.capm_low + g.side - 1.0))
        # Bottom plate down to the vss line
        x, y = cx + sign * 0.765, plate_low + 0.3
        draw.via(2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        draw.via(1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        draw.box("met1", x - 0.13, line_centre(0) - 0.16, x + 0.13, y + 0.16)
        draw.box("via1", x - 0.075, line_centre(0) - 0.075, x + 0.075, line_centre(0) + 0.075)
    return draw


def dummy_strap(draw, plate_x, capm_x, ys):
    """Ties a dummy MIM's capm to its own bottom plate: at each y a via3 on the plate at plate_x and one
    on the capm at capm_x, joined by met4."""
    for y in ys:
        for x in (plate_x, capm_x):
            draw.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        draw.box("met4", min(plate_x, capm_x) - 0.165, y - 0.165, max(plate_x, capm_x) + 0.165, y + 0.165)


def strip_shares(fingers):
    """Share of the switch's current that each diffusion strip carries, strips 0 to fingers."""
    return [sum(0 <= finger < fingers for finger in (strip - 1, strip)) / fingers for strip in range(fingers + 1)]


def strip_ohm(span, pieces, drains, li_width, step=0.01):
    """Loss in one switch strip's li and met1 for a unit current fed evenly along span and taken out at
    the via1 rows (drains, grouped by comb finger), ohm, and the share of the current in each group.

    The met1 (0.26 um) and the li under it are one conductor where both are drawn, and the li alone
    carries the current across the gaps in the met1.
    """
    ends = [span[0], span[1]] + [y for piece in pieces for y in piece]
    ys = numpy.arange(min(ends), max(ends) + step / 2, step)
    li = (ys > span[0] - step / 2) & (ys < span[1] + step / 2)
    metal = numpy.zeros(len(ys), bool)
    for a, b in pieces:
        metal |= (ys > a - step / 2) & (ys < b + step / 2)
    both = lambda mask: mask[:-1] & mask[1:]
    link = both(li) * li_width / (SHEET_OHM["li"] * step) + both(metal) * 0.26 / (SHEET_OHM["met1"] * step)
    laplacian = numpy.zeros((len(ys), len(ys)))
    for k, conductance in enumerate(link):
        laplacian[k:k + 2, k:k + 2] += conductance * numpy.array([[1, -1], [-1, 1]])
    feed = li / li.sum()
    taps = [[int(numpy.argmin(abs(ys - y))) for y in group] for group in drains]
    free = numpy.ones(len(ys), bool)
    free[[k for group in taps for k in group]] = False
    voltage = numpy.zeros(len(ys))
    voltage[free] = numpy.linalg.solve(laplacian[numpy.ix_(free, free)], feed[free])
    out = feed - laplacian @ voltage
    return float(feed @ voltage), [float(out[group].sum()) for group in taps]


def plate_series(g, row, net, vias, via2):
    """Series resistance from one bottom plate to the switch channel, ohm, by part.

    Each strip's contacts, met1 and vias are weighed by the square of its share of the current, and
    each comb finger and each via1 group by the square of the share that passes it, so the parts add
    up to the loss of the whole path. A finger below the plate sends its share up the spine and the
    plate's met3 beside it. vias gives, for each strip, the y of every via1 row and their count,
    grouped by the comb finger (or the spine) that takes them; via2 counts the spine's via2.
    """
    first = 0 if net == "p" else 1
    own = list(range(first, len(row.strips), 2))
    shares = strip_shares(len(row.gates))
    parts = dict.fromkeys(("licon", "mcon", "strips", "via1", "comb", "spine", "via2"), 0.0)
    spine = row.strips[0] if net == "p" else row.strips[-1]
    # met3 and met2 side by side along the spine, from a finger below the plate up to it
    riser = 1 / (2 * g.riser_half / SHEET_OHM["met3"] + 2 * g.spine_half / SHEET_OHM["met2"])
    for strip in own:
        weight = shares[strip] ** 2
        contacts = row.contacts[strip]
        parts["licon"] += weight * CUT_OHM["licon_ndiff"] / contacts["licon"]
        parts["mcon"] += weight * CUT_OHM["mcon"] / contacts["mcon"]
        li_width = 0.34 * g.columns[strip] - 0.17
        groups = vias[strip]
        loss, split = strip_ohm(g.strip_ends, g.strip_metal[strip], [group["rows"] for group in groups], li_width)
        parts["strips"] += weight * loss
        for group, part in zip(groups, split):
            parts["via1"] += weight * part ** 2 * CUT_OHM["via1"] / group["count"]
            if group["finger"] is None:
                continue
            low, high = group["finger"]
            length = abs(row.strips[strip] - spine) - g.spine_half
            parts["comb"] += weight * part ** 2 * SHEET_OHM["met2"] * length / (high - low)
            parts["spine"] += weight * part ** 2 * riser * max(0.0, g.plate[0] - (low + high) / 2)
    parts["via2"] = CUT_OHM["via2"] / via2
    return parts


def bank_unit(layout, name, geometry, bit):
    """One unit: MIM, switch, MIM and the two bias resistors over its own slice of the channel.

    bit is 0 to 4, or None for the spare, whose every node is tied to vss so that LVS drops it.
    """
    draw = Drawing(layout, name)
    g = geometry
    cx = g.centre
    dummy = bit is None

    channel(draw, g)

    def to_line(x, top, index):
        """met1 stub from top down to a channel line, with one via1 on it."""
        y = line_centre(index)
        draw.box("met1", x - 0.13, y - 0.16, x + 0.13, top)
        draw.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # Switch: strips p n p n, gates joined below the diffusion and the comb's lowest finger
    row = switch_row(draw, g, cx)
    pad = gate_strap(draw, row.gates[0] - UNIT_SWITCH_L / 2, row.gates[-1] + UNIT_SWITCH_L / 2, g.strap_y, [cx])[0]
    to_line(cx, pad[3], 0 if dummy else 1 + bit)

    # Substrate tie under the gate strap, held within the 15 um latch-up reach of the switch
    tie_low = g.strap_y - 0.7
    tap_strip(draw, "ptap", cx - 0.9, tie_low, cx + 0.9, tie_low + 0.41, metal_at=(cx - 0.55, cx + 0.55))
    for x in (cx - 0.55, cx + 0.55):
        draw.box("met1", x - 0.13, line_centre(0) - 0.16, x + 0.13, tie_low + 0.38)
        draw.box("via1", x - 0.075, line_centre(0) - 0.075, x + 0.075, line_centre(0) + 0.075)

    # MIMs: each bottom plate ends plate_edge off the centre line, over its spine
    plate_low, plate_high = g.plate
    via3, via4 = {}, {}
    for net, sign in (("p", -1), ("n", 1)):
        inner = cx + sign * g.capm_inner
        x1, x2 = sorted((inner, inner + sign * g.side))
        mim(draw, x1, g.capm_low, g.side, landing=False)
        if not dummy:
            via3[net], via4[net] = unit_top_plate(draw, x1, g.capm_low, g.side, cx + sign * g.bus_inner)
        edge = cx + sign * g.plate_edge
        draw.box("met3", min(x1 - 0.2, edge), plate_low, max(x2 + 0.2, edge), plate_high)

    # Spines: met2 along each outer strip and on to its node's end finger, a via1 column down to the
    # strip and a via2 column up to the plate, whose met3 runs down the spine below the MIM
    vias = {index: [] for index in range(len(row.strips))}
    spine_via2 = {}
    for node, (net, index) in enumerate((("p", 0), ("n", len(row.strips) - 1))):
        x = row.strips[index]
        bottom, top = g.spine_ends[node], g.spine_tops[node]
        draw.box("met2", x - g.spine_half, bottom, x + g.spine_half, top)
        draw.box("met3", x - g.riser_half, bottom, x + g.riser_half, plate_low)
        ys, count = via1_column(draw, x, g.strip_ends[0] + 0.085, g.strip_ends[1] - 0.085)
        vias[index].append({"rows": ys, "count": count, "finger": None})
        spine_via2[net] = sum(draw.cuts("via2", x + offset - 0.1, bottom + 0.085, x + offset + 0.1,
                                        plate_high - 0.165, 0.2, 0.2) for offset in g.spine_via2)

    # Comb: met2 fingers from each spine across the switch, with via1 rows on the inner strips of
    # their own node
    for low, high, node in g.comb:
        sign = -1 if node == 0 else 1
        spine = row.strips[0] if node == 0 else row.strips[-1]
        draw.box("met2", spine, low, cx - sign * g.comb_tip, high)
        for index in range(node, len(row.strips), 2):
            if index in (0, len(row.strips) - 1):
                continue
            ys, count = via1_column(draw, row.strips[index], low + 0.055, high - 0.055)
            vias[index].append({"rows": ys, "count": count, "finger": (low, high)})
    if not dummy:
        draw.series = max((plate_series(g, row, net, vias, spine_via2[net]) for net in ("p", "n")),
                          key=lambda parts: sum(parts.values()))

    # Bias resistors: bar 1 next to the switch, jumpers alternately below and above
    body_low = g.res_bottom + HEAD
    for net, sign in (("p", -1), ("n", 1)):
        bars = []
        for k in range(UNIT_BIAS_BARS):
            inner_edge = cx + sign * (g.bar_inner + k * g.bar_pitch)
            x = inner_edge if sign > 0 else inner_edge - RES_W
            bars.append((x, poly_bar(draw, x, body_low, g.body)))
        xs = [x for x, _ in bars]
        resistor_cover(draw, min(xs), g.res_bottom, max(xs) + RES_W, g.bar_top)
        # rpm runs on to the unit's edge, so that it merges with the rpm of a row turned to face this one
        draw.box("rpm", min(xs) - 0.46, g.bar_top, max(xs) + RES_W + 0.46, g.pitch_y)
        for k in range(UNIT_BIAS_BARS - 1):
            lower = k % 2 == 0
            (xa, heads_a), (xb, heads_b) = bars[k], bars[k + 1]
            head = heads_a[0] if lower else heads_a[1]
            draw.box("li", min(xa, xb), head[1], max(xa, xb) + RES_W, head[3])

        # Bar 1's upper head to the outer strip of its node, over the top of the switch
        x, (lower, upper) = bars[0]
        draw.cuts("mcon", x + 0.09, upper[1] + 0.1, x + 0.26, upper[3] - 0.1, 0.17, 0.19)
        draw.box("met1", x + 0.03, upper[1] + 0.05, x + 0.32, upper[3] - 0.05)
        bridge = snap(g.switch_y + g.finger + 0.55)
        strip = row.strips[0] if net == "p" else row.strips[-1]
        draw.box("met1", min(x, strip - 0.13), bridge - 0.2, max(x + RES_W, strip + 0.13), bridge + 0.2)
        draw.box("met1", strip - 0.13, g.switch_y + g.finger - 0.3, strip + 0.13, bridge + 0.2)

        # The last bar's lower head to the bias line
        x, (lower, upper) = bars[-1]
        draw.cuts("mcon", x + 0.09, lower[1] + 0.1, x + 0.26, lower[3] - 0.1, 0.17, 0.19)
        draw.box("met1", x + 0.03, lower[1] + 0.05, x + 0.32, lower[3] - 0.05)
        to_line(x + RES_W / 2, lower[1] + 0.5, 0 if dummy else 6 + bit)

    if dummy:
        # A met2 line up the centre joins every comb finger to the gate pad, which sits on vss; each
        # capm reaches its own plate through a met4 strap
        draw.box("met2", cx - 0.16, pad[1], cx + 0.16, max(g.spine_tops))
        draw.via(1, cx - 0.075, pad[1] + 0.07, cx + 0.075, pad[3] - 0.07)
        ys = (g.capm_low + 1.0, snap(g.capm_low + g.side / 2), g.capm_low + g.side - 1.0)
        for sign in (-1, 1):
            dummy_strap(draw, cx + sign * (g.plate_edge + 0.165), cx + sign * (g.capm_inner + 0.4), ys)
    else:
        draw.series["via3"] = CUT_OHM["via3"] / min(via3.values())
        draw.series["via4"] = CUT_OHM["via4"] / min(via4.values())
    return draw


# Bank array

SPINE_ORDER = ["vss"] + [name for k in range(5) for name in (f"gate{k}", f"bias{k}")]
SPINE_PITCH = 1.0
BANK_ROW_GAP = 0.45         # between rows whose channels face, to keep their substrate ties' psdm apart
BANK_HEADER_GAP = 1.0       # from a tank header to the ring plates beside it
# How far each tank header reaches past its ring row. tank_n's buses include the half buses at the
# array's ends, whose two outer edges add about 7 fF of fringe to vss, so tank_p's header is taller
# by as much to keep the two nets' wiring capacitance equal.
BANK_HEADER_OUT = {"tank_p": 9.2, "tank_n": 2.0}
BANK_PERIPHERY_GAP = 6.0    # from tank_n's header down to the drivers
# Tank buses stop this far short of the capm edge that faces the unit's switch, where the buses of
# the two nets face each other. Drawn to the capm edge they put 37 fF between tank_p and tank_n,
# against 20 fF here.
BANK_BUS_SETBACK = 1.85


def spine_x(name):
    """x of a spine line; vss runs nearest the array."""
    return snap(-2.5 - SPINE_PITCH * SPINE_ORDER.index(name))


def line_via(draw, x, y):
    """via2 from a 0.26 um met2 line up to a met3 spine line, on a local widening of the line."""
    draw.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    draw.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    draw.box("met3", x - 0.25, y - 0.165, x + 0.25, y + 0.165)


def bus_share(segments, units):
    """Series resistance that stands for a bus tree in each of its units, ohm: the tree's loss with
    every unit drawing the same current, sum of R n^2 over its segments (R, n units beyond), over units."""
    if units < 1 or not segments or any(ohm < 0 or beyond > units for ohm, beyond in segments):
        raise ValueError(f"a bus tree of {len(segments)} segments cannot feed {units} units")
    return sum(ohm * beyond ** 2 for ohm, beyond in segments) / units


class ArrayPlan:
    """Where the rows and columns of the array sit. Odd columns are mirrored and odd rows turned upside
    down, so neighbouring columns face each other with like MIMs and neighbouring rows face each other
    with their plates or with their channels."""

    def __init__(self, geometry):
        self.g = geometry
        self.rows, self.columns = len(BANK_MAP) + 2, len(BANK_MAP[0]) + 2

    def origin(self, row):
        return snap(row * self.g.pitch_y + BANK_ROW_GAP * (row // 2))

    def x(self, column, x):
        """A unit's own x in the array."""
        return (column + 1) * self.g.pitch_x - x if column % 2 else column * self.g.pitch_x + x

    def y(self, row, y):
        """A unit's own y in the array."""
        return self.origin(row) + self.g.pitch_y - y if row % 2 else self.origin(row) + y

    def place(self, draw, cell, row, column):
        flip_x, flip_y = column % 2 == 1, row % 2 == 1
        # klayout mirrors at the x axis before it rotates
        rotate = 180 if flip_x else 0
        mirror = flip_x != flip_y
        draw.place(cell, self.x(column, 0), self.y(row, 0), mirror=mirror, rotate=rotate)

    def mark(self, row, column):
        """Bit of a unit, None for a spare, or "ring"."""
        if not (0 < row < self.rows - 1 and 0 < column < self.columns - 1):
            return "ring"
        mark = BANK_MAP[self.rows - 2 - row][column - 1]
        return None if mark == "S" else int(mark)

    def band(self, row, low, high):
        return tuple(sorted((self.y(row, low), self.y(row, high))))


def bus_ohm(y_from, y_to, width):
    """Resistance of a met5 bus of the given width between two heights."""
    return SHEET_OHM["met5"] * abs(y_to - y_from) / width


def bank_array(layout, draw, geometry):
    """The 4 by 8 units inside a ring of dummies, their tank buses and the spine that joins the channels.

    Returns the array's lowest edge and the top of each spine line.
    """
    g = geometry
    plan = ArrayPlan(g)
    cells = {bit: bank_unit(layout, f"bank_unit_b{bit}", g, bit) for bit in range(5)}
    draw.unit_series = cells[0].series
    cells[None] = bank_unit(layout, "bank_unit_spare", g, None)
    ring = ring_unit(layout, "bank_unit_ring", g)
    ring_row = ring_unit(layout, "bank_unit_ring_row", g, lines=False)
    rows, columns = plan.rows, plan.columns
    counts = {bit: 0 for bit in range(5)}
    for row in range(rows):
        for column in range(columns):
            mark = plan.mark(row, column)
            if mark == "ring":
                plan.place(draw, ring_row if row in (0, rows - 1) else ring, row, column)
                continue
            plan.place(draw, cells[mark], row, column)

            # Each unit's switch nodes are labelled with the schematic's instance name, so the
            # extracted netlist keeps them apart and a bench can probe every unit.
            if mark is not None:
                name = f"xunit{mark}_{counts[mark]}"
                counts[mark] += 1
                for node, offset in (("switch_p", g.strips[0]), ("switch_n", g.strips[-1])):
                    draw.label("met1", f"{name}/{node}", plan.x(column, g.centre + offset),
                               plan.y(row, g.switch_y + g.finger / 2))

    # Tank buses: one met5 bus for each pair of facing MIM columns of one net, from capm edge to capm
    # edge, and half of one at each end of the array. tank_p's buses rise into a header in the top
    # ring row and tank_n's fall into one in the bottom ring row, past the ring plates, so both nets
    # see the same wire.
    plate_rows = {row: plan.band(row, *g.plate) for row in range(rows)}
    array_rows = range(1, rows - 1)
    top_ring = plate_rows[rows - 1]
    bottom_ring = plate_rows[0]
    top = plan.origin(rows - 1) + g.pitch_y
    headers = {"tank_p": (top_ring[1] + BANK_HEADER_GAP, top + BANK_HEADER_OUT["tank_p"]),
               "tank_n": (-BANK_HEADER_OUT["tank_n"], bottom_ring[0] - BANK_HEADER_GAP)}
    reach = {"tank_p": (plate_rows[1][0], headers["tank_p"][0]),
             "tank_n": (headers["tank_n"][1], plate_rows[rows - 2][1])}
    buses = {"tank_p": [], "tank_n": []}
    for boundary in range(1, columns):
        sides = []
        if boundary - 1 >= 1:
            sides.append((boundary - 1, "p" if (boundary - 1) % 2 else "n"))
        if boundary <= columns - 2:
            sides.append((boundary, "n" if boundary % 2 else "p"))
        net = "tank_" + sides[0][1]
        assert all("tank_" + side == net for _, side in sides)
        x = boundary * g.pitch_x
        reach_x = g.centre - g.bus_inner
        edge_x = g.centre - g.capm_inner - g.side
        left = x - reach_x if boundary - 1 >= 1 else x + edge_x
        right = x + reach_x if boundary <= columns - 2 else x - edge_x
        plates = [plan.y(row, sum(g.plate) / 2) for row in array_rows for column, _ in sides
                  if plan.mark(row, column) is not None]
        draw.box("met5", left, reach[net][0], right, reach[net][1])
        buses[net].append({"x": (left + right) / 2, "width": right - left, "plates": plates})
    width = columns * g.pitch_x
    for net, (low, high) in headers.items():
        draw.box("met5", g.pitch_x, low, width - g.pitch_x, high)
        draw.label("met5", net, width / 2, (low + high) / 2)

    # Bus resistance of one unit, fed at the header's label: each bus from the header to its plates,
    # then the header from the label to each bus
    units = sum(len(bus["plates"]) for bus in buses["tank_p"])
    shares = []
    for net, (low, high) in headers.items():
        edge = low if net == "tank_p" else high
        segments = []
        for bus in buses[net]:
            plates = sorted(bus["plates"], key=lambda y: abs(y - edge))
            for k, (a, b) in enumerate(zip([edge] + plates, plates)):
                segments.append((bus_ohm(a, b, bus["width"]), len(plates) - k))
        for side in (-1, 1):
            reached = sorted((side * (bus["x"] - width / 2), len(bus["plates"])) for bus in buses[net]
                             if side * (bus["x"] - width / 2) > 0)
            ends = [0.0] + [distance for distance, _ in reached]
            for k in range(len(reached)):
                beyond = sum(count for _, count in reached[k:])
                segments.append((bus_ohm(ends[k], ends[k + 1], high - low), beyond))
        shares.append(bus_share(segments, units))
    draw.bus_ohm = max(shares)

    # Channel lines run on into the spine; each spine line picks up its own line in every row, and
    # the ring rows carry vss alone
    left = spine_x(SPINE_ORDER[-1]) - 0.5
    tops = {}
    for row in range(rows):
        names = LINE_NAMES[:1] if row in (0, rows - 1) else LINE_NAMES
        for index, name in enumerate(names):
            low = line_y(index)
            draw.box("met2", left, plan.y(row, low), 0, plan.y(row, low + (0.4 if index == 0 else 0.26)))
            centre = plan.y(row, line_centre(index))
            line_via(draw, spine_x(name), centre)
            tops[name] = max(tops.get(name, centre), centre)
    return headers["tank_n"][0], {name: snap(top + 0.2) for name, top in tops.items()}


# Bank periphery: bit drivers, enable buffer, divider and decap in one row below the array

PERIPHERY_SD = 0.7          # wide strips leave room for three met1 stubs a device
DEVICE_PITCH = 2.8          # pmos sit half a pitch off the nmos, so their stubs never share an x
N_TOP, P_BOTTOM, P_RAIL = 2.5, 9.9, 13.5
TRACK_BOTTOM = 3.4
TRACKS = ["local_in", "local_out", "tap", "tap_supply"] + [f"gate{k}" for k in range(5)] + [f"bias{k}" for k in range(5)]
MAX_FINGER = {"n": 1.5, "p": 3.0}


def track_of(net):
    if net.startswith(("code_b", "enable_b")):
        return "local_out"
    if net.startswith(("code", "enable")):
        return "local_in"
    return net


def track_centre(net, y0):
    return snap(y0 + TRACK_BOTTOM + 0.42 * TRACKS.index(track_of(net)) + 0.13)


def select_devices(k):
    """abelia_bank_select for bit k: (row, model, left strip, gate, right strip, width, length)."""
    return [
        ("n", "nfet_01v8", "vss", f"code{k}", f"code_b{k}", 0.42, 0.15),
        ("n", "nfet_01v8", "vss", f"code_b{k}", f"gate{k}", SELECT_WN[k], 0.15),
        ("n", "nfet_01v8", "vss", f"gate{k}", f"bias{k}", 0.42, 0.15),
        ("n", "nfet_01v8_lvt", "tap", f"code_b{k}", f"bias{k}", SELECT_WPASS[k], 0.15),
        ("p", "pfet_01v8", "vdd", f"code{k}", f"code_b{k}", 0.84, 0.15),
        ("p", "pfet_01v8", "vdd", f"code_b{k}", f"gate{k}", SELECT_WP[k], 0.15),
        ("p", "pfet_01v8_lvt", "tap", f"gate{k}", f"bias{k}", SELECT_WPASS[k], 0.35),
    ]


ENABLE_BUFFER = [
    ("n", "nfet_01v8", "vss", "enable", "enable_b", 0.42, 0.15),
    ("n", "nfet_01v8", "vss", "enable_b", "tap_supply", 0.42, 0.15),
    ("p", "pfet_01v8", "vdd", "enable", "enable_b", 0.84, 0.15),
    ("p", "pfet_01v8", "vdd", "enable_b", "tap_supply", 8.0, 0.15),
]


def periphery_device(draw, row, model, x, y0, width, length, nets, pins):
    """One single-gate device centred at x; nets are (left strip, gate, right strip)."""
    sd = PERIPHERY_SD
    left_x = x - length / 2 - sd
    if row == "n":
        low = y0 + N_TOP - width
        device = finger_row(draw, model, left_x, low, width, length, 1, gate_below=0.2, gate_above=0.35, sd=sd)
        pad = poly_contact(draw, x, y0 + N_TOP + 0.35)
    else:
        low = y0 + P_BOTTOM
        device = finger_row(draw, model, left_x, low, width, length, 1, gate_below=0.35, gate_above=0.2, sd=sd)
        pad = poly_contact(draw, x, y0 + P_BOTTOM - 0.35)
    rail = "vss" if row == "n" else "vdd"
    strip_reach = low + width - 0.2 if row == "n" else low + 0.2
    for net, px, reach in ((nets[0], device.strips[0], strip_reach),
                           (nets[1], x, pad[1] if row == "n" else pad[3]),
                           (nets[2], device.strips[1], strip_reach)):
        if net == rail:
            if row == "n":
                draw.box("met1", px - 0.13, y0 + 0.2, px + 0.13, low + 0.2)
            else:
                draw.box("met1", px - 0.13, low + width - 0.2, px + 0.13, y0 + P_RAIL + 0.2)
            continue
        y = track_centre(net, y0)
        draw.box("met1", px - 0.13, min(y - 0.16, reach), px + 0.13, max(y + 0.16, reach))
        draw.box("via1", px - 0.075, y - 0.075, px + 0.075, y + 0.075)
        pins.setdefault(net, []).append(px)


def divider(draw, x, y0, pins):
    """DIVIDER_BARS res_high_po bars of DIVIDER_BAR_L in series, tap_supply to vss, tap at the middle."""
    bottom = y0 + 1.2 + HEAD
    bars = []
    for k in range(DIVIDER_BARS):
        bx = x + k * 0.56
        bars.append((bx, poly_bar(draw, bx, bottom, DIVIDER_BAR_L)))
    resistor_cover(draw, x, bottom - HEAD, x + (DIVIDER_BARS - 1) * 0.56 + RES_W, bottom + DIVIDER_BAR_L + HEAD)
    for k in range(DIVIDER_BARS - 1):
        (xa, heads), (xb, _) = bars[k], bars[k + 1]
        head = heads[0] if k % 2 == 0 else heads[1]
        draw.box("li", xa, head[1], xb + RES_W, head[3])

    def contact(bx, head):
        draw.cuts("mcon", bx + 0.09, head[1] + 0.3, bx + 0.26, head[3] - 0.3, 0.17, 0.19)
        return draw.box("met1", bx + 0.03, head[1] + 0.25, bx + 0.32, head[3] - 0.25)

    # The first bar's upper head is tap_supply, the jumper over the middle two is tap, the last
    # bar's upper head is vss
    for net, (bx, heads) in (("tap_supply", bars[0]), ("tap", bars[DIVIDER_BARS // 2 - 1]), ("vss", bars[-1])):
        pad = contact(bx, heads[1])
        px = bx + RES_W / 2
        if net == "vss":
            draw.box("met1", px - 0.13, y0 + 0.2, px + 0.13, pad[3])
            continue
        y = track_centre(net, y0)
        draw.box("met1", px - 0.13, y - 0.16, px + 0.13, pad[3])
        draw.box("via1", px - 0.075, y - 0.075, px + 0.075, y + 0.075)
        pins.setdefault(net, []).append(px)
    return x + (DIVIDER_BARS - 1) * 0.56 + RES_W


def decap(draw, x, y0, pins):
    """DECAP_MIM MIM from tap (top plate) to vss. The bottom plate drops to the vss rail on its right,
    and the top plate reaches tap's track through a met3 island 1.5 um clear of the plate."""
    side = DECAP_MIM
    capm_low = y0 + 0.6
    top = mim(draw, x + 0.2, capm_low, side)
    plate_right = x + side + 1.2
    draw.box("met3", x, capm_low - 0.2, plate_right, capm_low + side + 0.2)
    column = plate_right - 0.4
    # The vss drop stays below the tracks, which pass under the plate
    drop_top = y0 + TRACK_BOTTOM - 0.4
    draw.via(2, column - 0.1, capm_low + 0.2, column + 0.1, drop_top - 0.1)
    draw.box("met2", column - 0.2, y0 + 0.2, column + 0.2, drop_top)
    draw.via(1, column - 0.075, y0 + 0.2, column + 0.075, y0 + 0.35)
    island = plate_right + 1.5
    y = track_centre("tap", y0)
    draw.box("met4", top[2] - 0.5, y - 0.4, island + 0.4, y + 0.4)
    draw.via(3, island - 0.1, y - 0.1, island + 0.1, y + 0.1)
    draw.via(2, island - 0.1, y - 0.1, island + 0.1, y + 0.1)
    draw.box("met3", island - 0.3, y - 0.3, island + 0.3, y + 0.3)
    pins.setdefault("tap", []).append(island)
    return island + 1.0


def periphery(draw, x0, y0, spine_top):
    """The drivers, the enable buffer, the divider and the decap, left to right from x0, vss rail at y0.
    spine_top gives the top of each spine line."""
    pins = {}
    slot = 0
    for group in [select_devices(k) for k in range(5)] + [ENABLE_BUFFER]:
        used = {"n": 0, "p": 0}
        for row, model, left, gate, right, width, length in group:
            fingers = max(1, -int(-width // MAX_FINGER[row]))
            for _ in range(fingers):
                x = x0 + (slot + used[row] + 0.5) * DEVICE_PITCH + (DEVICE_PITCH / 2 if row == "p" else 0)
                used[row] += 1
                periphery_device(draw, row, model, x, y0, snap(width / fingers), length, (left, gate, right), pins)
        slot += max(used["n"], used["p"] + 1) + 1
    x = x0 + slot * DEVICE_PITCH + 1.0
    x = divider(draw, x, y0, pins) + 2.0
    right = decap(draw, x, y0, pins)

    # Track segments, the outputs run on to their spine lines
    for net, xs in pins.items():
        y = track_centre(net, y0)
        ends = xs + ([spine_x(net)] if net in SPINE_ORDER else [])
        draw.box("met2", min(ends) - 0.2, y - 0.13, max(ends) + 0.2, y + 0.13)
        if net in SPINE_ORDER:
            line_via(draw, spine_x(net), y)
            draw.box("met3", spine_x(net) - 0.25, y - 0.165, spine_x(net) + 0.25, spine_top[net])
        if net.startswith("code") and not net.startswith("code_b") or net == "enable":
            draw.label("met2", net, min(xs), y)

    # Rails: substrate tie with vss, well tie with vdd, and the vss spine line down to the rail
    left = spine_x(SPINE_ORDER[-1]) - 0.5
    tap_strip(draw, "ptap", left, y0, right, y0 + 0.41)
    tap_strip(draw, "ntap", x0, y0 + P_RAIL, x0 + slot * DEVICE_PITCH, y0 + P_RAIL + 0.41)
    draw.box("nwell", x0 - 0.5, y0 + P_BOTTOM - 0.7, x0 + slot * DEVICE_PITCH + 0.5, y0 + P_RAIL + 0.8)
    vss_x = spine_x("vss")
    draw.box("met3", vss_x - 0.25, y0 + 0.1, vss_x + 0.25, spine_top["vss"])
    draw.via(2, vss_x - 0.1, y0 + 0.1, vss_x + 0.1, y0 + 0.3)
    draw.via(1, vss_x - 0.075, y0 + 0.13, vss_x + 0.075, y0 + 0.28)
    draw.label("met1", "vss", (left + right) / 2, y0 + 0.2)
    draw.label("met1", "vdd", x0 + 1.0, y0 + P_RAIL + 0.2)
    return right


def bank(layout, geometry):
    draw = Drawing(layout, "abelia_bank")
    bottom, spine_top = bank_array(layout, draw, geometry)
    y0 = bottom - BANK_PERIPHERY_GAP - (P_RAIL + 0.8)
    periphery(draw, 0.0, y0, spine_top)

    # One plate's series resistance: channel side below the MIM, tank side above it
    parts = dict(draw.unit_series, buses=draw.bus_ohm)
    bottom_parts = ("licon", "mcon", "strips", "via1", "comb", "spine", "via2")
    draw.series = dict(parts, mim_bottom=sum(parts[key] for key in bottom_parts),
                       mim_top=sum(parts[key] for key in ("via3", "via4", "buses")))
    return draw


# Cells

def write(layout, cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)


def write_series(path, cell, parts, about):
    """Prints the estimate and writes it as 'name ohms' lines for layout/reduce_extracted.py."""
    lines = [f"# {cell}: {about}, ohm", "# from the drawn cut counts and Magic's per-cut figures (layout/draw_core.py)"]
    lines += [f"{name} {value:.4f}" for name, value in parts.items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"{cell}: {about}")
    for name, value in parts.items():
        print(f"  {name:34s} {value:8.3f} ohm")


def probe_unit(layout, geometry):
    """A lone bank unit of bit 0 with stubs of tank bus, for extraction while sizing."""
    unit = bank_unit(layout, "probe_unit_b0", geometry, 0)
    top = Drawing(layout, "probe_unit")
    top.place(unit, 0, 0)
    cx, g = geometry.centre, geometry
    low, high = g.plate
    for net, sign in (("tank_p", -1), ("tank_n", 1)):
        x = cx + sign * (g.capm_inner + g.side / 2)
        top.box("met5", x - 2.0, low - 1.0, x + 2.0, high + 1.0)
        top.label("met5", net, x, (low + high) / 2)
    names = {"vss": 0, "gate": 1, "bias": 6}
    for name, index in names.items():
        top.label("met2", name, 0.3, line_centre(index))
    for k in range(1, 5):
        top.label("met2", f"gate{k}", 0.3, line_centre(1 + k))
        top.label("met2", f"bias{k}", 0.3, line_centre(6 + k))
    top.label("met1", "switch_p", cx + g.strips[0], g.switch_y + g.finger / 2)
    top.label("met1", "switch_n", cx + g.strips[-1], g.switch_y + g.finger / 2)
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--probe", action="store_true", help="also write the unit and core slice used for sizing")
    args = parser.parse_args()
    out = Path(args.out)
    geometry = UnitGeometry()

    if args.probe:
        layout = db.Layout()
        layout.dbu = 0.001
        write(layout, probe_unit(layout, geometry), out / "probe_unit.gds")
        layout = db.Layout()
        layout.dbu = 0.001
        draw = Drawing(layout, "probe_core")
        core(draw, 1, 1)
        write(layout, draw, out / "probe_core.gds")

    layout = db.Layout()
    layout.dbu = 0.001
    draw = Drawing(layout, "abelia_core")
    series = core(draw, CORE_N_FINGERS // 4, CORE_P_FINGERS // 4)
    write(layout, draw, out / "abelia_core.gds")
    write_series(out / "abelia_core.resistance", "abelia_core", series,
                 "gate resistance of one device of each pair, from the tank bus to its channel")

    layout = db.Layout()
    layout.dbu = 0.001
    draw = bank(layout, geometry)
    write(layout, draw, out / "abelia_bank.gds")
    write_series(out / "abelia_bank.resistance", "abelia_bank", draw.series,
                 "series resistance of one bank unit's plate, from the tank port to the switch channel")


if __name__ == "__main__":
    main()
