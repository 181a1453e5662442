#!/usr/bin/env python3
# ==============================================================================
# core.py - layout of the replica bias core
# ==============================================================================

import os
import sys

import gdstk

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN   = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID      = 0.005
SD        = 0.29     # source or drain strip between two gates
ENDCAP    = 0.13
HEAD      = 0.44     # contacted poly end beyond the diffusion
HEAD_CUT  = (0.19, 0.36)
STRIPE    = 0.26     # first metal over a source or drain
TRACK     = 0.30     # second metal track, wide enough for via2
TRUNK     = 0.40
IMPLANT   = 0.125
LVT       = 0.18
NPC_OVER  = 0.10     # nitride poly cut beyond a poly contact on every side (licon.15)

# cut sizes and spacings, and the half sizes of the pads around a lone via
CUTS      = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.20, "via3": 0.20}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via": 0.17, "via2": 0.20, "via3": 0.20}
VIA_PADS  = {
    "via":  [("met1", 0.13, 0.16), ("met2", 0.13, 0.16)],
    "via2": [("met2", 0.15, 0.185), ("met3", 0.25, 0.25)],
    "via3": [("met3", 0.2, 0.25), ("met4", 0.25, 0.25)],
}


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    def cut(self, layer, x, y):
        half = CUTS[layer] / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def cut_row(self, layer, x0, x1, y, vertical=False):
        """Cuts centred in [x0, x1] at y (or along y at x when vertical); returns
        the span that they take along the row."""
        size, space = CUTS[layer], CUT_SPACE[layer]
        count = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        span = count * size + (count - 1) * space
        start = (x0 + x1 - span) / 2 + size / 2
        for k in range(count):
            position = start + k * (size + space)
            if vertical:
                self.cut(layer, y, position)
            else:
                self.cut(layer, position, y)
        return start - size / 2, start + span - size / 2

    def cut_array(self, layer, x0, y0, x1, y1, pitch):
        size = CUTS[layer]
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1 - (columns - 1) * pitch) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch) / 2
        for i in range(columns):
            for j in range(rows):
                self.cut(layer, left + i * pitch, bottom + j * pitch)

    def label(self, layer, net, x0, y0, x1, y1):
        pin_layer, pin_type = PIN[layer]
        text_layer, text_type = LABEL[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=pin_layer, datatype=pin_type))
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=text_layer, texttype=text_type))

    def via(self, cut, x, y):
        """One cut with its pads on the layers below and above."""
        self.cut(cut, x, y)
        for layer, half_x, half_y in VIA_PADS[cut]:
            self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)


# ------------------------------------------------------------------------------
# Second-metal tracks of each net, joined to its third-metal trunk
# ------------------------------------------------------------------------------

class Wiring:
    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = {}     # (net, y) -> x positions of the vias onto it

    def tap(self, net, x, y):
        self.tracks.setdefault((net, snap(y)), []).append(x)

    def draw(self, ends, trunks, extra):
        """ends: net -> x where its tracks end (a trunk or a ring); extra: net -> y spans."""
        spans = {net: list(ys) for net, ys in extra.items()}
        for (net, y), xs in sorted(self.tracks.items()):
            end = ends.get(net)
            left = min(xs) - 0.2
            right = max(xs) + 0.2 if end is None else end + 0.2
            self.drawing.box("met2", left, y - TRACK / 2, right, y + TRACK / 2)
            if net in trunks:
                self.drawing.via("via2", trunks[net], y)
                spans.setdefault(net, []).append(y)
        for net, x in trunks.items():
            self.drawing.box("met3", x - TRUNK / 2, min(spans[net]) - 0.25, x + TRUNK / 2, TOP)


# ------------------------------------------------------------------------------
# Transistor row
# ------------------------------------------------------------------------------
# Gates are vertical. Every source and drain strip carries local interconnect and
# a first metal stripe, with a via onto the track of its net. Gate contacts sit
# on poly heads (or one poly bar) just beyond the diffusion, joined by a local
# interconnect bar, with pads onto a gate track at the same height.

class Row:
    def __init__(self, drawing, wiring, kind, x0, y0, width, fingers, nets, tracks,
                 bars=(), ties=(), diode=None, pads=()):
        self.d, self.wiring = drawing, wiring
        self.kind, self.x0, self.y0, self.width = kind, x0, y0, width
        self.y1 = y0 + width
        self.fingers, self.nets = fingers, nets
        self.tracks = tracks
        self.bars, self.ties, self.diode, self.pads = bars, ties, diode, pads
        self.strips, self.gates = [], []
        x = x0
        for length, _ in fingers:
            self.strips.append(x + SD / 2)
            self.gates.append((x + SD, x + SD + length))
            x += SD + length
        self.strips.append(x + SD / 2)
        self.x1 = x + SD
        assert len(nets) == len(fingers) + 1

    def side_y(self, side, offset):
        # poly contacts keep 0.235 um from p+ diffusion, 0.19 um from n+
        if offset > 0 and self.kind == "p":
            offset += 0.045
        return self.y1 + offset if side == "top" else self.y0 - offset

    def head_sides(self):
        sides = {}
        for side, _, first, last, _ in self.bars:
            for i in range(first, last + 1):
                if self.fingers[i][1] == self.bar_net(side, i):
                    sides.setdefault(i, set()).add(side)
        for i, side, _ in self.ties:
            sides.setdefault(i, set()).add(side)
        return sides

    def bar_net(self, side, i):
        for bar_side, net, first, last, _ in self.bars:
            if bar_side == side and first <= i <= last:
                return net
        return None

    def draw(self):
        d = self.d
        d.box("diff", self.x0, self.y0, self.x1, self.y1)
        implant = "nsdm" if self.kind == "n" else "psdm"
        d.box(implant, self.x0 - IMPLANT, self.y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)
        if self.kind == "p":
            d.box("lvtn", self.gates[0][0] - LVT, self.y0 - LVT, self.gates[-1][1] + LVT, self.y1 + LVT)

        # gates
        heads = self.head_sides()
        for i, (left, right) in enumerate(self.gates):
            sides = heads.get(i, set())
            top = self.side_y("top", HEAD) if "top" in sides else self.y1 + ENDCAP
            bottom = self.side_y("bottom", HEAD) if "bottom" in sides else self.y0 - ENDCAP
            d.box("poly", left, bottom, right, top)

        # sources and drains
        for k, x in enumerate(self.strips):
            d.box("li", x - 0.085, self.y0, x + 0.085, self.y1)
            d.cut_row("licon", self.y0 + 0.12, self.y1 - 0.12, x, vertical=True)
            d.cut_row("mcon", self.y0 + 0.12, self.y1 - 0.12, x, vertical=True)
            bottom, top = self.y0, self.y1
            if self.diode and self.nets[k] == self.diode[0]:
                if self.diode[1] == "top":
                    top = self.side_y("top", 0.425)
                else:
                    bottom = self.side_y("bottom", 0.425)
                d.cut("mcon", x, self.side_y(self.diode[1], 0.275))
            d.box("met1", x - STRIPE / 2, bottom, x + STRIPE / 2, top)
            net = self.nets[k]
            if net in self.tracks:
                y = self.tracks[net]
                d.cut("via", x, y)
                self.wiring.tap(net, x, y)

        # gate bars
        for side, net, first, last, poly_bar in self.bars:
            left, right = self.gates[first][0], self.gates[last][1]
            y_cut = self.side_y(side, 0.275)
            if poly_bar:
                d.box("poly", left, self.side_y(side, 0.09), right, self.side_y(side, HEAD))
                spans = [d.cut_row("licon", left + 0.05, right - 0.05, y_cut)]
                cut_left, cut_right = left + 0.05, right - 0.05
            else:
                members = [i for i in range(first, last + 1) if self.fingers[i][1] == net]
                spans = []
                for i in members:
                    g0, g1 = self.gates[i]
                    spans.append(d.cut_row("licon", g0 + 0.05, g1 - 0.05, y_cut))
                cut_left, cut_right = self.gates[members[0]][0], self.gates[members[-1]][1]
            d.box("li", left - 0.1, self.side_y(side, HEAD_CUT[0]), right + 0.1,
                  self.side_y(side, HEAD_CUT[1]))
            self.npc(side, (cut_left, cut_right), (spans[0][0], spans[-1][1]))

        # gate pads onto the gate tracks
        for side, i in self.pads:
            net = self.bar_net(side, i)
            x = sum(self.gates[i]) / 2
            y = self.side_y(side, 0.275)
            d.box("met1", x - 0.2, self.side_y(side, 0.14), x + 0.2, self.side_y(side, 0.425))
            d.cut("mcon", x, y)
            d.cut("via", x, y)
            self.wiring.tap(net, x, y)

        # dummies tied to the strip beside them
        for i, side, k in self.ties:
            g0, g1 = self.gates[i]
            centre = (g0 + g1) / 2
            strip = self.strips[k]
            low, high = d.cut_row("licon", g0 + 0.05, g1 - 0.05, self.side_y(side, 0.275))
            far = g1 + 0.1 if strip < centre else g0 - 0.1
            d.box("li", strip, self.side_y(side, HEAD_CUT[0]), far, self.side_y(side, HEAD_CUT[1]))
            d.box("li", strip - 0.085, self.side_y(side, 0), strip + 0.085,
                  self.side_y(side, HEAD_CUT[1]))
            self.npc(side, (g0, g1), (low, high))

    def npc(self, side, covered, cuts):
        """Nitride poly cut over a row of gate contacts, whose cuts span `cuts`
        along the row and HEAD_CUT beyond the diffusion: NPC_OVER beyond the
        cuts every way, and along the row at least 0.05 um beyond `covered`."""
        x0 = min(covered[0] - 0.05, cuts[0] - NPC_OVER)
        x1 = max(covered[1] + 0.05, cuts[1] + NPC_OVER)
        self.d.box("npc", x0, self.side_y(side, HEAD_CUT[0] - NPC_OVER), x1,
                   self.side_y(side, HEAD_CUT[1] + NPC_OVER))


# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

def tap_bar(d, kind, x0, y0, x1, y1):
    implant = "psdm" if kind == "p" else "nsdm"
    d.box("tap", x0, y0, x1, y1)
    d.box("li", x0, y0, x1, y1)
    d.box("met1", x0, y0, x1, y1)
    d.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    vertical = y1 - y0 > x1 - x0
    if vertical:
        d.cut_row("licon", y0 + 0.5, y1 - 0.5, (x0 + x1) / 2, vertical=True)
        d.cut_row("mcon", y0 + 0.5, y1 - 0.5, (x0 + x1) / 2, vertical=True)
    else:
        d.cut_row("licon", x0 + 0.5, x1 - 0.5, (y0 + y1) / 2)
        d.cut_row("mcon", x0 + 0.5, x1 - 0.5, (y0 + y1) / 2)


def ring(d, kind, x0, y0, x1, y1, width=0.34):
    tap_bar(d, kind, x0, y0, x1, y0 + width)
    tap_bar(d, kind, x0, y1 - width, x1, y1)
    tap_bar(d, kind, x0, y0, x0 + width, y1)
    tap_bar(d, kind, x1 - width, y0, x1, y1)


# ------------------------------------------------------------------------------
# Miller capacitor and nulling resistor
# ------------------------------------------------------------------------------

RES_WIDTH   = 1.0
RES_LENGTH  = 17.87
RES_HEAD    = 2.08     # contact end, licon slot of 2 um plus margin
RES_SLOT    = (0.19, 2.0)


def resistor(d, x0, yc):
    """One horizontal res_high_po segment; returns the centres of its two heads."""
    half = RES_WIDTH / 2
    x1 = x0 + 2 * RES_HEAD + RES_LENGTH
    d.box("poly", x0, yc - half, x1, yc + half)
    d.box("polyres", x0 + RES_HEAD, yc - half, x1 - RES_HEAD, yc + half)
    d.box("npc", x0 - 0.095, yc - half - 0.095, x1 + 0.095, yc + half + 0.095)
    for start, stop in ((x0, x0 + RES_HEAD + 0.08), (x1 - RES_HEAD - 0.08, x1)):
        d.box("li", start, yc - half, stop, yc + half)
        d.box("met1", start + 0.03, yc - half + 0.05, stop - 0.03, yc + half - 0.05)
    for slot_y in (yc - 0.185, yc + 0.185):
        for start in (x0 + 0.08, x1 - RES_HEAD):
            d.box("licon", start, slot_y - RES_SLOT[0] / 2, start + RES_SLOT[1],
                  slot_y + RES_SLOT[0] / 2)
    for start in (x0 + 0.08, x1 - RES_HEAD):
        for slot_y in (yc - 0.18, yc + 0.18):
            d.cut_row("mcon", start, start + RES_SLOT[1], slot_y)
    return (x0 + RES_HEAD / 2, yc), (x1 - RES_HEAD / 2, yc)


CAP_SIDE = 20.5


def capacitor(d, x0, y0):
    """MIM capacitor: met3 bottom plate, capm top plate contacted to met4."""
    x1, y1 = x0 + CAP_SIDE, y0 + CAP_SIDE
    d.box("capm", x0, y0, x1, y1)
    d.box("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    d.box("met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)
    d.cut_array("via3", x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3, 0.8)
    return x1, y1


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
# Rows from the bottom: NMOS mirror, input pair, tails with the replica's input
# device, then in one n-well the two PMOS mirrors and the replica loads. The
# third-metal trunks and the ports are on the right, the side that faces the
# ring, and the replica's devices sit at the right ends of their rows.

RIGHT     = 49.5      # right edge of every row
TRUNKS    = ["vdd", "d1", "d2", "d6", "vbp", "tail", "vlow", "vbn", "vfloor", "en", "fb", "vref"]
TRUNK_X0  = 52.2
PITCH     = 0.8
TOP       = 40.6      # trunks run up to the ports along the top
OUTER     = (0.0, 0.0, 62.54, 41.34)
WELL_RING = (28.36, 22.6, 50.84, 40.14)
PORTS     = ["vdd", "vref", "fb", "vbn", "vfloor", "en", "vbp", "vlow"]


def row_width(lengths):
    return sum(lengths) + SD * (len(lengths) + 1)


def draw_core():
    d = Drawing("core")
    wiring = Wiring(d)
    rows = []

    # nmos mirror: M7 (d6 diode) and M8 (out), AABBBBAA of 8 um fingers, dummies
    mirror = [(4, "vss")] + [(4, "d6")] * 8 + [(4, "vss")]
    nets = ["vss", "vss", "d6", "vss", "vbp", "vss", "vbp", "vss", "d6", "vss", "vss"]
    x0 = RIGHT - row_width([f[0] for f in mirror])
    rows.append(Row(d, wiring, "n", x0, 2.0, 8, mirror, nets,
                    tracks={"vss": 3.0, "d6": 6.0, "vbp": 9.0},
                    bars=[("top", "d6", 1, 8, True)],
                    ties=[(0, "bottom", 0), (9, "bottom", 10)],
                    diode=("d6", "top")))

    # input pair: M1 (fb, drain d1) and M2 (vref, drain d2), AABBBBAA of 2 um
    # fingers on one diffusion, dummies tied to the tail at both ends
    pair = [(1, "tail"), (1, "fb"), (1, "fb"), (1, "vref"), (1, "vref"),
            (1, "vref"), (1, "vref"), (1, "fb"), (1, "fb"), (1, "tail")]
    nets = ["tail", "tail", "d1", "tail", "d2", "tail", "d2", "tail", "d1", "tail", "tail"]
    x0 = RIGHT - row_width([f[0] for f in pair])
    rows.append(Row(d, wiring, "n", x0, 11.4, 2, pair, nets,
                    tracks={"tail": 11.8, "d1": 12.4, "d2": 13.0},
                    bars=[("bottom", "fb", 1, 8, False), ("top", "vref", 3, 6, False)],
                    ties=[(0, "top", 0), (9, "top", 10)],
                    pads=[("bottom", 1), ("bottom", 8), ("top", 4)]))

    # tails: M9a (vbn), M9b (vfloor, 8 fingers), replica M7 (vbn, 7 fingers)
    tails = [(1, "vbn")] + [(1, "vfloor")] * 8 + [(1, "vbn")] * 7
    nets = ["tail", "vss"] + ["tail", "vss"] * 4 + ["rtail", "vss"] * 3 + ["rtail"]
    replica_width = row_width([0.15, 0.15])
    x0 = RIGHT - replica_width - 1.0 - row_width([f[0] for f in tails])
    rows.append(Row(d, wiring, "n", x0, 14.9, 3, tails, nets,
                    tracks={"tail": 15.4, "vss": 16.4, "rtail": 17.4},
                    bars=[("top", "vbn", 0, 15, False), ("bottom", "vfloor", 1, 8, False)],
                    pads=[("top", 0), ("top", 15), ("bottom", 1), ("bottom", 8)]))

    # replica input device, gate at vdd
    rows.append(Row(d, wiring, "n", RIGHT - replica_width, 14.9, 6,
                    [(0.15, "vdd"), (0.15, "vdd")], ["rtail", "vlow", "rtail"],
                    tracks={"rtail": 17.4, "vlow": 19.5},
                    bars=[("top", "vdd", 0, 1, True)],
                    pads=[("top", 0)]))

    # pmos mirrors: M5 and M3 (gate d1), M6 and M4 (gate d2), BABAB of
    # 4 um finger pairs, dummies tied to vdd
    for y0, diode, out, tracks in ((24.4, "d1", "vbp", {"vdd": 24.9, "vbp": 26.4, "d1": 27.9}),
                                   (29.8, "d2", "d6", {"vdd": 30.3, "d6": 31.8, "d2": 33.3})):
        fingers = [(1.5, "vdd")] + [(1.5, diode)] * 2 + [(1, diode)] * 2 + [(1.5, diode)] * 2 \
            + [(1, diode)] * 2 + [(1.5, diode)] * 2 + [(1.5, "vdd")]
        nets = ["vdd", "vdd", out, "vdd", diode, "vdd", out, "vdd", diode, "vdd", out, "vdd", "vdd"]
        x0 = RIGHT - row_width([f[0] for f in fingers])
        rows.append(Row(d, wiring, "p", x0, y0, 4, fingers, nets, tracks=tracks,
                        bars=[("bottom", diode, 1, 10, True)],
                        ties=[(0, "top", 0), (11, "top", 12)],
                        diode=(diode, "bottom")))

    # disable pull-up M10 and replica loads M4 (vbp) and M3 (diode)
    y0 = 35.3
    loads_x = RIGHT - row_width([0.5]) * 3 - 1.8
    pullup = Row(d, wiring, "p", loads_x, y0, 1, [(0.5, "en")], ["vdd", "vbp"],
                 tracks={"vdd": y0 + 0.2, "vbp": y0 + 0.8},
                 bars=[("bottom", "en", 0, 0, False)], pads=[("bottom", 0)])
    biased = Row(d, wiring, "p", pullup.x1 + 1.0, y0, 3, [(0.5, "vbp")], ["vdd", "vlow"],
                 tracks={"vdd": y0 + 0.2, "vlow": y0 + 2.0},
                 bars=[("top", "vbp", 0, 0, False)], pads=[("top", 0)])
    diode_load = Row(d, wiring, "p", biased.x1 + 0.8, y0, 1, [(0.5, "vlow")], ["vlow", "vdd"],
                     tracks={"vdd": y0 + 0.2}, ties=[(0, "top", 0)])
    rows += [pullup, biased, diode_load]
    for row in rows:
        row.draw()

    # replica loads share their drain over a first-metal jumper
    d.box("met1", biased.strips[1], y0 + 0.4, diode_load.strips[0], y0 + 0.6)

    # wells and rings
    wx0, wy0, wx1, wy1 = WELL_RING
    d.box("nwell", wx0 - 0.18, wy0 - 0.18, wx1 + 0.18, wy1 + 0.18)
    ring(d, "n", *WELL_RING)
    ring(d, "p", *OUTER)

    # substrate strips beside and above the tails, within the latch-up
    # distance of the middle rows, tied to the vss track of the tail row
    tails_row = rows[2]
    strip_x = tails_row.x0 - 1.5
    tap_bar(d, "p", strip_x - 0.17, 12.0, strip_x + 0.17, 20.34)
    tap_bar(d, "p", strip_x - 0.17, 20.0, tails_row.x1, 20.34)
    d.cut("via", strip_x, tails_row.tracks["vss"])
    wiring.tap("vss", strip_x, tails_row.tracks["vss"])

    # supply tracks onto the rings
    for net, y in wiring.tracks:
        if net == "vdd" and wy0 < y < wy1:
            d.cut("via", wx1 - 0.17, y)
        if net == "vss":
            d.cut("via", OUTER[2] - 0.17, y)

    # capacitor and resistor
    cap_x, cap_y = 1.8, 19.0
    capacitor(d, cap_x, cap_y)
    heads = [resistor(d, 1.5, yc) for yc in (17.0, 15.0, 13.0)]
    res_right = 1.5 + 2 * RES_HEAD + RES_LENGTH
    d.box("rpm", 1.3, 13.0 - 0.7, res_right + 0.2, 17.0 + 0.7)
    d.box("psdm", 1.2, 13.0 - 0.8, res_right + 0.3, 17.0 + 0.8)
    (mid_x, mid_y), _ = heads[0]
    _, (low_x, low_y) = heads[2]
    half, head_x = RES_WIDTH / 2, RES_HEAD + 0.08

    # series links between the segments
    d.box("li", res_right - head_x, 15.0 - half, res_right, 17.0 + half)
    d.box("li", 1.5, 13.0 - half, 1.5 + head_x, 15.0 + half)

    # mid: resistor head up to the bottom plate
    d.via("via", mid_x, mid_y)
    d.via("via2", mid_x, mid_y)
    d.box("met3", mid_x - 0.5, mid_y - 0.25, mid_x + 0.5, cap_y)

    # vlow: resistor head up to fourth metal, across to its trunk
    trunks = {net: TRUNK_X0 + k * PITCH for k, net in enumerate(TRUNKS)}
    for cut in ("via", "via2", "via3"):
        d.via(cut, low_x, low_y)
    d.box("met4", low_x - 0.3, low_y - 0.3, trunks["vlow"] + 0.3, low_y + 0.3)
    d.via("via3", trunks["vlow"], low_y)

    # vbp: top plate across to its trunk
    strap_y = 35.0
    d.box("met4", cap_x + CAP_SIDE - 1.0, strap_y - 0.3, trunks["vbp"] + 0.3, strap_y + 0.3)
    d.via("via3", trunks["vbp"], strap_y)

    # tracks and trunks
    ends = dict(trunks)
    ends["vss"] = OUTER[2] - 0.2
    wiring.draw(ends, trunks, {"vlow": [low_y], "vbp": [strap_y]})

    # ports
    for net in PORTS:
        x = trunks[net]
        d.label("met3", net, x - TRUNK / 2, TOP - 0.4, x + TRUNK / 2, TOP)
    d.label("met1", "vss", 1.0, OUTER[1], 3.0, OUTER[1] + 0.34)
    return d.cell


def main(argv):
    out = argv[1] if len(argv) > 1 else os.path.join("build", "gds", "core.gds")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    library.add(draw_core())
    library.write_gds(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
