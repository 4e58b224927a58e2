"""Layers, rules and drawing helpers shared by the Kensel layout scripts."""

import klayout.db as db

# layers (sky130A.lyp)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LI, MCON, MET1, VIA, MET2, VIA2, MET3 = (
    (93, 44), (94, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20))
TEXT = {DIFF: (65, 6), LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# rules, um
GRID = 0.005
CUT = 0.17            # licon, mcon
CUT_GATE = 0.055      # diffusion contact to gate
GATE_EXT = 0.13       # poly past diffusion
DIFF_EXT = 0.25       # diffusion past gate
POLY_DIFF = 0.075
DIFF_SPACE = 0.27
IMPLANT = 0.125       # nsdm, psdm past diffusion
WELL_P = 0.18         # nwell past p diffusion or n tap
WELL_N = 0.34         # nwell to n diffusion
VIA_CUT, VIA2_CUT = 0.15, 0.20

def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        x1, y1, x2, y2 = (round(v / GRID) * GRID for v in (x1, y1, x2, y2))
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def cut(self, layer, x, y, size=CUT):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def licon(self, x, y, li_dx=0.08, li_dy=0.0):
        self.cut(LICON, x, y)
        self.box(LI, x - CUT / 2 - li_dx, y - CUT / 2 - li_dy, x + CUT / 2 + li_dx, y + CUT / 2 + li_dy)

    def poly_contact(self, x, y, dx=0.08, dy=0.05, li_dx=0.08, li_dy=0.0):
        self.licon(x, y, li_dx, li_dy)
        self.box(POLY, x - CUT / 2 - dx, y - CUT / 2 - dy, x + CUT / 2 + dx, y + CUT / 2 + dy)
        self.box(NPC, x - CUT / 2 - 0.1, y - CUT / 2 - 0.1, x + CUT / 2 + 0.1, y + CUT / 2 + 0.1)

    def mcon(self, x, y, m1_dx=0.06, m1_dy=0.03):
        self.cut(MCON, x, y)
        self.box(MET1, x - CUT / 2 - m1_dx, y - CUT / 2 - m1_dy, x + CUT / 2 + m1_dx, y + CUT / 2 + m1_dy)

    def via(self, x, y, dx=0.085, dy=0.055, m2_dx=0.055, m2_dy=0.085):
        h = VIA_CUT / 2
        self.cut(VIA, x, y, VIA_CUT)
        self.box(MET1, x - h - dx, y - h - dy, x + h + dx, y + h + dy)
        self.box(MET2, x - h - m2_dx, y - h - m2_dy, x + h + m2_dx, y + h + m2_dy)

    def via2(self, x, y, m2_dx=0.085, m2_dy=0.085):
        h = VIA2_CUT / 2
        x, y = snap(x), snap(y)
        self.cut(VIA2, x, y, VIA2_CUT)
        self.box(MET2, x - h - m2_dx, y - h - m2_dy, x + h + m2_dx, y + h + m2_dy)
        self.box(MET3, x - h - 0.065, y - h - 0.065, x + h + 0.065, y + h + 0.065)


def device(d, kind, x0, top, w, l, nf):
    """nf gate fingers across a diffusion from x0 with its top edge at top, the fingers
    joined by a poly bar below. Returns the contact column x's, the bottom edge, the
    bar's centre line, the gate centres and the right end."""
    length = 2 * (0.06 + CUT + CUT_GATE) + nf * l + (nf - 1) * (CUT + 2 * CUT_GATE)
    bottom = top - w
    d.box(DIFF, x0, bottom, x0 + length, top)
    d.box(NSDM if kind == "n" else PSDM, x0 - IMPLANT, bottom - IMPLANT, x0 + length + IMPLANT, top + IMPLANT)
    columns, gates = [], []
    x = x0 + 0.06 + CUT / 2
    for finger in range(nf + 1):
        columns.append(x)
        if finger < nf:
            gates.append(x + CUT / 2 + CUT_GATE)
            x += CUT + 2 * CUT_GATE + l
    count = max(1, int((w - 0.08 - CUT) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34
    cuts = [snap((top + bottom) / 2 - span / 2) + 0.34 * k for k in range(count)]
    for x in columns:
        for y in cuts:
            d.cut(LICON, x, y)
        d.box(LI, x - CUT / 2, cuts[0] - CUT / 2 - 0.08, x + CUT / 2, cuts[-1] + CUT / 2 + 0.08)
    bar = (bottom - GATE_EXT - 0.39, bottom - GATE_EXT)
    for g in gates:
        d.box(POLY, g, bar[0], g + l, top + GATE_EXT)
    d.box(POLY, gates[0], bar[0], gates[-1] + l, bar[1])
    return columns, bottom, snap(sum(bar) / 2), [g + l / 2 for g in gates], x0 + length


def up_reach(w):
    """Height of the upper bar's centre over a diffusion of width w, clear of the middle bar."""
    return max(0.145, 0.40 - w / 2)


def next_top(bottom, w):
    """Top edge of a diffusion of width w under a row whose diffusion ends at bottom."""
    return bottom - 0.745 - up_reach(w)


class Row:
    """One device of the foot: S/D columns go up to a bar above the diffusion or
    join a bar across its middle; the gate is contacted on the poly bar below."""

    def __init__(self, d, kind, x0, top, w, l, nf):
        self.d, self.top = d, top
        self.columns, self.bottom, self.bar_y, self.gates, self.end = device(d, kind, x0, top, w, l, nf)
        self.mid = snap((top + self.bottom) / 2)
        self.up_y = top + up_reach(w)

    def up(self, index, x_to=None):
        """Column index to the bar above the diffusion; returns its x."""
        x = self.columns[index]
        li_column(self.d, x, self.mid, self.up_y + CUT / 2)
        self.d.mcon(x, self.up_y)
        return x

    def middle(self, index):
        x = self.columns[index]
        self.d.mcon(x, self.mid)
        return x

    def gate(self, x):
        self.d.box(POLY, x - CUT / 2 - 0.05, self.bar_y - 0.195, x + CUT / 2 + 0.05, self.bar_y + 0.195)
        self.d.cut(LICON, x, self.bar_y)
        self.d.box(LI, x - CUT / 2 - 0.08, self.bar_y - CUT / 2, x + CUT / 2 + 0.08, self.bar_y + CUT / 2)
        self.d.box(NPC, x - CUT / 2 - 0.1, self.bar_y - CUT / 2 - 0.1, x + CUT / 2 + 0.1, self.bar_y + CUT / 2 + 0.1)
        self.d.mcon(x, self.bar_y, m1_dx=0.03, m1_dy=0.06)
        return x


def rail(d, y, x1, x2, vias=()):
    """A first-metal bar at y from x1 to x2, with vias up to the tracks at vias."""
    xs = [x1, x2, *vias]
    y = snap(y)
    d.box(MET1, min(xs) - CUT / 2 - 0.06, y - 0.13, max(xs) + CUT / 2 + 0.06, y + 0.13)
    for x in vias:
        d.via(snap(x), y)


def li_column(d, x, y1, y2):
    d.box(LI, x - CUT / 2, min(y1, y2), x + CUT / 2, max(y1, y2))
