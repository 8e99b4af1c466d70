import math
import os
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# contacted source or drain between two gates, and the poly bar that joins the gates.
# Every npc box reaches 0.1 um past each poly contact on all sides (licon.15), so its edge
# toward a diffusion lies NPC_SHORT short of the bar, and stays 0.09 um or more from the gate (npc.4).
SD = 0.36
NPC_SHORT = 0.02
BAR = 0.33
BAR_GAP = 0.12
# via cuts: size and space; VIA_UP gives the cut to the next metal and its enclosure on both sides
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}
VIA_UP = {"met1": ("via1", "met2", 0.085), "met2": ("via2", "met3", 0.085), "met3": ("via3", "met4", 0.09)}
# p+ poly resistor contact head, beyond the body marker
RES_HEAD = 2.1
# the drawing function of each block, by cell name
BLOCKS = {}


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """One cell and the shapes drawn in it, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x1, y1, x2, y2):
        """Fill a box with as many cuts as fit, centred."""
        size, space = CUTS[layer]
        columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
        rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
        x0 = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        y0 = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def via(self, lower, x1, y1, x2, y2):
        """Cuts from lower metal to the next one up, with both metals drawn over the box."""
        cut, upper, enclosure = VIA_UP[lower]
        self.box(lower, x1, y1, x2, y2)
        self.box(upper, x1, y1, x2, y2)
        self.cuts(cut, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)

    def contact_column(self, x, y1, y2):
        """licon, li, mcon and met1 stacked over one source or drain at centre x."""
        self.cuts("licon", x - 0.085, y1 + 0.13, x + 0.085, y2 - 0.13)
        self.box("li", x - 0.165, y1 + 0.05, x + 0.165, y2 - 0.05)
        self.cuts("mcon", x - 0.085, y1 + 0.13, x + 0.085, y2 - 0.13)
        self.box("met1", x - 0.13, y1 + 0.05, x + 0.13, y2 - 0.05)

    def mos(self, x, y, width, length, fingers, kind, bars=("top",)):
        """A row of gate fingers over one diffusion, gates joined by contacted poly bars.

        Returns the centre x of each source and drain column (fingers + 1 of them) and the
        extent of each gate bar's li strip, so the caller can wire them.
        """
        pitch = length + SD
        x2 = x + fingers * pitch + SD
        self.box("diff", x, y, x2, y + width)
        implant = "psdm" if kind.startswith("pfet") else "nsdm"
        self.box(implant, x - 0.125, y - 0.125, x2 + 0.125, y + width + 0.125)
        if kind.endswith("lvt"):
            self.box("lvtn", x - 0.18, y - 0.18, x2 + 0.18, y + width + 0.18)
        columns = [x + SD / 2 + k * pitch for k in range(fingers + 1)]
        for column in columns:
            self.contact_column(column, y, y + width)

        bar_boxes = {}
        gx1, gx2 = x + SD, x2 - SD
        if gx2 - gx1 < 0.5:
            gx1, gx2 = (gx1 + gx2) / 2 - 0.25, (gx1 + gx2) / 2 + 0.25
        for side in bars:
            if side == "top":
                b1, b2 = y + width + BAR_GAP, y + width + BAR_GAP + BAR
                self.box("npc", gx1 - 0.1, b1 - NPC_SHORT, gx2 + 0.1, b2 + 0.1)
            else:
                b1, b2 = y - BAR_GAP - BAR, y - BAR_GAP
                self.box("npc", gx1 - 0.1, b1 - 0.1, gx2 + 0.1, b2 + NPC_SHORT)
            bar_boxes[side] = gate_bar(self, gx1, b1, gx2, b2)
        fy1 = y - (BAR_GAP if "bottom" in bars else 0.13)
        fy2 = y + width + (BAR_GAP if "top" in bars else 0.13)
        for k in range(fingers):
            gx = x + SD + k * pitch
            self.box("poly", gx, fy1, gx + length, fy2)
        return columns, bar_boxes

    def tap_strip(self, x1, y1, x2, y2, kind):
        """A tap diffusion with its contacts up to met1; kind is 'ptap' or 'ntap'."""
        self.box("tap", x1, y1, x2, y2)
        implant = "psdm" if kind == "ptap" else "nsdm"
        self.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.cuts("licon", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
        self.box("li", x1, y1, x2, y2)
        self.cuts("mcon", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
        self.box("met1", x1, y1, x2, y2)

    def poly_resistor(self, x, y, width, length, count=1, pitch=0.0):
        """A row of p+ poly resistors standing on y; returns the (bottom, top) met1 head of each.

        The licon on a head must be slots of exactly 0.19 by 2.0 um.
        """
        top = y + 2 * RES_HEAD + length
        heads = []
        for k in range(count):
            x1 = x + k * pitch
            x2 = x1 + width
            self.box("poly", x1, y, x2, top)
            self.box("polyres", x1, y + RES_HEAD, x2, top - RES_HEAD)
            slots = max(1, int((width + 0.1) / 0.71))
            first = (x1 + x2 - slots * 0.19 - (slots - 1) * 0.52) / 2
            ends = []
            for y1, slot_y in ((y, y + 0.08), (top - RES_HEAD, top - RES_HEAD + 0.02)):
                y2 = y1 + RES_HEAD
                for slot in range(slots):
                    left = first + slot * 0.71
                    self.box("licon", left, slot_y, left + 0.19, slot_y + 2.0)
                self.box("li", x1, y1, x2, y2)
                self.cuts("mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
                ends.append(self.box("met1", x1, y1, x2, y2))
            heads.append(tuple(ends))
        x2 = x + (count - 1) * pitch + width
        self.box("rpm", x - 0.2, y - 0.2, x2 + 0.2, top + 0.2)
        self.box("psdm", x - 0.11, y - 0.11, x2 + 0.11, top + 0.11)
        self.box("npc", x - 0.095, y - 0.095, x2 + 0.095, top + 0.095)
        return heads

    def ring(self, x1, y1, x2, y2, width, kind):
        """A closed tap ring whose inner edge is the box given."""
        self.tap_strip(x1 - width, y1 - width, x2 + width, y1, kind)
        self.tap_strip(x1 - width, y2, x2 + width, y2 + width, kind)
        self.tap_strip(x1 - width, y1, x1, y2, kind)
        self.tap_strip(x2, y1, x2 + width, y2, kind)


# CLAMP
def clamp(layout):
    cell = Drawing(layout, "clamp")
    fingers, width, length = 40, 5.0, 0.5
    columns, bars = cell.mos(0, 0, width, length, fingers, "nfet")
    x2 = columns[-1] + SD / 2
    top = bars["top"].top

    # drains to PAD and sources to VSS on two met2 straps
    for k, column in enumerate(columns):
        y1, y2 = (2.65, 4.85) if k % 2 else (0.15, 2.35)
        cell.via("met1", column - 0.13, y1, column + 0.13, y2)
    cell.box("met2", columns[0] - 0.13, 2.65, columns[-1] + 0.13, 4.85)
    cell.label("met2", "PAD", x2 / 2, 3.75)

    # p+ ring to VSS, with the gate bar and the source strap tied to it
    gap, ring = 0.6, 0.6
    rx1, ry1, rx2, ry2 = -gap, -gap, x2 + gap, top + gap
    cell.ring(rx1, ry1, rx2, ry2, ring, "ptap")
    cell.box("met1", rx1, bars["top"].bottom, rx2, bars["top"].top)
    cell.box("met2", rx1 - ring, 0.15, rx2 + ring, 2.35)
    cell.via("met1", rx1 - ring, 0.15, rx1, 2.35)
    cell.via("met1", rx2, 0.15, rx2 + ring, 2.35)
    cell.label("met1", "VSS", rx1 - ring / 2, (ry1 + ry2) / 2)

    # n-well ring to VDD around the p+ ring
    spacing, well = 1.0, 1.2
    wx1, wy1, wx2, wy2 = rx1 - ring - spacing, ry1 - ring - spacing, rx2 + ring + spacing, ry2 + ring + spacing
    for box in ((wx1 - well, wy1 - well, wx2 + well, wy1), (wx1 - well, wy2, wx2 + well, wy2 + well),
                (wx1 - well, wy1, wx1, wy2), (wx2, wy1, wx2 + well, wy2)):
        cell.box("nwell", *box)
    cell.ring(wx1 - 0.3, wy1 - 0.3, wx2 + 0.3, wy2 + 0.3, well - 0.6, "ntap")
    cell.label("met1", "VDD", wx1 - well / 2, (wy1 + wy2) / 2)
    return cell


BLOCKS["clamp"] = clamp


SWITCH_L = 0.15
PITCH = SWITCH_L + SD

# gate bars beyond the diffusion edge: A's short bars, then B's continuous bar, B's met1
# strap and A's met2 strap, as offsets from that edge. Poly contacts must stay 0.235 um from
# p+ diffusion (Magic's licon.9 with psdm.5a), so the first bar sits further out than core's.
A_BAR = (0.16, 0.49)
B_BAR = (0.71, 1.04)
B_STRAP = (0.71, 1.71)
A_STRAP = (1.91, 2.91)
NPC = (A_BAR[0] - NPC_SHORT, 1.14)
GATE_REACH = A_STRAP[1]

# ends of the gate straps that join both sides, measured out from the row's diffusion
B_JOIN = (0.6, 1.6)
A_JOIN = (1.8, 2.8)
ROW_MARGIN = A_JOIN[1]


def gate_bar(cell, x1, y1, x2, y2):
    """A poly bar with licon and mcon along it, covered by li; returns the li box."""
    y1, y2 = min(y1, y2), max(y1, y2)
    cell.box("poly", x1, y1, x2, y2)
    cell.cuts("licon", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
    strip = cell.box("li", x1, y1, x2, y2)
    cell.cuts("mcon", x1 + 0.06, y1 + 0.08, x2 - 0.06, y2 - 0.08)
    return strip


def gate_runs(names):
    """Runs of adjacent fingers on one gate, as [name, first finger, last finger]."""
    runs = []
    for k, name in enumerate(names):
        if runs and runs[-1][0] == name:
            runs[-1][2] = k
        else:
            runs.append([name, k, k])
    return runs


def bands(height):
    """Three equal met2 bands across a row, 0.3 apart and under 3 um, inside the contact columns.

    Edges stay on a 0.01 um grid, so the centred cuts land on the 5 nm grid without rounding
    into each other.
    """
    size = math.floor((height - 1.1) / 3 / 0.01 + 1e-6) * 0.01
    return [(snap(0.25 + k * (size + 0.3)), snap(0.25 + k * (size + 0.3) + size)) for k in range(3)]


def switch_pair(cell, x, y, width, drains, kind, gate_names, metal=(0.13, 0.13)):
    """Two switches on one diffusion, one drain column each letter of drains ("A" or "B").

    Every source column is shared. The A fingers get short poly bars at both ends with a
    met2 strap, the B fingers a continuous bar beyond them with a met1 strap, and the straps
    of both ends are joined round the row. metal gives the half widths of the met1 over the
    source and drain columns.
    """
    fingers = 2 * len(drains)
    columns, _ = cell.mos(x, y, width, SWITCH_L, fingers, kind, bars=())
    x2 = columns[-1] + SD / 2
    owner = [drains[k // 2] for k in range(fingers)]
    gate_x = [x + SD + k * PITCH for k in range(fingers)]

    # widened met1 where a column carries more than 0.26 um can take
    for k, column in enumerate(columns):
        half = metal[k % 2]
        if half > 0.13:
            cell.box("met1", column - half, y + 0.05, column + half, y + width - 0.05)

    runs = gate_runs(owner)
    b_fingers = [k for k in range(fingers) if owner[k] == "B"]
    b_x1, b_x2 = gate_x[b_fingers[0]], gate_x[b_fingers[-1]] + SWITCH_L

    # gate bars and straps at both ends of the fingers
    for edge, sign in ((y + width, 1), (y, -1)):
        def at(offsets):
            return edge + sign * offsets[0], edge + sign * offsets[1]

        npc1, npc2 = at(NPC)
        cell.box("npc", x + SD - 0.1, npc1, x2 - SD + 0.1, npc2)
        a1, a2 = at(A_BAR)
        for k in range(fingers):
            reach = A_BAR[1] if owner[k] == "A" else B_BAR[1]
            cell.box("poly", gate_x[k], edge, gate_x[k] + SWITCH_L, edge + sign * reach)
        for device, first, last in runs:
            if device == "A":
                gx1, gx2 = gate_x[first], gate_x[last] + SWITCH_L
                gate_bar(cell, gx1, a1, gx2, a2)
                cell.via("met1", gx1, min(a1, a2), gx2, max(a1, a2))
                cell.box("met2", gx1, a1, gx2, at(A_STRAP)[0])
        b1, b2 = at(B_BAR)
        gate_bar(cell, b_x1, b1, b_x2, b2)
        cell.box("met1", x - B_JOIN[1], at(B_STRAP)[0], x2 + B_JOIN[1], at(B_STRAP)[1])
        cell.box("met2", x - A_JOIN[1], at(A_STRAP)[0], x2 + A_JOIN[1], at(A_STRAP)[1])

    # straps of both ends joined round the row
    low, high = y - B_STRAP[1], y + width + B_STRAP[1]
    cell.box("met1", x - B_JOIN[1], low, x - B_JOIN[0], high)
    cell.box("met1", x2 + B_JOIN[0], low, x2 + B_JOIN[1], high)
    low, high = y - A_STRAP[1], y + width + A_STRAP[1]
    cell.box("met2", x - A_JOIN[1], low, x - A_JOIN[0], high)
    cell.box("met2", x2 + A_JOIN[0], low, x2 + A_JOIN[1], high)

    top = y + width + (A_STRAP[0] + A_STRAP[1]) / 2
    cell.label("met2", gate_names[0], (x + x2) / 2, top)
    cell.label("met1", gate_names[1], (x + x2) / 2, y + width + (B_STRAP[0] + B_STRAP[1]) / 2)
    return columns, x2


def collect(cell, columns, picked, y1, y2, metal=(0.13, 0.13)):
    """Via1 from the picked columns onto one met2 band across the row."""
    for k in picked:
        half = metal[k % 2]
        cell.via("met1", columns[k] - half, y1, columns[k] + half, y2)
    cell.box("met2", columns[0] - 0.13, y1, columns[-1] + 0.13, y2)


def strip(cell, x1, x2, landings, name=None, label_y=None, reach=()):
    """A met3 strip through the met2 bands it lands on (y1, y2), via2 on each."""
    for y1, y2 in landings:
        cell.via("met2", x1, y1, x2, y2)
    ends = [y for band in landings for y in band] + list(reach)
    cell.box("met3", x1, min(ends), x2, max(ends))
    if name:
        cell.label("met3", name, (x1 + x2) / 2, label_y)


# H-BRIDGE
def hbridge(layout):
    cell = Drawing(layout, "hbridge")
    ring = 0.8

    # nmos switches, ABBA on 20 drain columns, drains and sources widened for 0.6 mA a column
    n_drains = "ABBA" * 5
    n_width = 6.0
    n_metal = (0.15, 0.21)
    n_x = -(2 * len(n_drains) * PITCH + SD) / 2
    n_y = 0.0
    n_columns, n_x2 = switch_pair(cell, n_x, n_y, n_width, n_drains, "nfet", ("GNP", "GNN"), n_metal)
    tail_band, padn_band, padp_band = [(n_y + a, n_y + b) for a, b in bands(n_width)]
    sources = range(0, len(n_columns), 2)
    collect(cell, n_columns, sources, *tail_band, n_metal)
    collect(cell, n_columns, [2 * k + 1 for k, d in enumerate(n_drains) if d == "A"], *padp_band, n_metal)
    collect(cell, n_columns, [2 * k + 1 for k, d in enumerate(n_drains) if d == "B"], *padn_band, n_metal)

    # p-tap ring to VSS round the nmos switches
    px1, py1 = n_x - ROW_MARGIN - 0.6, n_y - GATE_REACH - 0.6
    px2, py2 = n_x2 + ROW_MARGIN + 0.6, n_y + n_width + GATE_REACH + 0.6
    cell.ring(px1, py1, px2, py2, ring, "ptap")
    cell.label("met1", "VSS", px1 - ring / 2, (py1 + py2) / 2)

    # pmos switches, ABBA on 48 drain columns
    p_drains = "ABBA" * 12
    p_width = 10.0
    p_x = -(2 * len(p_drains) * PITCH + SD) / 2
    well_gap = 1.0
    p_y = snap(py2 + ring + well_gap + 0.3 + ring + 0.6 + GATE_REACH)
    p_columns, p_x2 = switch_pair(cell, p_x, p_y, p_width, p_drains, "pfet", ("GPP", "GPN"))
    padn_p, padp_p, top_p = [(p_y + a, p_y + b) for a, b in bands(p_width)]
    collect(cell, p_columns, range(0, len(p_columns), 2), *top_p)
    collect(cell, p_columns, [2 * k + 1 for k, d in enumerate(p_drains) if d == "A"], *padp_p)
    collect(cell, p_columns, [2 * k + 1 for k, d in enumerate(p_drains) if d == "B"], *padn_p)

    # n-tap strip to VDD between the switches and the top source, because Magic's LU.3 wants
    # every p+ diffusion within 15 um of an n-tap
    wx1, wy1 = p_x - ROW_MARGIN - 0.6, p_y - GATE_REACH - 0.6
    wx2 = p_x2 + ROW_MARGIN + 0.6
    tap_y = p_y + p_width + GATE_REACH + 0.6
    cell.tap_strip(wx1, tap_y, wx2, tap_y + ring, "ntap")

    # top source, gate bar below it
    t_fingers, t_width, t_length = 40, 20.0, 0.5
    t_x = -(t_fingers * (t_length + SD) + SD) / 2
    t_y = snap(tap_y + ring + 0.6 + 1.2)
    t_columns, _ = cell.mos(t_x, t_y, t_width, t_length, t_fingers, "pfet_lvt", bars=())

    # A pad short to VSS may draw up to 24 mA through the limit, 1.2 mA on each source and drain
    # column, so their met1 is 0.5 um wide (1.4 mA at 2.8 mA/um).
    t_half = 0.25
    for column in t_columns:
        cell.box("met1", column - t_half, t_y + 0.05, column + t_half, t_y + t_width - 0.05)
    gx1, gx2 = t_x + SD, t_columns[-1] + SD / 2 - SD
    for k in range(t_fingers):
        gx = t_x + SD + k * (t_length + SD)
        cell.box("poly", gx, t_y, gx + t_length, t_y - A_BAR[1])
    cell.box("npc", gx1 - 0.1, t_y - NPC[0], gx2 + 0.1, t_y - A_BAR[1] - 0.1)
    gate_bar(cell, gx1, t_y - A_BAR[0], gx2, t_y - A_BAR[1])
    cell.box("met1", gx1, t_y - 1.2, gx2, t_y - A_BAR[0])
    cell.label("met1", "PGATE", 0, t_y - 0.8)
    top_t = (t_y + 0.25, t_y + 5.05)
    collect(cell, t_columns, range(1, len(t_columns), 2), *top_t, (t_half, t_half))

    # n-tap ring round the well; its top side is the VDD rail that the top source's sources reach on met1
    wy2 = t_y + t_width + 0.6
    rail = 2.4
    cell.tap_strip(wx1 - ring, wy1 - ring, wx2 + ring, wy1, "ntap")
    cell.tap_strip(wx1 - ring, wy2, wx2 + ring, wy2 + rail, "ntap")
    cell.tap_strip(wx1 - ring, wy1, wx1, wy2, "ntap")
    cell.tap_strip(wx2, wy1, wx2 + ring, wy2, "ntap")
    cell.via("met1", wx1 - ring, wy2, wx2 + ring, wy2 + rail)
    for column in t_columns[::2]:
        cell.box("met1", column - t_half, t_y + t_width - 0.05, column + t_half, wy2)
    cell.box("nwell", wx1 - ring - 0.3, wy1 - ring - 0.3, wx2 + ring + 0.3, wy2 + rail + 0.3)
    cell.label("met1", "VDD", 0, wy2 + rail / 2)

    # TOP on four met3 strips from the top source's drains down to the switch sources
    for centre in (-12.0, -4.0, 4.0, 12.0):
        strip(cell, centre - 0.8, centre + 0.8, [top_p, top_t], "TOP" if centre == 4.0 else None,
              (p_y + p_width + tap_y) / 2)

    # pads on met3 strips in PADP PADN PADN PADP order, equal in width and via count
    pad_y = (py2 + ring + wy1 - ring) / 2
    for centre, name in ((-7.4, "PADP"), (-2.6, "PADN"), (2.6, "PADN"), (7.4, "PADP")):
        landings = [padp_p, padp_band] if name == "PADP" else [padn_p, padn_band]
        strip(cell, centre - 1.0, centre + 1.0, landings, name if centre > 0 else None, pad_y)

    # TAIL on two met3 strips down to a bus under the p-tap ring
    bus = (py1 - ring - 2.5, py1 - ring - 0.5)
    for centre in (-5.2, 5.2):
        strip(cell, centre - 1.0, centre + 1.0, [tail_band], reach=bus)
    cell.box("met3", -6.2, bus[0], 6.2, bus[1])
    cell.label("met3", "TAIL", 0, sum(bus) / 2)
    return cell


BLOCKS["hbridge"] = hbridge


# TAIL
# UNIT ARRAY PATTERN
# Rows from the bottom. F is a fixed unit (VBN), 0 to 3 a unit of trim segment 0 to 3 and
# D a dummy held off on VSS. The middle row is one unit longer and half a pitch wider, so the
# array is point-symmetric about the centre of its middle row. That row holds an odd count of
# units, so its right-hand dummy shares the last drain column ("common") and is in the schematic.
PATTERN = [
    "DFF3F2F03F1FF3F2FF3FFFF3F2FF3F1FF3F2FF3FFD",
    "DFF3F2FF3F1FF3F2FF3FF0FF3FF2F3FF1F3FF2F3FFD",
    "DFF3FF2F3FF1F3FF2F3FFFF3FF2F3FF1F30F2F3FFD",
]
UNITS = {"F": 76, "0": 3, "1": 6, "2": 12, "3": 24}

UNIT_W, UNIT_L = 6.0, 0.5
UNIT_PITCH = UNIT_L + SD
ROW_PITCH = 10.6
LINES = "F3210"                 # gate lines from the diffusion up
LINE_PITCH = 0.5
BUS_X = {"0": -1.0, "1": -1.7, "2": -2.4, "3": -3.1, "F": -3.8}
# The largest trimmed tail current is 5.6 mA (code 15 at ff_hot, extracted tail bench). Six met3
# stripes of 1.2 um carry it from the rows' drains to the cascode and seven take it to the 2.4 um
# VSS bus, each good for 8.2 mA at 6.8 mA/um; a cascode column carries 0.11 mA on 0.26 um of met1.
STRIPE_PITCH, STRIPE_HALF = 2.9, 0.6

CASCODE_FINGERS, CASCODE_W, CASCODE_L = 50, 2.4, 0.15

SLICE_X, SLICE_Y, SLICE_PITCH = -12.2, -1.8, 5.3
# name, x, kind, width, gate, left column, right column
SWITCHES = [
    ("INVP", 0.6, "pfet", 1.0, "trim", "VDD", "bar"),
    ("PASSP", 1.9, "pfet", 1.0, "bar", "VBN", "gate"),
    ("PASSN", 3.4, "nfet", 1.0, "trim", "VBN", "gate"),
    ("OFF", 4.7, "nfet", 1.0, "bar", "gate", "VSS"),
    ("INVN", 6.0, "nfet", 0.5, "trim", "VSS", "bar"),
]
LOWER = {"trim": -0.9, "bar": -1.4}
UPPER = {"bar": 1.5, "VBN": 2.0, "gate": 2.5}
SLICE_OUT = 7.4


def check_pattern():
    units = "".join(row[1:-1] for row in PATTERN)
    assert {letter: units.count(letter) for letter in UNITS} == UNITS and len(units) == sum(UNITS.values())
    assert [row[1:-1] for row in PATTERN] == [row[-2:0:-1] for row in reversed(PATTERN)]
    for row in PATTERN:
        assert row[0] == "D" and row[-1] == "D"


def column_nets(count):
    """Nets of the diffusion columns of a row of count units that starts and ends in a dummy."""
    nets = ["VSS" if j % 2 else "common" for j in range(count + 1)]
    nets[0] = nets[-1] = "VSS"
    return nets


def unit_row(cell, x0, y, row):
    """One row of units on a shared diffusion, each gate contacted on its own and taken up to its line."""
    x2 = x0 + len(row) * UNIT_PITCH + SD
    top = y + UNIT_W
    cell.box("diff", x0, y, x2, top)
    cell.box("nsdm", x0 - 0.125, y - 0.125, x2 + 0.125, top + 0.125)
    columns = [x0 + SD / 2 + j * UNIT_PITCH for j in range(len(row) + 1)]

    # sources down to the VSS strap, drains up to the common strap
    for column, net in zip(columns, column_nets(len(row))):
        cell.contact_column(column, y, top)
        y1, y2 = (y + 0.15, y + 2.85) if net == "VSS" else (y + 3.15, y + 5.85)
        cell.via("met1", column - 0.13, y1, column + 0.13, y2)
    cell.box("met2", columns[0] - 0.13, y - 1.3, columns[-1] + 0.13, y + 2.85)
    cell.box("met2", columns[0] - 0.13, y + 3.15, columns[-1] + 0.13, y + 5.85)

    # gate contacts, dummies tied to their outer column
    cell.box("npc", x0, top + 0.15, x2, top + 0.52)
    for k, letter in enumerate(row):
        centre = x0 + SD + k * UNIT_PITCH + UNIT_L / 2
        cell.box("poly", centre - UNIT_L / 2, y - 0.13, centre + UNIT_L / 2, top + 0.5)
        cell.box("licon", centre - 0.085, top + 0.25, centre + 0.085, top + 0.42)
        if letter == "D":
            outer = columns[0] if k == 0 else columns[-1]
            cell.box("li", outer - 0.165, top - 0.1, outer + 0.165, top + 0.5)
            cell.box("li", min(outer, centre) - 0.165, top + 0.17, max(outer, centre) + 0.165, top + 0.5)
        else:
            level = line_level(y, letter)
            cell.box("li", centre - 0.165, top + 0.17, centre + 0.165, level + 0.165)
            cell.box("mcon", centre - 0.085, level - 0.085, centre + 0.085, level + 0.085)

    # gate lines out to the buses
    for letter in LINES:
        level = line_level(y, letter)
        cell.box("met1", BUS_X[letter] - 0.2, level - 0.13, x2, level + 0.13)
        cell.via("met1", BUS_X[letter] - 0.2, level - 0.16, BUS_X[letter] + 0.2, level + 0.16)
    return columns


def line_level(y, letter):
    return y + UNIT_W + 0.85 + LINE_PITCH * LINES.index(letter)


def finger_bar(cell, centre, y):
    """Poly bar under one short finger, 0.2 um from the diffusion (Magic's licon.9 next to p+)."""
    bottom, top = y - 0.2 - BAR, y - 0.2
    cell.box("poly", centre - 0.075, top, centre + 0.075, y)
    cell.box("npc", centre - 0.35, bottom - 0.1, centre + 0.35, top + NPC_SHORT)
    return gate_bar(cell, centre - 0.25, bottom, centre + 0.25, top)


def switch_slice(cell, x, y, bit):
    """Inverter, transmission gate and pull-down for one trim bit; returns the heights of its VBN and gate outputs."""
    for name, dx, kind, width, gate, left, right in SWITCHES:
        columns, _ = cell.mos(x + dx, y, width, 0.15, 1, kind + "_01v8", bars=())
        centre = x + dx + SD + 0.075
        bar = finger_bar(cell, centre, y)
        cell.box("met1", bar.left, bar.bottom, bar.right, bar.top)
        level = y + LOWER[gate]
        cell.box("met1", centre - 0.13, level, centre + 0.13, bar.top)
        cell.via("met1", centre - 0.16, level - 0.16, centre + 0.16, level + 0.16)
        for column, net in zip(columns, (left, right)):
            if net in UPPER:
                level = y + UPPER[net]
                cell.box("met1", column - 0.13, y + width - 0.1, column + 0.13, level)
                cell.via("met1", column - 0.16, level - 0.16, column + 0.16, level + 0.16)
            else:
                cell.box("met1", column - 0.13, y + width - 0.1, column + 0.13, y + 3.2)

    # implants merged across each device type
    cell.box("psdm", x + 0.475, y - 0.125, x + 2.895, y + 1.125)
    cell.box("nsdm", x + 3.275, y - 0.125, x + 6.995, y + 1.125)

    # lines along the slice
    cell.box("met2", x + 0.5, y + LOWER["trim"] - 0.16, x + 6.6, y + LOWER["trim"] + 0.16)
    cell.box("met2", x, y + LOWER["bar"] - 0.16, x + 5.3, y + LOWER["bar"] + 0.16)
    cell.box("met2", x, y + UPPER["bar"] - 0.16, x + 6.85, y + UPPER["bar"] + 0.16)
    for net in ("VBN", "gate"):
        cell.box("met2", x + 1.9, y + UPPER[net] - 0.16, x + SLICE_OUT + 0.16, y + UPPER[net] + 0.16)
        cell.via("met1", x + SLICE_OUT - 0.16, y + UPPER[net] - 0.16, x + SLICE_OUT + 0.16, y + UPPER[net] + 0.16)
    cell.box("met1", x, y + LOWER["bar"] - 0.16, x + 0.32, y + UPPER["bar"] + 0.16)
    cell.via("met1", x, y + LOWER["bar"] - 0.16, x + 0.32, y + LOWER["bar"] + 0.16)
    cell.via("met1", x, y + UPPER["bar"] - 0.16, x + 0.32, y + UPPER["bar"] + 0.16)
    cell.label("met2", f"TRIM{bit}", x + 0.7, y + LOWER["trim"])

    # taps, each stacked up to its met3 rail
    for x1, x2, kind, rail in ((0.5, 2.6, "ntap", (0.8, 2.3)), (3.4, 6.87, "ptap", (4.2, 5.7))):
        cell.tap_strip(x + x1, y + 2.95, x + x2, y + 3.4, kind)
        cell.via("met1", x + rail[0], y + 2.95, x + rail[1], y + 3.4)
        cell.via("met2", x + rail[0], y + 2.95, x + rail[1], y + 3.4)
    return y + UPPER["VBN"], y + UPPER["gate"]


def tail(layout):
    check_pattern()
    cell = Drawing(layout, "tail")
    widest = max(map(len, PATTERN))
    centre = (widest * UNIT_PITCH + SD) / 2
    stripes = [centre + (i - 6) * STRIPE_PITCH for i in range(13)]
    vss_stripes, common_stripes = stripes[::2], stripes[1::2]
    bus_levels = {letter: [] for letter in BUS_X}

    # unit rows, p-tap strips under each row and above the last
    left, right = centre - widest * UNIT_PITCH / 2 - 0.3, centre + widest * UNIT_PITCH / 2 + 0.3
    for r, row in enumerate(PATTERN):
        y = r * ROW_PITCH
        x0 = centre - (len(row) * UNIT_PITCH + SD) / 2
        columns = unit_row(cell, x0, y, row)
        cell.tap_strip(left, y - 1.3, right, y - 0.5, "ptap")
        cell.via("met1", columns[0] - 0.13, y - 1.3, columns[-1] + 0.13, y - 0.5)
        for x in vss_stripes:
            cell.via("met2", x - STRIPE_HALF, y - 1.3, x + STRIPE_HALF, y + 2.85)
        for x in common_stripes:
            cell.via("met2", x - STRIPE_HALF, y + 3.15, x + STRIPE_HALF, y + 5.85)
        for letter in LINES:
            bus_levels[letter].append(line_level(y, letter))
    tap_top = len(PATTERN) * ROW_PITCH - 0.5
    cell.tap_strip(left, tap_top - 0.8, right, tap_top, "ptap")
    for x in vss_stripes:
        cell.via("met1", x - STRIPE_HALF, tap_top - 0.8, x + STRIPE_HALF, tap_top)
        cell.via("met2", x - STRIPE_HALF, tap_top - 0.8, x + STRIPE_HALF, tap_top)

    # shared cascode: two rows, sources facing each other on the common band
    width = CASCODE_FINGERS * (CASCODE_L + SD) + SD
    xc = centre - width / 2
    low = tap_top + 1.9
    high = low + CASCODE_W + 1.0
    bars = []
    for y, side, drains in ((low, "bottom", (0.1, 1.0)), (high, "top", (1.4, 2.3))):
        columns, bar = cell.mos(xc, y, CASCODE_W, CASCODE_L, CASCODE_FINGERS, "nfet", bars=(side,))
        sources = (1.4, 2.3) if side == "bottom" else (0.1, 1.0)
        for k, column in enumerate(columns):
            y1, y2 = drains if k % 2 else sources
            cell.via("met1", column - 0.13, y + y1, column + 0.13, y + y2)
        bars.append(bar[side])
    for bar in bars:
        cell.box("met1", xc - 1.0, bar.bottom, bar.right, bar.top)
    cell.box("met1", xc - 1.0, bars[0].bottom, xc - 0.6, bars[1].top)
    cell.label("met1", "VBC", xc - 0.8, (low + high) / 2)
    cell.box("met2", xc + 0.05, low - 1.5, xc + width - 0.05, low + 1.05)
    cell.box("met2", common_stripes[0] - STRIPE_HALF, low + 1.35, common_stripes[-1] + STRIPE_HALF, high + 1.05)
    cell.via("met2", xc + 0.05, high + 1.35, xc + width - 0.05, high + 3.9)
    cell.label("met3", "TAIL", centre, high + 2.6)

    # met3 stripes: common up from the rows to the cascode, TAIL between the cascode drains, VSS down to the bus
    for x in common_stripes:
        cell.box("met3", x - STRIPE_HALF, 3.15, x + STRIPE_HALF, high + 0.85)
        cell.via("met2", x - STRIPE_HALF, low + 1.4, x + STRIPE_HALF, high + 0.85)
    for x in vss_stripes:
        cell.box("met3", x - STRIPE_HALF, -4.0, x + STRIPE_HALF, tap_top)
        if xc < x - STRIPE_HALF and x + STRIPE_HALF < xc + width:
            cell.box("met3", x - STRIPE_HALF, low - 1.5, x + STRIPE_HALF, high + 3.9)
            cell.via("met2", x - STRIPE_HALF, low - 1.45, x + STRIPE_HALF, low + 1.0)

    # trim switches and their rails
    slices = [SLICE_Y + bit * SLICE_PITCH for bit in range(4)]
    for bit, y in enumerate(slices):
        vbn, gate = switch_slice(cell, SLICE_X, y, bit)
        for letter, level in (("F", vbn), (str(bit), gate)):
            cell.box("met1", SLICE_X + SLICE_OUT, level - 0.13, BUS_X[letter], level + 0.13)
            cell.via("met1", BUS_X[letter] - 0.2, level - 0.16, BUS_X[letter] + 0.2, level + 0.16)
            bus_levels[letter].append(level)
    cell.box("nwell", SLICE_X + 0.3, slices[0] - 0.9, SLICE_X + 2.95, slices[-1] + 3.8)
    cell.box("met3", SLICE_X + 0.8, slices[0] + 2.95, SLICE_X + 2.3, slices[-1] + 3.4)
    cell.label("met3", "VDD", SLICE_X + 1.55, slices[-1] + 3.2)
    cell.box("met3", SLICE_X + 4.2, -4.0, SLICE_X + 5.7, slices[-1] + 3.4)
    cell.box("met3", SLICE_X + 4.2, -4.0, right, -1.6)
    cell.label("met3", "VSS", centre, -2.8)

    # gate buses
    for letter, levels in bus_levels.items():
        cell.box("met2", BUS_X[letter] - 0.2, min(levels) - 0.16, BUS_X[letter] + 0.2, max(levels) + 0.16)
    cell.label("met2", "VBN", BUS_X["F"], (min(bus_levels["F"]) + max(bus_levels["F"])) / 2)
    return cell


BLOCKS["tail"] = tail


# BIAS
# Device rows and the met2 channels between them, from the bottom. A row lists its diffusions
# as x, width, length, kind, the gate of each finger and the net of each column. Columns drop
# to the channel below (VSS and VDD to the tap under it) and gate bars rise to the channel above,
# or drop when the gate's name starts with "-".
BIAS_STACK = [
    ("tap", "ptap"),
    ("tracks", ["EN_B", "VBT", "cascode_source", "VBC", "VBN"]),
    ("row", [
        (0.5, 2.4, 0.15, "nfet", ["VBC"], ["VBN", "unit_drain"]),             # XMREPCAS
        (2.1, 6.0, 0.5, "nfet", ["VBN"], ["unit_drain", "VSS"]),              # XMUNIT
        (4.0, 2.4, 0.15, "nfet", ["VBC"], ["VBC", "cascode_source"]),         # XMCASD
        (6.0, 0.5, 0.15, "nfet", ["EN_B", "EN_B"], ["VBT", "VSS", "VBN"]),    # XMOFFT, XMOFFN
        (8.3, 0.5, 0.15, "nfet", ["EN_B"], ["VBC", "VSS"]),                   # XMOFFC
        (10.0, 0.5, 0.15, "nfet", ["EN"], ["EN_B", "VSS"]),                   # XMENN
    ]),
    ("tracks", ["VBN", "VBC", "EN_B", "EN"]),
    ("tap", "ptap"),
    ("tracks", ["top", "VBT", "ota_tail", "BOUT", "ota_mirror"]),
    ("row", [
        (0.5, 4.0, 1.0, "nfet", ["-top", "VREF", "VREF", "-top"],             # XMINFB, XMINREF
         ["ota_mirror", "ota_tail", "BOUT", "ota_tail", "ota_mirror"]),
        (7.3, 4.0, 1.0, "nfet", ["VBT", "VBT"], ["VBT", "VSS", "ota_tail"]),  # XMTDIODE, XMTAIL
    ]),
    ("tracks", ["VREF", "VBT"]),
    ("tap", "ptap"),
    ("tap", "ntap"),
    ("tracks", ["BGATE", "EN_B", "tail_supply", "BOUT", "ota_mirror"]),
    ("row", [
        (0.5, 4.0, 1.0, "pfet_lvt", ["ota_mirror"] * 2, ["ota_mirror", "VDD", "BOUT"]),  # XMLOADD, XMLOADO
        (5.0, 4.0, 0.15, "pfet", ["EN_B"], ["VDD", "tail_supply"]),                        # XMTCUT
        (7.0, 1.0, 0.15, "pfet", ["EN", "EN"], ["EN_B", "VDD", "BGATE"]),                  # XMENP, XMOFFG
    ]),
    ("tracks", ["ota_mirror", "EN_B", "EN"]),
    ("tap", "ntap"),
    ("tracks", ["VBN", "top", "VBC"]),
    # XMCOPYN, XMREF and XMCOPYC are interleaved as N R C C R N by drain column, so all three
    # centroids sit at the row's centre, each in four 6 um fingers.
    ("row", [
        (0.0, 6.0, 2.0, "pfet_lvt", ["VDD"] + ["BGATE"] * 12 + ["VDD"],
         ["VDD", "VDD", "VBN", "VDD", "top", "VDD", "VBC", "VDD", "VBC", "VDD", "top", "VDD", "VBN", "VDD", "VDD"]),
    ]),
    ("tracks", ["BGATE"]),
    ("tap", "ntap"),
    ("tracks", ["top", "VBT", "tail_supply", "cascode_source"]),
]
# met3 links from left to right. The mirror's drain nets take the middle, so the two drain
# columns of each mirror device reach their link over nearly equal lengths of met2.
BIAS_LINKS = ["EN_B", "EN", "ota_mirror", "BOUT", "BGATE", "VBN", "top", "VBC", "VBT", "tail_supply",
              "cascode_source"]
BIAS_PORTS = ["VBN", "VBC", "EN_B", "EN", "BOUT", "BGATE", "VBT"]
TRACK_PITCH = 0.7


def fet_row(cell, x, y, width, length, kind, gates):
    """Fingers on one diffusion; each run of one gate name shares a poly bar 0.2 um off the diffusion.

    Returns the column centres and the name, x and outer edge of each bar's contact.
    """
    columns, _ = cell.mos(x, y, width, length, len(gates), kind, bars=())
    pitch = length + SD
    runs = gate_runs(gates)
    contacts = []
    for sign in (1, -1):
        edge = y + width if sign > 0 else y
        near, far = edge + 0.2 * sign, edge + 0.53 * sign
        low, high = min(near, far), max(near, far)
        ends = []
        for name, first, last in runs:
            if name.startswith("-") != (sign < 0):
                continue
            for k in range(first, last + 1):
                cell.box("poly", x + SD + k * pitch, edge, x + SD + k * pitch + length, near)
            gx1, gx2 = x + SD + first * pitch, x + SD + last * pitch + length
            centre = (gx1 + gx2) / 2
            gx1, gx2 = min(gx1, centre - 0.25), max(gx2, centre + 0.25)
            cell.box("poly", gx1, low, gx2, high)
            cell.cuts("licon", gx1 + 0.08, low + 0.08, gx2 - 0.08, high - 0.08)
            cell.box("li", gx1, low, gx2, high)
            cell.box("mcon", centre - 0.085, low + 0.08, centre + 0.085, high - 0.08)
            cell.box("met1", centre - 0.13, low, centre + 0.13, high)
            contacts.append((name.lstrip("-"), centre, far))
            ends += [gx1, gx2]
        if ends:
            cell.box("npc", min(ends) - 0.1, near - NPC_SHORT * sign, max(ends) + 0.1, far + 0.1 * sign)
    return columns, contacts


def bias(layout):
    cell = Drawing(layout, "bias")
    rows = [device for kind, item in BIAS_STACK if kind == "row" for device in item]
    ends = [x + len(gates) * (length + SD) + SD for x, width, length, kind, gates, nets in rows]
    left, right = -1.5, max(ends) + 0.5
    middle = (rows[-1][0] + ends[-1]) / 2  # centre of the mirror, the last row
    spans = {}

    def land(net, x, start, level):
        cell.box("met1", x - 0.13, min(start, level), x + 0.13, max(start, level))
        cell.via("met1", x - 0.13, level - 0.16, x + 0.13, level + 0.16)
        spans.setdefault((net, level), []).append(x)

    # heights of the taps, channels and rows
    places, y = [], 0.0
    for index, (kind, item) in enumerate(BIAS_STACK):
        if kind == "tap":
            if index and BIAS_STACK[index - 1][0] == "tap":
                y += 0.8  # the well edge between a p-tap and an n-tap
            places.append((y, y + 0.5))
            y += 1.0
        elif kind == "tracks":
            places.append({net: y + 0.2 + k * TRACK_PITCH for k, net in enumerate(item)})
            y += len(item) * TRACK_PITCH + 0.2
        else:
            y += 0.53 * any(gate.startswith("-") for device in item for gate in device[4])
            places.append(y)
            y += max(device[1] for device in item) + 1.03
    taps = [place for place in places if isinstance(place, tuple)]
    channels = [place for place in places if isinstance(place, dict)]

    # devices, wired to the channels and taps next to them; a net in no channel is bridged on met1
    for index, (kind, item) in enumerate(BIAS_STACK):
        if kind != "row":
            continue
        bottom, below, above = places[index], places[index - 1], places[index + 1]
        local = {}
        for x, width, length, device, gates, nets in item:
            columns, contacts = fet_row(cell, x, bottom, width, length, device, gates)
            for column, net in zip(columns, nets):
                if net in ("VSS", "VDD"):
                    cell.box("met1", column - 0.13, places[index - 2][1] - 0.1, column + 0.13, bottom + 0.1)
                elif net in below:
                    land(net, column, bottom + 0.1, below[net])
                else:
                    local.setdefault(net, []).append(column)
            for net, centre, edge in contacts:
                if net == "VDD":
                    cell.box("met1", centre - 0.13, edge, centre + 0.13, places[index + 2][0] + 0.1)
                else:
                    land(net, centre, edge, (below if edge < bottom else above)[net])
        for columns in local.values():
            cell.box("met1", min(columns), bottom + 0.3, max(columns), bottom + 0.6)

    # taps, the n-well, and the two supplies joined down the left side
    for y1, y2 in taps:
        cell.tap_strip(left, y1, right, y2, "ntap" if y1 > taps[3][0] - 0.1 else "ptap")
    cell.box("met1", left, taps[0][0], left + 0.6, taps[2][1])
    cell.box("met1", left, taps[3][0], left + 0.6, taps[-1][1])
    cell.box("nwell", left - 0.3, taps[3][0] - 0.3, right + 0.3, taps[-1][1] + 0.3)
    cell.label("met1", "VSS", left + 0.3, taps[0][1] - 0.25)
    cell.label("met1", "VDD", left + 0.3, taps[-1][1] - 0.25)

    # resistors on the right: the tail resistor in two halves, then the string row with its dummies
    bus = channels[-1]
    floor = taps[0][1]
    base = floor + 0.8
    tail_heads = cell.poly_resistor(right + 1.76, base, 0.69, 40, 2, 1.6)
    string_heads = cell.poly_resistor(right + 5.46, base, 1.41, 37, 7, 2.0)
    dummy_left, cascode, first, second, third, fourth, dummy_right = string_heads
    cell.tap_strip(right, taps[0][0], dummy_right[0].right + 0.5, taps[0][1], "ptap")
    for low, high in ((tail_heads[0][0], tail_heads[1][0]), (first[0], second[0]),
                      (second[1], third[1]), (third[0], fourth[0])):
        cell.box("met1", low.left, low.bottom, high.right, low.top)
    cell.label("met1", "VCMREF", (first[0].right + second[0].left) / 2, first[0].center().y)
    cell.label("met1", "VSSREF", fourth[1].center().x, fourth[1].center().y)
    for bottom_head, top_head in (dummy_left, dummy_right):
        cell.box("met1", bottom_head.left, floor - 0.1, top_head.right, top_head.top)
    cell.box("met1", cascode[0].center().x - 0.13, floor - 0.1, cascode[0].center().x + 0.13, cascode[0].bottom + 0.1)
    for net, head in (("VBT", tail_heads[0][1]), ("tail_supply", tail_heads[1][1]),
                      ("cascode_source", cascode[1]), ("top", first[1])):
        land(net, head.center().x, head.top - 0.1, bus[net])

    # nulling resistor on the left, from top to the Miller capacitor's top plate
    null_bottom, null_top = cell.poly_resistor(-4.41, channels[2]["top"] + 0.8, 1.41, 32)[0]
    land("top", null_bottom.center().x, null_bottom.bottom + 0.1, channels[2]["top"])
    stack = (null_top.left + 0.05, null_top.bottom + 0.1, null_top.right - 0.05, null_top.top - 0.1)
    for metal in ("met1", "met2", "met3"):
        cell.via(metal, *stack)

    # Miller capacitor: met3 bottom plate on BGATE, met4 top plate on comp
    # Met3 of another net must stay 1.34 um from capm, so the plate stands 2.5 um off the via stack.
    bgate = channels[4]["BGATE"]
    cx2 = null_top.left - 2.5
    cy2 = null_top.top + 0.5
    cx1, cy1 = cx2 - 27.0, cy2 - 27.0
    assert cy1 + 0.5 < bgate
    cell.box("capm", cx1, cy1, cx2, cy2)
    cell.box("met3", cx1 - 0.2, cy1 - 0.2, cx2 + 0.2, cy2 + 0.2)
    cell.box("met4", cx1 + 0.195, cy1 + 0.195, cx2 - 0.195, cy2 - 0.195)
    cell.cuts("via3", cx2 - 1.4, cy1 + 0.3, cx2 - 0.3, cy2 - 0.3)
    cell.box("met4", cx2 - 1.0, stack[1], stack[2], stack[3])
    cell.box("met3", cx2, bgate - 0.4, cx2 + 1.0, bgate + 0.4)
    cell.via("met2", cx2 + 0.4, bgate - 0.2, cx2 + 0.8, bgate + 0.2)
    spans[("BGATE", bgate)].append(cx2 + 0.6)

    # met3 links between the channels of one net
    for k, net in enumerate(BIAS_LINKS):
        x = middle + 0.8 * (k - BIAS_LINKS.index("top"))
        levels = [channel[net] for channel in channels if net in channel]
        for level in levels:
            cell.via("met2", x - 0.2, level - 0.2, x + 0.2, level + 0.2)
            spans.setdefault((net, level), []).append(x)
        cell.box("met3", x - 0.2, min(levels) - 0.2, x + 0.2, max(levels) + 0.2)
        if net in BIAS_PORTS:
            cell.label("met3", net, x, (min(levels) + max(levels)) / 2)

    # met2 tracks over everything that lands on them
    for (net, level), xs in spans.items():
        cell.box("met2", min(xs) - 0.2, level - 0.2, max(xs) + 0.2, level + 0.2)
    vref = channels[3]["VREF"]
    cell.label("met2", "VREF", min(spans[("VREF", vref)]), vref)
    return cell


BLOCKS["bias"] = bias


# PTAT
PNP_GDS = "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds"
PNP_PITCH = 6.7
# pnp units from the bottom row up; O is XQONE on e_one, E one of the eight on e_eight
PNP_MAP = ["EEE", "EOE", "EEE"]
# li from each unit's base ring out to its collector ring, one on every side
BASE_TIES = [(5.5, 3.1, 6.3, 3.6), (0.4, 3.1, 1.2, 3.6), (3.1, 5.5, 3.6, 6.3), (3.1, 0.4, 3.6, 1.2)]
# finger order of the two core PMOS rows from the bottom up, mirrored so the centroids meet
CORE_ROWS = [
    ["dummy", "out", "out", "eight", "eight", "one", "one", "dummy"],
    ["dummy", "one", "one", "eight", "eight", "out", "out", "dummy"],
]
# Poly contacts beyond a p+ diffusion stay 0.24 um from it (Magic's licon.9 with psdm.5a).
HEAD_GAP = 0.16


def gate_head(cell, fingers, length, edge, sign):
    """A contacted poly bar beyond one diffusion edge (sign 1 above, -1 below), joining the fingers at x."""
    near, far = edge + sign * HEAD_GAP, edge + sign * (HEAD_GAP + BAR)
    for x in fingers:
        cell.box("poly", x, edge, x + length, near)
    x1, x2 = fingers[0], fingers[-1] + length
    if x2 - x1 < 0.5:
        x1, x2 = (x1 + x2) / 2 - 0.25, (x1 + x2) / 2 + 0.25
    cell.box("npc", x1 - 0.1, edge + sign * (HEAD_GAP - NPC_SHORT), x2 + 0.1, far + sign * 0.1)
    return gate_bar(cell, x1, near, x2, far)


def stack(cell, x1, y1, x2, y2):
    """met1 up to met3 over one box."""
    cell.via("met1", x1, y1, x2, y2)
    cell.via("met2", x1, y1, x2, y2)


def ptat(layout):
    cell = Drawing(layout, "ptat")
    layout.read(str(pathlib.Path(os.environ["PDK_ROOT"]) / PNP_GDS))
    pnp = layout.cell("sky130_fd_pr__pnp_05v5_W3p40L3p40")
    right = 39.4

    # XRPTAT along the left edge, e_eight at the bottom
    e_eight_head, r_top_head = cell.poly_resistor(0.6, 2.66 - RES_HEAD, 1.41, 34.0)[0]

    # pnp array, emitters up to met2 and those of e_one on to met3
    ax, ay = 3.3, 0.5
    size = 3 * PNP_PITCH
    centres = [PNP_PITCH * (k + 0.5) for k in range(3)]
    for j, row in enumerate(PNP_MAP):
        for i, letter in enumerate(row):
            x, y = ax + i * PNP_PITCH, ay + j * PNP_PITCH
            cell.cell.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(x, y)))
            for x1, y1, x2, y2 in BASE_TIES:
                cell.box("li", x + x1, y + y1, x + x2, y + y2)
            emitter = (ax + centres[i] - 1.4, ay + centres[j] - 1.4, ax + centres[i] + 1.4, ay + centres[j] + 1.4)
            cell.via("met1", *emitter)
            if letter == "O":
                cell.via("met2", *emitter)

    # Neighbouring collector taps are 0.26 um apart, under the 0.27 um tap spacing, so the gaps
    # between units are filled with tap and li.
    for k in (1, 2):
        gap = (k * PNP_PITCH - 0.13, k * PNP_PITCH + 0.13)
        for layer in ("tap", "li"):
            cell.box(layer, ax + gap[0], ay + 0.13, ax + gap[1], ay + size - 0.13)
            cell.box(layer, ax + 0.13, ay + gap[0], ax + size - 0.13, ay + gap[1])

    # VSS rail along the bottom collector ring
    vss_rail = (ay + 0.13, ay + 0.625)
    cell.cuts("mcon", ax + 0.2, vss_rail[0] + 0.05, ax + size - 0.2, vss_rail[1] - 0.045)
    cell.box("met1", ax + 0.13, vss_rail[0], right, vss_rail[1])
    cell.label("met1", "VSS", ax + size / 2, sum(vss_rail) / 2)

    # e_eight ring through the outer emitters, out to XRPTAT
    low, high = ax + centres[0], ax + centres[2]
    bottom, top = ay + centres[0], ay + centres[2]
    cell.box("met2", low - 0.6, bottom - 0.6, high + 0.6, bottom + 0.6)
    cell.box("met2", low - 0.6, top - 0.6, high + 0.6, top + 0.6)
    cell.box("met2", high - 0.6, bottom - 0.6, high + 0.6, top + 0.6)
    cell.box("met2", low - 0.6, 1.4, low + 0.6, top + 0.6)
    cell.via("met1", e_eight_head.left, 1.4, e_eight_head.right, e_eight_head.top - 0.05)
    cell.box("met2", e_eight_head.left, 1.4, low + 0.6, 2.55)

    # n-well over both PMOS rows, n-tap strip to VDD between them
    cell.box("nwell", 3.0, 21.3, 39.5, 29.9)
    ntap = (27.0, 27.6)
    cell.tap_strip(3.3, ntap[0], 39.2, ntap[1], "ntap")
    cell.label("met1", "VDD", 5.0, sum(ntap) / 2)

    # core PMOS rows, the LOOPB bar between them
    px, length, width = 3.6, 4.0, 2.0
    rows = (21.8, 21.8 + width + 2 * HEAD_GAP + BAR)
    bar_y = (rows[0] + width + HEAD_GAP, rows[1] - HEAD_GAP)
    count = len(CORE_ROWS[0])
    for y in rows:
        columns, _ = cell.mos(px, y, width, length, count, "pfet_lvt", bars=())
    fingers = [px + SD + k * (length + SD) for k in range(count)]
    cell.box("lvtn", px - 0.18, rows[0] - 0.18, columns[-1] + SD / 2 + 0.18, rows[1] + width + 0.18)
    for x in fingers:
        cell.box("poly", x, rows[0] + width, x + length, rows[1])
    cell.box("npc", fingers[0] - 0.1, bar_y[0] - NPC_SHORT, fingers[-1] + length + 0.1, bar_y[1] + NPC_SHORT)

    # The VDD columns cross the LOOPB bar on met1, so the bar has mcon and met1 only between them.
    active = [x for x, name in zip(fingers, CORE_ROWS[0]) if name != "dummy"]
    bar_x = (active[0], active[-1] + length)
    cell.box("poly", bar_x[0], bar_y[0], bar_x[1], bar_y[1])
    cell.cuts("licon", bar_x[0] + 0.08, bar_y[0] + 0.08, bar_x[1] - 0.08, bar_y[1] - 0.08)
    cell.box("li", bar_x[0], bar_y[0], bar_x[1], bar_y[1])
    sources = [column for k, column in enumerate(columns) if k % 2 or k in (0, count)]
    for first, second in zip(sources, sources[1:]):
        x1, x2 = max(first + 0.3, bar_x[0]), min(second - 0.3, bar_x[1])
        if x2 > x1:
            cell.cuts("mcon", x1 + 0.06, bar_y[0] + 0.08, x2 - 0.06, bar_y[1] - 0.08)
            loopb = cell.box("met1", x1, bar_y[0], x2, bar_y[1])
    cell.label("met1", "LOOPB", (loopb.left + loopb.right) / 2, sum(bar_y) / 2)
    joint = (sum(bar_y) / 2 - 0.3, sum(bar_y) / 2 + 0.3)

    # dummies tied to VDD at the bar level, sources up to the n-tap
    for k in (0, count - 1):
        gate_bar(cell, fingers[k], bar_y[0], fingers[k] + length, bar_y[1])
        cell.box("met1", columns[k] - 0.13, bar_y[0], columns[k + 1] + 0.13, bar_y[1])
    for column in sources:
        cell.box("met1", column - 0.13, rows[0] + 0.05, column + 0.13, ntap[0])

    # drain columns by device and row
    drains = {}
    for j, order in enumerate(CORE_ROWS):
        for k in range(2, count, 2):
            drains[order[k - 1], j] = columns[k]
    for name in ("one", "eight", "out"):
        x = drains[name, 1]
        stack(cell, x - 0.25, rows[1] + 0.4, x + 0.25, rows[1] + width - 0.4)
    low, middle, high = [(rows[0] + a, rows[0] + a + 0.4) for a in (0.1, 0.8, 1.5)]
    x = drains["eight", 0]
    stack(cell, x - 0.25, middle[0], x + 0.25, middle[1])

    # lower row's e_one and IOUT across to the upper row's columns on met2
    for name, band in (("one", low), ("out", high)):
        near, far = drains[name, 0], drains[name, 1]
        cell.via("met1", near - 0.25, band[0], near + 0.25, band[1])
        cell.box("met2", min(near, far) - 0.25, band[0], max(near, far) + 0.25, band[1])
        cell.via("met2", far - 0.25, band[0], far + 0.25, band[1])
    iout = drains["out", 1]
    cell.box("met3", iout - 0.25, high[0], iout + 0.25, rows[1] + width - 0.4)
    cell.label("met3", "IOUT", iout, rows[1] + width / 2)

    # OTA load mirror, gates on the diode's drain
    qy = 28.2
    loads, _ = cell.mos(15.0, qy, 1.0, 4.0, 2, "pfet_lvt", bars=())
    bar = gate_head(cell, [15.0 + SD, 15.0 + 2 * SD + 4.0], 4.0, qy + 1.0, 1)
    cell.box("met1", loads[0] - 0.13, bar.bottom, bar.right, bar.top)
    cell.box("met1", loads[0] - 0.13, qy + 0.5, loads[0] + 0.13, bar.top)
    stack(cell, loads[0] - 0.25, qy + 0.05, loads[0] + 0.25, qy + 0.95)
    stack(cell, loads[2] - 0.25, qy + 0.05, loads[2] + 0.25, qy + 0.95)
    cell.box("met1", loads[1] - 0.13, ntap[1], loads[1] + 0.13, qy + 0.1)

    # start-up copy of the core current, gates on LOOPB from the bar and drain up to met3
    copy, _ = cell.mos(px, qy, 1.0, 4.0, 2, "pfet_lvt", bars=())
    bar = gate_head(cell, [px + SD, px + 2 * SD + 4.0], 4.0, qy + 1.0, 1)
    cell.box("met1", bar.left, bar.bottom, bar.right, bar.top)
    for column in (copy[0], copy[2]):
        cell.box("met1", column - 0.13, ntap[1], column + 0.13, qy + 0.1)
    stack(cell, copy[1] - 0.25, qy + 0.05, copy[1] + 0.25, qy + 0.95)
    riser = (10.0, 10.6)
    cell.via("met1", riser[0], bar_y[0], riser[1], bar_y[1])
    cell.via("met2", riser[0], bar_y[0], riser[1], bar_y[1] + 0.4)
    cell.box("met3", riser[0], bar_y[0], riser[1], bar.top + 0.2)
    stack(cell, riser[0], bar.bottom, riser[1], bar.top + 0.2)

    # start-up pull-up, su taken down on met3
    off_x = 28.0
    en_b = off_x + SD + 0.075
    pull, _ = cell.mos(25.0, qy, 0.42, 10.0, 1, "pfet", bars=())
    bar = gate_head(cell, [25.0 + SD], 10.0, qy + 0.42, 1)
    cell.box("met1", bar.left, bar.bottom, bar.right, bar.top + 0.2)
    stack(cell, en_b - 0.25, bar.bottom, en_b + 0.25, bar.top + 0.2)
    cell.label("met1", "EN_B", 30.0, (bar.bottom + bar.top) / 2)
    cell.box("met1", pull[0] - 0.13, ntap[1], pull[0] + 0.13, qy + 0.1)
    cell.via("met1", pull[1] - 0.16, qy + 0.05, pull[1] + 0.16, qy + 0.37)
    cell.box("met2", pull[1] - 0.16, qy, 36.4, qy + 0.42)
    cell.via("met2", 35.9, qy, 36.4, qy + 0.42)

    # gate switch, drain down to the LOOPB bar
    switch, _ = cell.mos(36.6, qy, 1.0, 0.15, 1, "pfet", bars=())
    bar = gate_head(cell, [36.6 + SD], 0.15, qy + 1.0, 1)
    cell.box("met1", bar.left, bar.bottom, bar.right, bar.top)
    cell.label("met1", "EN", (bar.left + bar.right) / 2, (bar.bottom + bar.top) / 2)
    cell.box("met1", switch[0] - 0.13, ntap[1], switch[0] + 0.13, qy + 0.1)
    cell.via("met1", switch[1] - 0.16, qy + 0.1, switch[1] + 0.16, qy + 0.9)
    cell.box("met2", switch[1] - 0.16, qy + 0.1, 38.4, qy + 0.9)
    cell.via("met2", 37.9, qy + 0.1, 38.4, qy + 0.9)
    cell.box("met3", 37.9, joint[0], 38.4, qy + 0.9)
    cell.via("met2", 37.9, joint[0], 38.4, joint[1])
    cell.box("met2", 32.8, joint[0], 38.4, joint[1])

    # OTA pair ABBA, XMINEIGHT on the outer fingers and XMINONE on the inner two
    ny, width = 33.2, 4.0
    ota, _ = cell.mos(px, ny, width, length, 4, "nfet_lvt", bars=())
    fingers = [px + SD + k * (length + SD) for k in range(4)]
    inner = gate_head(cell, fingers[1:3], length, ny, -1)
    cell.box("met1", inner.left, ny - 0.8, inner.right, inner.top)
    for x in (fingers[0], fingers[3]):
        gate_head(cell, [x], length, ny + width, 1)
    strap = cell.box("met1", r_top_head.left, ny + width + HEAD_GAP, 21.47, ny + width + 0.66)
    mirror_band, out_band, tail_band = [(ny + a, ny + b) for a, b in bands(width)]
    collect(cell, ota, [0, 4], *mirror_band)
    collect(cell, ota, [2], *out_band)
    collect(cell, ota, [1, 3], *tail_band)

    # r_top from both core rows up to the outer OTA gates and the top of XRPTAT
    r_top = drains["eight", 0]
    cell.box("met3", r_top - 0.25, middle[0], r_top + 0.25, strap.top)
    stack(cell, r_top - 0.25, strap.bottom, r_top + 0.25, strap.top)

    # e_one from the centre emitter through the core rows to the inner OTA gates
    e_one = drains["one", 1]
    cell.box("met3", e_one - 0.25, ay + centres[1], e_one + 0.35, inner.top)
    stack(cell, e_one - 0.25, ny - 0.75, e_one + 0.35, inner.top)

    # ota_mirror and LOOPA down to the load mirror
    strip(cell, loads[0] - 0.25, loads[0] + 0.25, [mirror_band], reach=(qy + 0.05,))
    cell.box("met2", ota[-1], out_band[0], loads[2] + 0.25, out_band[1])
    strip(cell, loads[2] - 0.25, loads[2] + 0.25, [out_band], "LOOPA", qy + 3.0, reach=(qy + 0.05,))

    # OTA tail beside the pair
    tail_columns, tail_bars = cell.mos(25.0, ny, 1.0, 1.0, 1, "nfet", bars=("top",))
    bar = tail_bars["top"]
    cell.box("met1", bar.left, bar.bottom, bar.right, bar.top)
    cell.label("met1", "VBT", (bar.left + bar.right) / 2, (bar.bottom + bar.top) / 2)
    cell.via("met1", tail_columns[1] - 0.13, ny + 0.05, tail_columns[1] + 0.13, ny + 0.95)
    cell.box("met2", tail_columns[1] - 0.13, ny + 0.05, tail_columns[1] + 0.13, tail_band[1])
    cell.box("met2", ota[-1], tail_band[0], tail_columns[1] + 0.13, tail_band[1])

    # p-tap strip to VSS under the NMOS row
    ptap = (30.4, 31.0)
    cell.tap_strip(3.3, ptap[0], right, ptap[1], "ptap")
    cell.box("met1", tail_columns[0] - 0.13, ptap[1], tail_columns[0] + 0.13, ny + 0.1)

    # start-up sense and its diode, su_sense down from the copy on met3 and over the array on met2
    sy = 13.4
    su = (15.6, 16.0)
    track = (19.3, 19.8)
    sense, sense_bars = cell.mos(25.0, sy, 4.0, 0.5, 1, "nfet_lvt", bars=("top",))
    bar = sense_bars["top"]
    cell.box("met1", bar.left, bar.bottom, bar.right, track[1])
    cell.via("met1", bar.left, track[0], bar.right, track[1])
    cell.via("met1", sense[1] - 0.16, su[0], sense[1] + 0.16, su[1])
    diode, diode_bars = cell.mos(34.0, sy, 1.0, 0.5, 1, "nfet_lvt", bars=("top",))
    bar = diode_bars["top"]
    cell.box("met1", bar.left, bar.bottom, diode[1] + 0.13, bar.top)
    cell.box("met1", diode[1] - 0.13, sy + 0.05, diode[1] + 0.13, bar.top)
    cell.box("met1", bar.left, bar.bottom, bar.right, track[1])
    cell.via("met1", bar.left, track[0], bar.right, track[1])
    cell.box("met2", copy[1] - 0.25, track[0], bar.right, track[1])
    cell.via("met2", copy[1] - 0.25, track[0], copy[1] + 0.25, track[1])
    cell.box("met3", copy[1] - 0.25, track[0], copy[1] + 0.25, qy + 0.95)

    # start-up off switch, EN_B down on met3 from the pull-up's gate
    off, off_bars = cell.mos(off_x, sy, 0.5, 0.15, 1, "nfet", bars=("top",))
    bar = off_bars["top"]
    cell.box("met1", bar.left, bar.bottom, bar.right, bar.top + 0.6)
    stack(cell, bar.left, bar.bottom + 0.1, bar.right, bar.top + 0.6)
    cell.box("met3", bar.left, bar.bottom + 0.1, bar.right, qy + 0.9)
    cell.via("met1", off[1] - 0.16, sy + 0.09, off[1] + 0.16, sy + 0.41)
    cell.box("met2", off[1] - 0.16, sy + 0.09, 29.5, sy + 0.41)
    cell.box("met2", 29.1, sy + 0.09, 29.5, su[1])

    # start device, gate up to su and drain up to the LOOPB bar on met3
    start, start_bars = cell.mos(31.0, sy, 0.42, 1.0, 1, "nfet", bars=("top",))
    bar = start_bars["top"]
    cell.box("met1", bar.left, bar.bottom, bar.right, bar.top)
    cell.box("met1", 31.6, bar.bottom, 32.0, su[1])
    cell.via("met1", 31.6, su[0], 32.0, su[1])
    cell.via("met1", start[1] - 0.16, sy + 0.05, start[1] + 0.16, sy + 0.37)
    cell.box("met2", start[1] - 0.16, sy, 33.3, sy + 0.42)
    cell.via("met2", 32.8, sy, 33.3, sy + 0.42)
    cell.box("met3", 32.8, sy, 33.3, joint[1])
    stack(cell, 32.8, joint[0], 33.3, joint[1])

    # su band from the sense drain to the pull-up's met3
    cell.box("met2", sense[1] - 0.16, su[0], 36.4, su[1])
    cell.via("met2", 35.9, su[0], 36.4, su[1])
    cell.box("met3", 35.9, su[0], 36.4, qy + 0.42)

    # p-tap strip under the start-up devices, sources down to it
    cell.tap_strip(24.6, 11.6, right, 12.2, "ptap")
    for column in (sense[0], off[0], start[0], diode[0]):
        cell.box("met1", column - 0.13, 12.2, column + 0.13, sy + 0.1)

    # VSS spine on met2 up the right edge
    cell.box("met2", right - 0.5, vss_rail[0], right, ptap[1])
    for y1, y2 in (vss_rail, (11.6, 12.2), ptap):
        cell.via("met1", right - 0.5, y1, right, y2)
    return cell


BLOCKS["ptat"] = ptat


def write(layout, cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    cell.cell.write(str(folder / f"{cell.cell.name}.gds"))


def main():
    folder = ROOT / "build" / "gds"
    names = sys.argv[1:] or list(BLOCKS)
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        write(layout, BLOCKS[name](layout), folder)


if __name__ == "__main__":
    main()
