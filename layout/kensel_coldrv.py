#!/usr/bin/env python3
"""Draws the Kensel column driver, kensel_coldrv, into build/layout/kensel_coldrv.gds, and the
column with the driver abutted under its foot, kensel_coldrv_pair, into
build/layout/kensel_coldrv_pair.gds.

The driver is one stack of gates turned on its side: every n strip ends at N_RIGHT, every
p strip starts at P_LEFT, the gates run across both, and their contacts sit in the channel
between, where the inputs rise on the second metal.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (  # noqa: E402
    CUT, DIFF, LI, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA2_CUT,
    Drawing, snap)
from kensel_column import CELL_W, PORT_LINES, TRACK_W, TRACKS, column  # noqa: E402

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout")

# plan, um
N_RIGHT = 1.65        # right edge of every n strip
P_LEFT = 3.15         # left edge of every p strip
STRIP_W = 1.25        # widest strip on either side
N_JOIN = 0.20         # li joining n rows, left of the strips
P_JOIN = 4.60         # li joining p rows, right of the strips
# gate contacts in the channel: inputs with a via up to the second metal, local nets on li
RISERS = {"WSEL": 2.00, "D": 2.40, "WWLEN": 2.80, "WLEN": 2.40}
LOCAL_X = {"PULL": 2.05, "PULLN": 2.50, "WWLN": 2.55, "DB": 2.55, "WWLBN": 2.55}
RISER_W = 0.20
LINE_W = 0.34         # third-metal lines
SPLIT_X = N_RIGHT + 0.10   # poly steps from the n length to the p length here
TOP_ROW = 0.30        # first contact row under the top edge
GROUP_SPACE = 0.27
EDGE = 0.145          # diffusion past an end contact row


@dataclass
class C:
    """A contact row: its n and p nets, and how they leave the strip."""
    n: str = None
    p: str = None
    cross: bool = False       # li across the channel, n to p
    n_join: bool = False
    p_join: bool = False
    n_via: float = None       # first metal over the n contacts to a via at this x
    p_via: float = None
    gap_via: float = None     # via from the crossing li at this x
    join_via: float = None    # via from the p join at this x

    kind = "c"


@dataclass
class G:
    """A gate row: n and p lengths, and its contact in the channel."""
    net: str
    ln: float = None
    lp: float = None

    kind = "g"

    @property
    def pad(self):
        return RISERS.get(self.net, LOCAL_X.get(self.net))

    @property
    def riser(self):
        return self.net in RISERS


@dataclass
class Group:
    name: str
    slots: list
    n_w: float = 0.0
    p_w: float = 0.0


def pitch(a, b):
    if a.kind == b.kind:
        raise ValueError("rows must alternate between contacts and gates")
    c, g = (a, b) if a.kind == "c" else (b, a)
    length = max(g.ln or 0.0, g.lp or 0.0)
    space = max(CUT / 2 + 0.055 + length / 2, 0.24)
    if c.cross:
        space = max(space, 0.34)  # crossing li clear of the gate's li in the channel
    return snap(space)


def contacts(x0, w):
    count = max(1, int((w - 0.25) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34
    return [snap(x0 + w / 2 - span / 2 + 0.34 * k) for k in range(count)]


class Driver:
    def __init__(self, d):
        self.d = d
        self.rows = {}            # (group, slot) -> y
        self.spans = {}           # group -> {side: (top, bottom)} of its diffusion

    def via(self, x, y):
        self.d.via(x, y, dx=0.055, dy=0.085, m2_dx=0.055, m2_dy=0.085)

    def via2(self, x, y):
        self.d.via2(x, y, m2_dx=0.04)

    def strip(self, group, top):
        """Draws a group from its first row at top; returns the y of its last diffusion edge."""
        d, slots = self.d, group.slots
        ys = [top]
        for a, b in zip(slots, slots[1:]):
            ys.append(snap(ys[-1] - pitch(a, b)))
        for i, y in enumerate(ys):
            self.rows[group.name, i] = y

        def present(slot, side):
            if slot.kind == "c":
                return getattr(slot, side) is not None
            return getattr(slot, "l" + side) is not None

        n_x0, p_x1 = N_RIGHT - group.n_w, P_LEFT + group.p_w
        span = {}
        for side, x0, x1 in (("n", n_x0, N_RIGHT), ("p", P_LEFT, p_x1)):
            used = [i for i, s in enumerate(slots) if present(s, side)]
            if not used:
                continue
            first, last = used[0], used[-1]
            assert slots[first].kind == "c" and slots[last].kind == "c", group.name
            span[side] = (ys[first] + EDGE, ys[last] - EDGE)
            d.box(DIFF, x0, span[side][0], x1, span[side][1])
        self.spans[group.name] = span

        joins = {"n": [], "p": []}
        for slot, y in zip(slots, ys):
            if slot.kind == "g":
                self.gate(slot, y, n_x0, p_x1)
                continue
            xs = {}
            if slot.n:
                xs["n"] = contacts(n_x0, group.n_w)
            if slot.p:
                xs["p"] = contacts(P_LEFT, group.p_w)
            for side, cuts in xs.items():
                for x in cuts:
                    d.cut(LICON, x, y)
                left, right = cuts[0] - CUT / 2 - 0.08, cuts[-1] + CUT / 2 + 0.08
                if side == "n" and slot.n_join:
                    left = N_JOIN - CUT / 2
                    joins["n"].append(y)
                if side == "p" and slot.p_join:
                    right = P_JOIN + CUT / 2
                    joins["p"].append(y)
                d.box(LI, left, y - CUT / 2, right, y + CUT / 2)
                via_x = slot.n_via if side == "n" else slot.p_via
                if via_x is not None:
                    for x in cuts[::2]:
                        d.cut(MCON, x, y)
                    xl, xr = min(cuts + [via_x]), max(cuts + [via_x])
                    d.box(MET1, xl - CUT / 2 - 0.06, y - CUT / 2 - 0.03, xr + CUT / 2 + 0.06, y + CUT / 2 + 0.03)
                    self.via(via_x, y)
            if slot.cross:
                d.box(LI, xs["n"][0] - CUT / 2, y - CUT / 2, xs["p"][-1] + CUT / 2, y + CUT / 2)
            if slot.gap_via is not None:
                d.mcon(slot.gap_via, y, m1_dx=0.03, m1_dy=0.06)
                self.via(slot.gap_via, y)
            if slot.join_via is not None:
                d.mcon(P_JOIN, y, m1_dx=0.06, m1_dy=0.03)
                d.box(MET1, P_JOIN - CUT / 2 - 0.06, y - CUT / 2 - 0.03, slot.join_via, y + CUT / 2 + 0.03)
                self.via(slot.join_via, y)
        for side, x in (("n", N_JOIN), ("p", P_JOIN)):
            if len(joins[side]) > 1:
                d.box(LI, x - CUT / 2, min(joins[side]) - CUT / 2, x + CUT / 2, max(joins[side]) + CUT / 2)
        return min(v[1] for v in span.values())

    def gate(self, slot, y, n_x0, p_x1):
        d, pad = self.d, slot.pad
        if slot.ln:
            right = SPLIT_X if slot.lp else pad + CUT / 2 + 0.08
            d.box(POLY, n_x0 - 0.13, y - slot.ln / 2, right, y + slot.ln / 2)
        if slot.lp:
            left = SPLIT_X if slot.ln else pad - CUT / 2 - 0.08
            d.box(POLY, left, y - slot.lp / 2, p_x1 + 0.13, y + slot.lp / 2)
        d.box(POLY, pad - CUT / 2 - 0.08, y - CUT / 2 - 0.05, pad + CUT / 2 + 0.08, y + CUT / 2 + 0.05)
        d.cut(LICON, pad, y)
        d.box(LI, pad - CUT / 2 - 0.10, y - CUT / 2, pad + CUT / 2 + 0.10, y + CUT / 2)
        if slot.riser:
            d.cut(MCON, pad, y)
            self.via(pad, y)


def groups():
    """The driver's gates from the top edge down."""
    t = TRACKS
    vdd, vss = t["VDD"], t["VSS"]
    return [
        # RBL write pull-down, three fingers of 1.0
        Group("pull", [
            C(n="RBL", n_via=t["RBL"]), G("PULL", ln=0.15), C(n="VSS", n_via=vss), G("PULL", ln=0.15),
            C(n="RBL", n_via=t["RBL"]), G("PULL", ln=0.15), C(n="VSS", n_via=vss)], n_w=1.0),
        # its inverter: the pfet in two fingers of 1.0
        Group("pull_inverter", [
            C(n="PULL", p="PULL", cross=True, p_join=True), G("PULLN", ln=0.15, lp=0.2),
            C(n="VSS", p="VDD", n_via=vss, p_via=vdd), G("PULLN", lp=0.2),
            C(p="PULL", p_join=True)], n_w=0.42, p_w=1.0),
        # its NAND, WLEN next to PULLN
        Group("pull_nand", [
            C(n="PULLN", p="PULLN", cross=True, p_join=True), G("WLEN", ln=0.15, lp=0.18),
            C(p="VDD", p_via=vdd), G("WSEL", ln=0.15, lp=0.18),
            C(n="VSS", p="PULLN", n_via=vss, p_join=True)], n_w=0.42, p_w=0.42),
        "taps",
        Group("wwl_driver", [
            C(n="WWL", p="WWL", cross=True, gap_via=t["WWL"]), G("WWLN", ln=0.15, lp=0.3),
            C(n="VSS", p="VDD", n_via=vss, p_via=vdd)], n_w=0.84, p_w=1.0),
        Group("wwl_nand", [
            C(n="WWLN", p="WWLN", cross=True, p_join=True), G("WWLEN", ln=0.15, lp=0.18),
            C(p="VDD", p_via=vdd), G("D", ln=0.15, lp=0.18),
            C(p="WWLN", p_join=True), G("WSEL", ln=0.15, lp=0.18),
            C(n="VSS", p="VDD", n_via=vss, p_via=vdd)], n_w=0.84, p_w=0.42),
        Group("data_inverter", [
            C(n="VSS", p="VDD", n_via=vss, p_via=vdd), G("D", ln=0.15, lp=0.2),
            C(n="DB", p="DB", cross=True)], n_w=0.42, p_w=0.42),
        Group("wwlb_nand", [
            C(n="VSS", p="VDD", n_via=vss, p_via=vdd), G("WSEL", ln=0.15, lp=0.18),
            C(p="WWLBN", p_join=True), G("DB", ln=0.15, lp=0.18),
            C(p="VDD", p_via=vdd), G("WWLEN", ln=0.15, lp=0.18),
            C(n="WWLBN", p="WWLBN", cross=True, p_join=True)], n_w=0.84, p_w=0.42),
        Group("wwlb_driver", [
            C(n="VSS", p="VDD", n_via=vss, p_via=vdd), G("WWLBN", ln=0.15, lp=0.3),
            C(n="WWLB", p="WWLB", cross=True, n_via=t["WWLB"])], n_w=0.84, p_w=1.0),
        # VVSS driver input: two fingers of 1.25 each way
        Group("vvss_nand", [
            C(n="VSS", p="VVSSB", n_via=vss, p_join=True), G("WSEL", ln=0.15, lp=0.2),
            C(n="NV", p="VDD", n_join=True, p_via=vdd), G("D", ln=0.15, lp=0.2),
            C(n="VVSSB", p="VVSSB", cross=True, p_join=True, join_via=PORT_LINES["VVSSB"]),
            G("D", ln=0.15, lp=0.2),
            C(n="NV", p="VDD", n_join=True, p_via=vdd), G("WSEL", ln=0.15, lp=0.2),
            C(n="VSS", p="VVSSB", n_via=vss, p_join=True)], n_w=1.25, p_w=1.25),
    ]


# local li columns in the channel: net, from (group, row), to (group, row)
LOCALS = [
    ("PULL", ("pull", 1), ("pull_inverter", 0)),
    ("PULLN", ("pull_inverter", 1), ("pull_nand", 0)),
    ("WWLN", ("wwl_driver", 1), ("wwl_nand", 0)),
    ("DB", ("data_inverter", 2), ("wwlb_nand", 3)),
    ("WWLBN", ("wwlb_nand", 6), ("wwlb_driver", 1)),
]


def taps(d, y):
    """Substrate tap across the n strips and well tap across the p strips, centred at y."""
    h = 0.13
    for x0, track in ((N_RIGHT - STRIP_W, TRACKS["VSS"]), (P_LEFT, TRACKS["VDD"])):
        x1 = x0 + STRIP_W
        d.box(TAP, x0, y - h, x1, y + h)
        xs = [snap(x0 + 0.12 + CUT / 2 + 0.34 * k) for k in range(int((STRIP_W - 0.24 - CUT) / 0.34 + 1e-6) + 1)]
        for x in xs:
            d.cut(LICON, x, y)
        for x in xs[::2]:
            d.cut(MCON, x, y)
        d.box(LI, xs[0] - CUT / 2 - 0.08, y - CUT / 2, xs[-1] + CUT / 2 + 0.08, y + CUT / 2)
        left, right = min(xs + [track]), max(xs + [track])
        d.box(MET1, left - CUT / 2 - 0.06, y - CUT / 2 - 0.03, right + CUT / 2 + 0.06, y + CUT / 2 + 0.03)
        d.via(track, y, dx=0.055, dy=0.085, m2_dx=0.055, m2_dy=0.085)


def driver(layout, name="kensel_coldrv"):
    """The driver tile as cell name of layout, CELL_W wide, with its top edge to abut the foot.

    Returns the cell, its height and the y of its third-metal lines.
    """
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    drv = Driver(d)
    y, tap_y, bottom = -TOP_ROW, None, None
    for group in groups():
        if group == "taps":
            tap_y = snap(bottom - GROUP_SPACE - 0.13)
            taps(d, tap_y)
            y = snap(tap_y - 0.13 - GROUP_SPACE - EDGE)
            continue
        bottom = drv.strip(group, y)
        y = snap(bottom - GROUP_SPACE - EDGE)
    rows = drv.rows

    for net, (g1, r1), (g2, r2) in LOCALS:
        x, y1, y2 = LOCAL_X[net], rows[g1, r1], rows[g2, r2]
        d.box(LI, x - CUT / 2, min(y1, y2) - CUT / 2, x + CUT / 2, max(y1, y2) + CUT / 2)

    # implants, split at the taps, and the well
    spans = drv.spans.values()
    n_top = max(s["n"][0] for s in spans if "n" in s)
    n_bottom = min(s["n"][1] for s in spans if "n" in s)
    p_top = max(s["p"][0] for s in spans if "p" in s)
    p_bottom = min(s["p"][1] for s in spans if "p" in s)
    implant = 0.125
    tap_top, tap_bottom = tap_y + 0.13 + GROUP_SPACE / 2, tap_y - 0.13 - GROUP_SPACE / 2
    for x0, top, low, main, other in ((N_RIGHT - STRIP_W, n_top, n_bottom, NSDM, PSDM),
                                      (P_LEFT, p_top, p_bottom, PSDM, NSDM)):
        x1 = x0 + STRIP_W + implant
        x0 -= implant
        d.box(main, x0, top + implant, x1, tap_top)
        d.box(other, x0, tap_top, x1, tap_bottom)
        d.box(main, x0, tap_bottom, x1, low - implant)
    d.box(NWELL, P_LEFT - 0.18, p_top + 0.18, P_LEFT + STRIP_W + 0.18, p_bottom - 0.18)
    d.box(NPC, N_RIGHT + 0.11, n_top, P_LEFT - 0.12, n_bottom)

    # second metal: the column's tracks down to their gates, the inputs up from the bottom edge
    edge = snap(min(n_bottom, p_bottom) - 0.30)
    t, lines = TRACKS, PORT_LINES
    reach = {"WWLB": rows["wwlb_driver", 2], "RBL": rows["pull", 4], "VSS": edge, "WWL": rows["wwl_driver", 0],
             "VDD": edge, "VVSSB": rows["vvss_nand", 4], "SO": edge}
    for net, low in reach.items():
        x = t.get(net, lines.get(net))
        d.box(MET2, x - TRACK_W / 2, low, x + TRACK_W / 2, 0)
    for net, y1, y2 in (("WSEL", edge, rows["pull_nand", 3]), ("D", edge, rows["wwl_nand", 3]),
                        ("WWLEN", rows["wwlb_nand", 5], rows["wwl_nand", 1])):
        x = RISERS[net]
        d.box(MET2, x - RISER_W / 2, y1, x + RISER_W / 2, y2)

    # third metal, edge to edge
    third = {"PREB": rows["pull", 2], "WLEN": snap(rows["pull_nand", 1] + 0.45),
             "WWLEN": snap(rows["data_inverter", 0] + 0.30)}
    for net, y in third.items():
        d.box(MET3, 0, y - LINE_W / 2, CELL_W, y + LINE_W / 2)
    preb = lines["PREB"]
    drv.via2(preb, third["PREB"])
    d.box(MET2, preb - TRACK_W / 2, third["PREB"], preb + TRACK_W / 2, 0)
    wlen = RISERS["WLEN"]
    drv.via2(wlen, third["WLEN"])
    d.box(MET2, wlen - VIA2_CUT / 2 - 0.04, rows["pull_nand", 1], wlen + VIA2_CUT / 2 + 0.04, third["WLEN"])
    drv.via2(RISERS["WWLEN"], third["WWLEN"])

    height = -edge
    cell.transform(db.DTrans(db.DVector(0, height)))
    third = {net: y + height for net, y in third.items()}

    t = TRACKS
    for net in ("WWL", "WWLB", "RBL", "VDD", "VSS"):
        d.label(MET2, net, t[net], height - 0.1)
    d.label(MET2, "VVSSB", lines["VVSSB"], height - 0.1)
    for net in ("WSEL", "D"):
        d.label(MET2, net, RISERS[net], 0.1)
    for net in ("WWLEN", "WLEN"):
        d.label(MET3, net, 0.3, third[net])
    return cell, height


def copy_labels(layout, source, target, trans):
    for layer in layout.layer_indexes():
        for shape in source.shapes(layer).each(db.Shapes.STexts):
            target.shapes(layer).insert(shape.text.transformed(trans))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    driver(layout)
    layout.write(str(OUT / "kensel_coldrv.gds"))

    # the pair, for LVS and the bench; every port and VVSS labelled in its top cell
    layout = db.Layout()
    layout.dbu = 0.001
    pair = layout.create_cell("kensel_coldrv_pair")
    col, base = column(layout)
    tile, height = driver(layout)
    below = db.Trans(db.Vector(0, round((base - height) / layout.dbu)))
    pair.insert(db.CellInstArray(col.cell_index(), db.Trans()))
    pair.insert(db.CellInstArray(tile.cell_index(), below))
    copy_labels(layout, col, pair, db.Trans())
    copy_labels(layout, tile, pair, below)
    layout.write(str(OUT / "kensel_coldrv_pair.gds"))


if __name__ == "__main__":
    main()
