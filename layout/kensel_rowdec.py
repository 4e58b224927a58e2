#!/usr/bin/env python3
"""Draws the Kensel row decoder, kensel_rowdec, into build/layout/kensel_rowdec.gds.

The row drivers sit at the rows' 1.60 um pitch, mirrored in pairs as the cells are. Below them
the predecoders, WLEN gates and group supply drivers lie in three bands: pfets, nfets, and pfets
whose gates run on from the nfets above. Each group has a slice of the bands, and the slices of
groups 1 and 3 are mirrored so that each pair shares a column.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (  # noqa: E402
    CUT, DIFF, LI, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM, TAP, Drawing, snap)
from kensel_column import CELL_H, ROWS, WL_RAIL  # noqa: E402

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/kensel_rowdec.gds")

GROUPS = 4
END = 0.285           # diffusion past the outer gate of a chain: contact and its spacings
COLUMN = 0.28         # contacted column between two gates
JOG = 0.35            # column where the diffusion changes height
SINGLES = {"n": 0.33, "p": 0.30}   # column between two gates contacted one by one
LENGTH = {"n": 0.15, "p": 0.18}    # every pfet is at l=0.18
TRACK_W = 0.26


class Chain:
    """Gates side by side across one diffusion. items alternate columns and gates: a column is
    its net (None: not contacted) or (net, width); a gate is (net, w, side, pad_y), where side is
    "below" or "above" for a contact on that side and "through" for poly that runs on to pad_y
    without a contact. Neighbouring gates of one net and side share one poly bar."""

    def __init__(self, d, kind, x0, edge, align, items):
        self.d, self.kind = d, kind
        l = LENGTH[kind]
        columns, gates = items[::2], items[1::2]
        self.gates = [dict(net=g[0], w=g[1], side=g[2], pad_y=g[3]) for g in gates]
        heights = [g["w"] for g in self.gates]
        nets, widths = [], []
        for j, column in enumerate(columns):
            net, width = column if isinstance(column, tuple) else (column, None)
            if width is None:
                if j in (0, len(columns) - 1):
                    width = END
                elif heights[j - 1] != heights[j]:
                    width = JOG
                else:
                    width = COLUMN
            nets.append(net)
            widths.append(width)
        self.nets = nets

        def span(w):
            return (edge, edge + w) if align == "bottom" else (edge - w, edge)

        # gate positions
        x, self.gate_x = x0 + widths[0], []
        for j, g in enumerate(self.gates):
            self.gate_x.append(x)
            x += l + widths[j + 1]
        self.end = snap(x)
        self.x0 = x0

        # diffusion: a box per gate, wide to both neighbouring columns unless the other gate is
        # shorter, when it stops 0.25 past this gate so that the shorter gate's poly keeps clear
        for i, g in enumerate(self.gates):
            left, right = widths[i], widths[i + 1]
            if 0 < i and heights[i - 1] < g["w"]:
                left = 0.25
            if i < len(self.gates) - 1 and heights[i + 1] < g["w"]:
                right = 0.25
            y1, y2 = span(g["w"])
            d.box(DIFF, self.gate_x[i] - left, y1, self.gate_x[i] + l + right, y2)
        self.bottom = min(span(w)[0] for w in heights)
        self.top = max(span(w)[1] for w in heights)

        # contacts
        self.col_x, self.col_li = [], []
        for j, net in enumerate(nets):
            if j == 0:
                cx = self.gate_x[0] - widths[0] + 0.06 + CUT / 2
            elif j == len(nets) - 1:
                cx = self.gate_x[-1] + l + widths[-1] - 0.06 - CUT / 2
            else:
                cx = self.gate_x[j - 1] + l + widths[j] / 2
            cx = snap(cx)
            self.col_x.append(cx)
            near = [heights[k] for k in (j - 1, j) if 0 <= k < len(heights)]
            y1, y2 = span(min(near))
            if net is None:
                self.col_li.append(None)
                continue
            h = y2 - y1
            count = max(1, int((h - 0.08 - CUT) / 0.34 + 1e-6) + 1)
            first = snap((y1 + y2) / 2 - (count - 1) * 0.17)
            cuts = [snap(first + 0.34 * k) for k in range(count)]
            for cy in cuts:
                d.cut(LICON, cx, cy)
            li = [cuts[0] - CUT / 2 - 0.08, cuts[-1] + CUT / 2 + 0.08]
            d.box(LI, cx - CUT / 2, li[0], cx + CUT / 2, li[1])
            self.col_li.append(li)

        # gates and their contacts
        self.pads = []
        i = 0
        while i < len(self.gates):
            g = self.gates[i]
            k = i
            while (k + 1 < len(self.gates) and g["side"] != "through"
                   and (self.gates[k + 1]["net"], self.gates[k + 1]["side"], self.gates[k + 1]["pad_y"])
                   == (g["net"], g["side"], g["pad_y"])):
                k += 1
            for m in range(i, k + 1):
                y1, y2 = span(self.gates[m]["w"])
                gx = self.gate_x[m]
                if g["side"] == "below":
                    d.box(POLY, gx, g["pad_y"], gx + l, y2 + 0.13)
                elif g["side"] == "above":
                    d.box(POLY, gx, y1 - 0.13, gx + l, g["pad_y"])
                else:
                    reach = g["pad_y"]
                    d.box(POLY, gx, min(reach, y1 - 0.13), gx + l, max(reach, y2 + 0.13))
            if g["side"] != "through":
                x1, x2 = self.gate_x[i], self.gate_x[k] + l
                cx, cy = snap((x1 + x2) / 2), g["pad_y"]
                y1, y2 = span(g["w"])
                near = y1 - 0.075 if g["side"] == "below" else y2 + 0.075
                if k > i:
                    far = cy - 0.135 if g["side"] == "below" else cy + 0.135
                    d.box(POLY, x1, near, x2, far)
                    d.box(LI, cx - CUT / 2 - 0.08, cy - CUT / 2, cx + CUT / 2 + 0.08, cy + CUT / 2)
                else:
                    d.box(POLY, cx - 0.135, cy - 0.165, cx + 0.135, cy + 0.165)
                    d.box(LI, cx - CUT / 2, cy - CUT / 2 - 0.08, cx + CUT / 2, cy + CUT / 2 + 0.08)
                d.cut(LICON, cx, cy)
                d.box(NPC, cx - CUT / 2 - 0.1, cy - CUT / 2 - 0.1, cx + CUT / 2 + 0.1, cy + CUT / 2 + 0.1)
                self.pads.append(dict(net=g["net"], x=cx, y=cy, x1=x1, x2=x2, wide=k > i, first=i, last=k))
            i = k + 1

        implant = NSDM if kind == "n" else PSDM
        d.box(implant, x0 - 0.125, self.bottom - 0.125, self.end + 0.125, self.top + 0.125)

    def pad(self, gate):
        """The contact of the bar that holds gate number gate."""
        return next(p for p in self.pads if p["first"] <= gate <= p["last"])

    def contacts(self, pad, xs):
        """More contacts along a wide pad's bar, with li and first metal joining them."""
        d, y = self.d, pad["y"]
        for x in xs:
            d.cut(LICON, x, y)
            d.cut(MCON, x, y)
            d.box(NPC, x - CUT / 2 - 0.1, y - CUT / 2 - 0.1, x + CUT / 2 + 0.1, y + CUT / 2 + 0.1)
        d.cut(MCON, pad["x"], y)
        xs = list(xs) + [pad["x"]]
        d.box(LI, min(xs) - CUT / 2 - 0.08, y - CUT / 2, max(xs) + CUT / 2 + 0.08, y + CUT / 2)
        rail(d, y, min(xs), max(xs))

    def columns(self, net):
        return [j for j, n in enumerate(self.nets) if n == net]

    def reach(self, j, y):
        """Stretches column j's li to cover a contact at y; returns its x."""
        x, (y1, y2) = self.col_x[j], self.col_li[j]
        lo, hi = min(y1, y - CUT / 2), max(y2, y + CUT / 2)
        if (lo, hi) != (y1, y2):
            self.d.box(LI, x - CUT / 2, lo, x + CUT / 2, hi)
            self.col_li[j] = [lo, hi]
        return x


def mcon(d, x, y):
    d.cut(MCON, x, y)
    d.box(MET1, x - CUT / 2 - 0.06, y - CUT / 2 - 0.03, x + CUT / 2 + 0.06, y + CUT / 2 + 0.03)


def via(d, x, y, tall=False):
    """First via, its second-metal pad tall and its first-metal pad wide, or tall too where
    lanes run side by side."""
    d.via(snap(x), snap(y), dx=0.055 if tall else 0.085, dy=0.085 if tall else 0.055, m2_dx=0.055, m2_dy=0.085)


def via2(d, x, y):
    d.via2(x, y, m2_dx=0.04)


def rail(d, y, x1, x2):
    d.box(MET1, min(x1, x2) - CUT / 2 - 0.06, y - CUT / 2 - 0.03, max(x1, x2) + CUT / 2 + 0.06, y + CUT / 2 + 0.03)


def join(d, chain, net, y, extra=()):
    """First-metal rail at y over every column of net in chain, out to the x's in extra."""
    xs = [chain.reach(j, y) for j in chain.columns(net)]
    for x in xs:
        d.cut(MCON, x, y)
    rail(d, y, min(xs + list(extra)), max(xs + list(extra)))
    return xs


def lane(d, x, y1, y2):
    d.box(MET2, x - TRACK_W / 2, min(y1, y2), x + TRACK_W / 2, max(y1, y2))


def tap_strip(d, kind, x1, x2, y1, y2, contacts):
    """A tap from y1 to y2 with li over it, contacted at the y's in contacts."""
    d.box(TAP, x1, y1, x2, y2)
    d.box(NSDM if kind == "n" else PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cx = snap((x1 + x2) / 2)
    for cy in contacts:
        d.cut(LICON, cx, cy)
    d.box(LI, cx - CUT / 2, min(contacts) - CUT / 2 - 0.08, cx + CUT / 2, max(contacts) + CUT / 2 + 0.08)
    return cx


# row driver, in the row's own y (its mirrored neighbours face y = 0 and y = 1.6)
TAP_W = 0.26
PTAP = (-0.92, -0.66)         # VSS strip beside the array
NH_RIGHT = PTAP[0] - 0.27
NL_RIGHT = NH_RIGHT - 1.15 - 0.27
P_RIGHT = NL_RIGHT - 2.44 - 0.52
P_LEFT = P_RIGHT - 3.51
NTAP = (P_LEFT - 0.27 - TAP_W, P_LEFT - 0.27)
ROW_WELL = (NTAP[0] - 0.18, P_RIGHT + 0.18)
RISER_X = snap(NH_RIGHT - 1.0)  # WL up to the third metal beside the array, clear of the PLENB bar
TOP = 0.985                   # diffusion tops
RAIL_A, RAIL_B = 0.405, 0.795
GATE_Y = 1.305                # gate contacts, 0.32 from the p diffusion
TAP_TOP = 26.2
PLENB_CONTACTS = [snap(P_LEFT + dx) for dx in (0.6, 1.75, 2.9)]   # on the PLENB bar
HIGH_LINE = 0.35              # third-metal line from a PHB track to the holding gates
VDD_X, VSS_X = snap(sum(NTAP) / 2), snap(sum(PTAP) / 2)
# tracks moved from where they rise. A PHSUPPLY track must meet the row pfets' source rail. A
# PLENB track wants short row straps and no switching neighbour, because PLENB falls as WLEN
# rises, so PLENB0 jogs over on the third metal above the WLEN bus.
MOVED = {"PHSUPPLY2": -10.1, "PLENB0": -7.3, "PHSUPPLY3": -6.4}
JOGS = {"PLENB0": -0.6}


def row_driver(layout):
    """One row: pfet from PHSUPPLY, WL pull-down and holding nfet, WL out on the third metal."""
    cell = layout.create_cell("kensel_rowdec_row")
    d = Drawing(layout, cell)
    bar = (TOP + 0.075, TOP + 0.275)
    p_items = ["PHSUPPLY"]
    for k in range(7):
        p_items += [("PLENB", 0.715, "through", bar[1]), "WL" if k % 2 == 0 else "PHSUPPLY"]
    p = Chain(d, "p", P_LEFT, TOP, "top", p_items)
    nl_items = ["WL"]
    for k in range(5):
        nl_items += [("PLENB", 0.55, "through", bar[1]), "VSS" if k % 2 == 0 else "WL"]
    nl = Chain(d, "n", NL_RIGHT - 2.44, TOP, "top", nl_items)
    nh = Chain(d, "n", NH_RIGHT - 1.15, TOP, "top",
               ["VSS", ("PHB", 0.42, "above", GATE_Y), "WL", ("PHB", 0.42, "above", GATE_Y), "VSS"])
    assert abs(p.end - P_RIGHT) < 1e-6 and abs(nl.end - NL_RIGHT) < 1e-6 and abs(nh.end - NH_RIGHT) < 1e-6

    # one narrow PLENB bar across both, widened only at its contacts and joined over the pfet on
    # li, so that it keeps clear of the mirrored row's bar: the bars of a pair switch in turn
    d.box(POLY, p.gate_x[0], bar[0], nl.gate_x[-1] + LENGTH["n"], bar[1])
    xs = PLENB_CONTACTS
    for x in xs:
        d.cut(LICON, x, GATE_Y)
        d.box(POLY, x - CUT / 2 - 0.08, GATE_Y - CUT / 2 - 0.05, x + CUT / 2 + 0.08, GATE_Y + CUT / 2 + 0.05)
    d.box(LI, xs[0] - CUT / 2 - 0.08, GATE_Y - CUT / 2, xs[-1] + CUT / 2 + 0.08, GATE_Y + CUT / 2)
    d.box(NPC, P_LEFT + 0.2, 1.12, NL_RIGHT - 0.2, CELL_H)
    d.box(NPC, nh.pads[0]["x"] - 0.185, 1.12, nh.pads[0]["x"] + 0.185, CELL_H)

    # sources and WL
    join(d, p, "PHSUPPLY", RAIL_A, [P_LEFT])
    join(d, nl, "VSS", RAIL_A, [VSS_X])
    join(d, nh, "VSS", RAIL_A)
    d.cut(MCON, VSS_X, RAIL_A)
    via(d, VSS_X, RAIL_A)
    xs = join(d, p, "WL", RAIL_B) + join(d, nl, "WL", RAIL_B) + join(d, nh, "WL", RAIL_B)
    rail(d, RAIL_B, min(xs), max(xs))
    via(d, RISER_X, RAIL_B)
    wl = sum(WL_RAIL) / 2
    d.box(MET2, RISER_X - 0.13, RAIL_B, RISER_X + 0.13, wl)
    via2(d, RISER_X, wl)
    d.box(MET3, RISER_X - 0.165, WL_RAIL[0], 0, WL_RAIL[1])

    # holding gates from the third-metal line below them
    hx = nh.pads[0]["x"]
    d.cut(MCON, hx, GATE_Y)
    rail(d, GATE_Y, nh.pads[0]["x1"], nh.pads[0]["x2"])
    via(d, hx, GATE_Y)
    d.box(MET2, hx - 0.13, HIGH_LINE, hx + 0.13, GATE_Y)
    via2(d, hx, HIGH_LINE)

    # implants and well, to the edges so that mirrored neighbours merge
    d.box(PSDM, P_LEFT - 0.125, 0, P_RIGHT + 0.125, TOP + 0.125)
    d.box(NSDM, nl.x0 - 0.125, 0, NH_RIGHT + 0.125, TOP + 0.125)
    return cell, p, nl, nh


def row_y(row, y):
    """The decoder's y of row-local y in row."""
    return row * CELL_H + (CELL_H - y if row % 2 else y)


def rows(d, cell, tracks, holding_x):
    """The 16 rows, each joined to its group's PHSUPPLY and PHB tracks and its PLENB track."""
    for row in range(ROWS):
        mirrored = row % 2 == 1
        trans = db.DCplxTrans(1, 0, mirrored, db.DVector(0, (row + mirrored) * CELL_H))
        d.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        group, low = row // 4, row % 4
        x = tracks[f"PHSUPPLY{group}"]
        y = row_y(row, RAIL_A)
        rail(d, y, x, P_LEFT)
        via(d, x, y)
        x = tracks[f"PLENB{low}"]
        y = row_y(row, GATE_Y)
        contact = min(PLENB_CONTACTS, key=lambda c: abs(c - x))
        d.cut(MCON, contact, y)
        rail(d, y, x, contact)
        via(d, x, y)
        x = tracks[f"PHB{group}"]
        y = row_y(row, HIGH_LINE)
        d.box(MET3, min(x, holding_x) - LINE, y - LINE, max(x, holding_x) + LINE, y + LINE)
        via2(d, x, y)
        d.label(MET3, f"WL{row}", -0.25, row_y(row, sum(WL_RAIL) / 2))


# predecode bands below the rows
S1_TOP = -0.2
SUPPLY_W, ENABLE_W = 2.5, 2.25
SUPPLY_PAD = S1_TOP - SUPPLY_W - 0.32   # PHB bars under the supply pfets
S2_BOT = -5.0
S3_TOP = -5.88
CMOS_PAD = -5.425             # gate contacts shared by the n and p bands
EN_PAD = S2_BOT - 0.28        # WLEN bars under the enable nfets
HIGH_PAD = S2_BOT + 1.0 + 0.28   # PHB bars above the supply nfets
PL_BAR = (-5.775, -5.625)     # joins the two PL gates of an enable gate under its WLEN gates
R1 = {"VDD": -0.55, "PHSUPPLY": -1.1, "PLENB": -1.65}
R2 = {"VSS": -4.75, "out": -4.3}
MID = -3.8                    # joins the middles of each enable pull-down
R3 = {"out": -6.2, "VDD": -6.65}
BUS = {"A4": -7.05, "A5": -6.42, "A2": -5.79, "A3": -5.16, "A4B": -4.53, "A2B": -3.9, "A3B": -3.27,
       "A5B": -2.64, "WLEN": -2.0}
LINE = 0.165                  # third-metal lines as tall as their via pads
NAND_IN = [("A4B", "A5B"), ("A4", "A5B"), ("A4B", "A5"), ("A4", "A5")]
NOR_IN = [("A2", "A3"), ("A2B", "A3"), ("A2", "A3B"), ("A2B", "A3B")]
BOTTOM = -7.25


def supply_items(g):
    """Group g's supply pfet and WLEN gate, left to right: VDD at both ends."""
    items = ["VDD"]
    for k in range(8):
        items += [(f"PHB{g}", SUPPLY_W, "below", SUPPLY_PAD), f"PHSUPPLY{g}" if k % 2 == 0 else "VDD"]
    pad = S1_TOP - ENABLE_W - 0.32
    return items + [("WLEN", ENABLE_W, "below", pad), f"PLENB{g}", ("WLEN", ENABLE_W, "below", pad), "VDD"]


def n_items(g):
    """Group g's nfets, left to right: PHB NAND2, supply pull-down, WLEN gate, PL NOR2 (input B
    first, so that the pfets of a pair's NOR2s share VDD)."""
    nand_a, nand_b = NAND_IN[g]
    nor_a, nor_b = NOR_IN[g]
    return [f"PHB{g}", (nand_a, 1.0, "below", CMOS_PAD), (None, SINGLES["n"]), (nand_b, 1.0, "below", CMOS_PAD),
            "VSS",
            (f"PHB{g}", 1.0, "above", HIGH_PAD), f"PHSUPPLY{g}", (f"PHB{g}", 1.0, "above", HIGH_PAD), "VSS",
            (f"PL{g}", 1.5, "through", sum(PL_BAR) / 2), f"MID{g}", ("WLEN", 1.5, "below", EN_PAD), f"PLENB{g}",
            ("WLEN", 1.5, "below", EN_PAD), f"MID{g}", (f"PL{g}", 1.5, "below", CMOS_PAD), "VSS",
            (nor_b, 0.42, "below", CMOS_PAD), (f"PL{g}", SINGLES["n"]), (nor_a, 0.42, "below", CMOS_PAD), "VSS"]


def reverse(items):
    return items[::-1]


def pair(first, second, width=None):
    """Two slices' items, the second mirrored, sharing the column between them."""
    middle = first[-1] if width is None else (first[-1], width)
    return first[:-1] + [middle] + reverse(second)[1:]


def under(d, s2, gate, items):
    """A chain of the third band whose first gate runs on from gate of the n chain s2."""
    x0 = snap(s2.gate_x[gate] + LENGTH["n"] / 2 - LENGTH["p"] / 2 - END)
    return Chain(d, "p", x0, S3_TOP, "top", items)


def drop(d, x, y, net, buses):
    """A via up to the third-metal bus of net from a lane at x."""
    via2(d, x, BUS[net])
    lane(d, x, y, BUS[net])
    buses.setdefault(net, []).append(x)


def stub(d, chain, column, y, x):
    """Column's li up to a contact at y, first metal out to a via at x."""
    cx = chain.reach(column, y)
    d.cut(MCON, cx, y)
    rail(d, y, cx, x)
    via(d, x, y, tall=True)


def gate_via(d, pad):
    """A gate contact up to a lane."""
    d.cut(MCON, pad["x"], pad["y"])
    if pad["wide"]:
        rail(d, pad["y"], pad["x"], pad["x"])
    else:
        x, y = pad["x"], pad["y"]
        d.box(MET1, x - CUT / 2 - 0.03, y - CUT / 2 - 0.06, x + CUT / 2 + 0.03, y + CUT / 2 + 0.06)
    via(d, pad["x"], pad["y"], tall=True)


X_PAIRS = (-20.7, -10.7)      # left ends of the two nfet chains, groups 0-1 and 2-3
S1_OFFSET = 4.355             # from a pair's pfet chain to the PL contact of its first slice


def predecode(d):
    """The predecoders, WLEN gates and group supply drivers. Returns where each group's PHB,
    PHSUPPLY and PLENB rise towards the rows, the contacts on each bus, and the bands' ends."""
    rises, buses, ends = {}, {}, {"S1": [], "S3": []}
    for k, x0 in enumerate(X_PAIRS):
        s2 = Chain(d, "n", x0, S2_BOT, "bottom", pair(n_items(2 * k), n_items(2 * k + 1), SINGLES["n"]))
        s1 = Chain(d, "p", snap(s2.pad(7)["x"] - S1_OFFSET), S1_TOP, "top",
                   pair(supply_items(2 * k), supply_items(2 * k + 1)))
        ends["S1"] += [s1.x0, s1.end]
        join(d, s1, "VDD", R1["VDD"])
        join(d, s2, "VSS", R2["VSS"])
        for m in range(2):
            g = 2 * k + m

            def gi(j):
                return j if m == 0 else 19 - j

            def ci(j):
                return j if m == 0 else 20 - j

            out = -1 if m == 0 else 1          # away from the pair's shared column
            nand_a, nand_b = NAND_IN[g]
            nor_a, nor_b = NOR_IN[g]
            y_col = s2.col_x[ci(0)]
            x_high = snap(y_col + out * 0.21)

            # third band, under the gates that it shares
            left, right = (nand_a, nand_b) if m == 0 else (nand_b, nand_a)
            nand = under(d, s2, gi(0 if m == 0 else 1), [
                "VDD", (left, 1.0, "through", CMOS_PAD), (f"PHB{g}", SINGLES["p"]), (right, 1.0, "through", CMOS_PAD),
                "VDD"])
            pl_items = ["VDD", (f"PL{g}", 0.42, "through", sum(PL_BAR) / 2), f"PLENB{g}"]
            plp = under(d, s2, gi(4), pl_items if m == 0 else reverse(pl_items))
            if m == 0:
                # both NOR2s of the pair in one chain, each input A beside the shared VDD
                next_a, next_b = NOR_IN[g + 1]
                nor = under(d, s2, 8, [
                    f"PL{g}", (nor_b, 1.0, "through", CMOS_PAD), (None, SINGLES["p"]),
                    (nor_a, 1.0, "through", CMOS_PAD), ("VDD", SINGLES["p"]),
                    (next_a, 1.0, "through", CMOS_PAD), (None, SINGLES["p"]),
                    (next_b, 1.0, "through", CMOS_PAD), f"PL{g + 1}"])
                join(d, nor, "VDD", R3["VDD"])
                ends["S3"] += [nor.x0, nor.end]
            for chain in (nand, plp):
                join(d, chain, "VDD", R3["VDD"])
                ends["S3"] += [chain.x0, chain.end]
            tap_x = snap((plp.end + nor.x0) / 2 if m == 0 else (nor.end + plp.x0) / 2)
            tap_strip(d, "n", tap_x - TAP_W / 2, tap_x + TAP_W / 2, S3_TOP - 1.0, -6.0, [R3["VDD"], -6.31])
            d.cut(MCON, tap_x, R3["VDD"])

            # PL: both gates of the enable pull-down joined by a bar under the WLEN gates
            left, right = s2.gate_x[gi(4)], s2.gate_x[gi(7)]
            d.box(POLY, min(left, right), PL_BAR[0], max(left, right) + LENGTH["n"], PL_BAR[1])
            pl_pad = s2.pad(gi(7))
            d.box(POLY, pl_pad["x"] - 0.135, PL_BAR[0], pl_pad["x"] + 0.135, CMOS_PAD)
            x_pl = pl_pad["x"]
            gate_via(d, pl_pad)
            stub(d, s2, ci(9), R2["out"], x_pl)
            stub(d, nor, nor.columns(f"PL{g}")[0], R3["out"], x_pl)
            lane(d, x_pl, R3["out"], R2["out"])
            d.label(MET1, f"PL{g}", x_pl, R2["out"])

            # the two halves of the enable pull-down, in parallel as the schematic's one stack
            join(d, s2, f"MID{g}", MID)

            # PLENB: the enable pull-down's drain, the PL pfet's drain and the enable pfet's drain
            x_plenb = snap(plp.col_x[plp.columns(f"PLENB{g}")[0]] + out * 0.43)   # away from the WLEN lane
            stub(d, plp, plp.columns(f"PLENB{g}")[0], R3["out"], x_plenb)
            stub(d, s2, ci(6), R2["out"], x_plenb)
            stub(d, s1, ci(9), R1["PLENB"], x_plenb)
            lane(d, x_plenb, R3["out"], R1["PLENB"])
            d.label(MET1, f"PLENB{g}", x_plenb, R1["PLENB"])
            rises[f"PLENB{g}"] = x_plenb

            # PHB: the NAND's drains, the supply nfets' gates above them and the supply pfet's gate
            stub(d, s2, ci(0), R2["out"], x_high)
            stub(d, nand, nand.columns(f"PHB{g}")[0], R3["out"], x_high)
            top = s2.pad(gi(2))
            d.cut(MCON, top["x"], top["y"])
            rail(d, top["y"], top["x"], x_high)
            via(d, x_high, top["y"], tall=True)
            bar = s1.pad(gi(0))
            first = max(bar["x1"] + 0.3, x_high) if m == 0 else min(bar["x2"] - 0.3, x_high)
            xs = [snap(first - out * 1.1 * n) for n in range(4)]
            s1.contacts(bar, [x for x in xs if bar["x1"] + 0.2 < x < bar["x2"] - 0.2 and abs(x - bar["x"]) > 0.5])
            rail(d, bar["y"], bar["x"], x_high)
            via(d, x_high, bar["y"], tall=True)
            lane(d, x_high, R3["out"], bar["y"])
            d.label(MET1, f"PHB{g}", x_high, bar["y"])
            rises[f"PHB{g}"] = x_high

            # PHSUPPLY: supply nfet drain up to the pfet drains' rail
            x_phs = s2.col_x[ci(3)]
            d.cut(MCON, s2.reach(ci(3), R2["out"]), R2["out"])
            rail(d, R2["out"], x_phs, x_phs)
            via(d, x_phs, R2["out"], tall=True)
            xs = join(d, s1, f"PHSUPPLY{g}", R1["PHSUPPLY"], [x_phs])
            via(d, x_phs, R1["PHSUPPLY"], tall=True)
            lane(d, x_phs, R2["out"], R1["PHSUPPLY"])
            d.label(MET1, f"PHSUPPLY{g}", x_phs, R1["PHSUPPLY"])
            rises[f"PHSUPPLY{g}"] = x_phs

            # WLEN, from the enable nfets' bar and the enable pfets' bar
            en = s2.pad(gi(5))
            gate_via(d, en)
            drop(d, en["x"], en["y"], "WLEN", buses)
            en = s1.pad(gi(8))
            gate_via(d, en)
            drop(d, en["x"], en["y"], "WLEN", buses)

            # address inputs
            for gate, net in ((0, nand_a), (1, nand_b), (8, nor_b), (9, nor_a)):
                pad = s2.pad(gi(gate))
                gate_via(d, pad)
                drop(d, pad["x"], pad["y"], net, buses)
    return rises, buses, ends


X_INVERTERS = (-24.25, -22.5)   # n chains of the address inverter pairs (A2, A3) and (A4, A5)
X_WLEN, X_VDD = -25.02, -24.6   # the inputs that rise past the inverters


def inverters(d, buses):
    """The address inverters, in pairs sharing VSS and VDD; each output joins its n and p drains
    on li through the gap between the bands."""
    for x0, (first, second) in zip(X_INVERTERS, (("A2", "A3"), ("A4", "A5"))):
        end = 0.41              # room for the output's li beside the gate contact
        n = Chain(d, "n", x0, S2_BOT, "bottom", [
            (f"{first}B", end), (first, 0.42, "below", CMOS_PAD), ("VSS", SINGLES["n"]),
            (second, 0.42, "below", CMOS_PAD), (f"{second}B", end)])
        p = Chain(d, "p", snap(x0 - 0.015), S3_TOP, "top", [
            (f"{first}B", end), (first, 0.84, "through", CMOS_PAD), ("VDD", SINGLES["p"]),
            (second, 0.84, "through", CMOS_PAD), (f"{second}B", end)])
        join(d, n, "VSS", R2["VSS"])
        join(d, p, "VDD", R3["VDD"])
        for j, gate, net in ((0, 0, first), (2, 1, second)):
            x = n.col_x[j]
            d.box(LI, x - CUT / 2, p.col_li[j][1] - 0.1, x + CUT / 2, n.col_li[j][0] + 0.1)
            d.cut(MCON, n.reach(j, R2["out"]), R2["out"])
            rail(d, R2["out"], x, x)
            via(d, x, R2["out"], tall=True)
            drop(d, x, R2["out"], f"{net}B", buses)
            pad = n.pad(gate)
            gate_via(d, pad)
            lane(d, pad["x"], BOTTOM, pad["y"])
            drop(d, pad["x"], pad["y"], net, buses)
            d.label(MET2, net, pad["x"], BOTTOM + 0.1)


def rowdec(layout):
    """The decoder as cell kensel_rowdec of layout, its right edge at x = 0 and row 0 at y = 0.
    Only its ports are labelled on the second metal."""
    top = layout.create_cell("kensel_rowdec")
    d = Drawing(layout, top)
    cell, p, nl, nh = row_driver(layout)

    rises, buses, ends = predecode(d)
    inverters(d, buses)

    # tracks up the rows, from where each rises or, by a jog on the third metal or along the
    # PHSUPPLY rail, from where it is moved to
    tracks = {f"{net}{g}": rises[f"{net}{g}"] for net in ("PHB", "PHSUPPLY", "PLENB") for g in range(GROUPS)}
    tracks |= MOVED
    starts = {"PLENB": R1["PLENB"], "PHB": SUPPLY_PAD, "PHSUPPLY": R1["PHSUPPLY"]}
    for g in range(GROUPS):
        for name, y in starts.items():
            net, x = f"{name}{g}", rises[f"{name}{g}"]
            if net in JOGS:
                lane(d, x, y, JOGS[net])
                via2(d, x, JOGS[net])
                via2(d, tracks[net], JOGS[net])
                y = JOGS[net]
                d.box(MET3, min(x, tracks[net]) - LINE, y - LINE, max(x, tracks[net]) + LINE, y + LINE)
            elif x != tracks[net]:
                rail(d, y, x, tracks[net])
                via(d, tracks[net], y, tall=True)
            top_row = 4 * g + 4 if name != "PLENB" else 13 + g
            lane(d, tracks[net], y, top_row * CELL_H)
    rows(d, cell, tracks, nh.pads[0]["x"])

    # third-metal buses
    for net, xs in buses.items():
        y = BUS[net]
        d.box(MET3, min(xs) - LINE, y - LINE, max(xs) + LINE, y + LINE)

    # supplies: VSS on the rows' strip beside the array down to the bottom edge, VDD up the left
    pairs = [snap(2 * CELL_H * k) for k in range(1, ROWS // 2 + 1)]
    tap_strip(d, "n", *NTAP, 0.1, TAP_TOP, pairs)
    for y in pairs:
        mcon(d, VDD_X, y)
        via(d, VDD_X, y)
    tap_strip(d, "p", *PTAP, -6.9, TAP_TOP, [snap(row_y(r, RAIL_A)) for r in range(ROWS)] + [R2["VSS"]])
    d.cut(MCON, VSS_X, R2["VSS"])
    via(d, VSS_X, R2["VSS"], tall=True)
    lane(d, VDD_X, R1["VDD"], TAP_TOP)
    via(d, VDD_X, R1["VDD"], tall=True)
    lane(d, VSS_X, BOTTOM, TAP_TOP)
    left_tap = snap(X_INVERTERS[0] - 0.3 - TAP_W / 2)
    tap_strip(d, "p", left_tap - TAP_W / 2, left_tap + TAP_W / 2, -4.98, -4.0, [R2["VSS"], -4.3])
    d.cut(MCON, left_tap, R2["VSS"])
    tap_strip(d, "n", left_tap - TAP_W / 2, left_tap + TAP_W / 2, S3_TOP - 1.0, -6.0, [R3["VDD"], -6.31])
    d.cut(MCON, left_tap, R3["VDD"])
    rail(d, R2["VSS"], left_tap, VSS_X)
    rail(d, R3["VDD"], left_tap, max(ends["S3"]) - 0.3)
    rail(d, R1["VDD"], X_VDD, max(ends["S1"]) - 0.3)
    lane(d, X_VDD, BOTTOM, R1["VDD"])
    for y in (R3["VDD"], R1["VDD"]):
        via(d, X_VDD, y, tall=True)
    lane(d, X_WLEN, BOTTOM, BUS["WLEN"])
    via2(d, X_WLEN, BUS["WLEN"])
    d.box(MET3, X_WLEN - LINE, BUS["WLEN"] - LINE, max(buses["WLEN"]), BUS["WLEN"] + LINE)
    for net, x in (("WLEN", X_WLEN), ("VDD", X_VDD), ("VSS", VSS_X)):
        d.label(MET2, net, x, BOTTOM + 0.1)

    # wells; implants and poly contact openings closed where closer than their spacing
    d.box(NWELL, ROW_WELL[0], -0.1, ROW_WELL[1], TAP_TOP + 0.18)
    d.box(NWELL, min(ends["S1"]) - 0.18, S1_TOP - SUPPLY_W - 0.18, max(ends["S1"]) + 0.18, S1_TOP + 0.18)
    d.box(NWELL, left_tap - TAP_W / 2 - 0.18, S3_TOP - 1.0 - 0.18, max(ends["S3"]) + 0.18, S3_TOP + 0.18)
    d.box(PSDM, min(ends["S1"]) - 0.125, S1_TOP, max(ends["S1"]) + 0.125, 0)
    for layer, gap in ((PSDM, 0.38), (NSDM, 0.38), (NPC, 0.27)):
        index = layout.layer(*layer)
        region = db.Region(top.shapes(index)).merged()
        grow = round(gap / 2 / layout.dbu)
        top.shapes(index).clear()
        top.shapes(index).insert(region.sized(grow).sized(-grow))

    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    rowdec(layout)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))


if __name__ == "__main__":
    main()
