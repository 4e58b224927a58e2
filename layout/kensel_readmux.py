#!/usr/bin/env python3
"""Draws the Kensel read mux, kensel_readmux, into build/layout/kensel_readmux.gds.

The tile is one row of n devices under its top edge and one row of p devices over its bottom
edge. Every gate runs down across both rows and is contacted in the channel between them, on
one of three first-metal tracks (A, M, B). The latch, the Q driver and the keeper sit together
between columns 1 and 2, so that STORE stays short: it is the one net on track M.
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (  # noqa: E402
    CUT, DIFF, LI, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA, VIA_CUT,
    Drawing, snap)
from kensel_coldrv import RISER_W, RISERS  # noqa: E402
from kensel_column import CELL_W, PORT_LINES, TRACK_W, TRACKS  # noqa: E402

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout")

WIDTH = 4 * CELL_W

# plan, um, from the top edge down
N_TOP = -0.33                   # clear of the driver tiles' implants and well
N_W, P_W = 0.64, 1.26           # widest strips; every strip is drawn from the channel out
PITCH = 0.385                   # first-metal tracks, room for a via pad
VSS_Y = -0.19
N_TRACK_Y = VSS_Y - 0.4         # a via pad clear of the VSS rail
N_BOTTOM = N_TOP - N_W
A_Y = N_BOTTOM - 0.275          # poly contact 0.19 from n diffusion
M_Y = A_Y - PITCH
B_Y = M_Y - PITCH
P_TOP = B_Y - 0.32              # Magic: poly contact 0.235 from p diffusion
P_BOTTOM = P_TOP - P_W
P_TRACK_Y = P_TOP - 0.15
S_TRACK_Y = P_TRACK_Y - PITCH
VDD_Y = S_TRACK_Y - 0.4
TRACK_Y = {"A": A_Y, "M": M_Y, "B": B_Y, "N": N_TRACK_Y, "P": P_TRACK_Y, "S": S_TRACK_Y}

# gate and contact spacing along a strip
TO_GATE = 0.24        # gate contacts 0.48 apart
TO_CROSS = 0.34       # gate contact clear of a drain that crosses the channel on li
TO_NARROW = 0.30      # past a step in the diffusion
GATE_GAP = 0.48       # stacked gates
DIFF_END = 0.145      # diffusion past an end contact
GROUP_SPACE = 0.27
EDGE = 0.18           # p diffusion inside the well at a tile edge
TAP_W = 0.41

# third metal, edge to edge; RLAT and RLATB apart, and neither over STORE
LINES = ["RLAT", "CS0", "CS1", "CS2", "CS3", "RLATB"]
LINE_W, LINE_SPACE = 0.33, 0.30
STUB_W = 0.28         # second-metal stub from a line down to its track


@dataclass
class C:
    """A contact column: its n and p nets; one net on both crosses the channel on li. A short
    column is contacted only at the ends next to the channel."""
    n: str
    p: str
    tracks: tuple = ()
    short: bool = False
    kind = "c"

    @property
    def cross(self):
        return self.n == self.p


@dataclass
class G:
    """A gate: n and p nets and widths, and the track of each contact."""
    n: str
    p: str
    wn: float
    wp: float
    n_track: str
    p_track: str = None
    ln: float = 0.15
    lp: float = 0.18
    kind = "g"


@dataclass
class Group:
    """A strip of columns and gates; xs are their centres once placed."""
    items: list
    xs: list = field(default_factory=list)

    @property
    def left(self):
        return self.xs[0] - DIFF_END

    @property
    def right(self):
        return self.xs[-1] + DIFF_END

    def at(self, x):
        self.xs = [snap(x)]
        items = self.items
        for i in range(1, len(items)):
            a, b = items[i - 1], items[i]
            if a.kind == "g" and b.kind == "g":
                step = GATE_GAP
            else:
                c, g = (a, b) if a.kind == "c" else (b, a)
                other = items[i - 2] if a.kind == "c" else (items[i + 1] if i + 1 < len(items) else None)
                narrow = other is not None and other.kind == "g" and (g.wn < other.wn or g.wp < other.wp)
                step = TO_CROSS if c.cross else (TO_NARROW if narrow else TO_GATE)
            self.xs.append(snap(self.xs[-1] + step))
        return self

    def after(self, other):
        return self.at(other.right + GROUP_SPACE + DIFF_END)

    def x_of(self, index):
        return self.xs[index]


def tristate(k):
    so, cs, csb = f"SO{k}", f"CS{k}", f"CSB{k}"
    return [C("VSS", "VDD"), G(so, so, 0.64, 1.26, "A"), G(cs, csb, 0.64, 1.26, "A", "B"),
            C("SELECTB", "SELECTB", ("S",))]


def inverter(k):
    cs, csb = f"CS{k}", f"CSB{k}"
    return [C(csb, csb, ("B",)), G(cs, cs, 0.42, 0.84, "A"), C("VSS", "VDD")]


def latch_and_driver():
    """Both latch fingers round one STORE column, then the Q driver and the forward inverter."""
    latch = ("SELECTB", "SELECTB", 0.5, 1.0, "B")
    enable = ("RLAT", "RLATB", 0.5, 1.0, "A", "B")
    return [C("VSS", "VDD"), G(*latch), C("N1", "P1", ("N", "P")), G(*enable),
            C("STORE", "STORE", ("M",), short=True),
            G(*enable), C("N1", "P1", ("N", "P")), G(*latch), C("VSS", "VDD"),
            G("STORE", "STORE", 0.63, 1.26, "M"), C("Q", "Q", ("P",)), G("STORE", "STORE", 0.63, 1.26, "M"),
            C("VSS", "VDD"), G("STORE", "STORE", 0.42, 0.84, "M"), C("STOREB", "STOREB", ("P",))]


def hold():
    return [C("STORE", "STORE", ("M",), short=True), G("RLATB", "RLAT", 0.42, 0.42, "A", "B"),
            G("STOREB", "STOREB", 0.42, 0.42, "B"), C("VSS", "VDD")]


def contacts(y_top, y_bottom):
    w = y_top - y_bottom
    count = max(1, int((w - 0.08 - CUT) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34
    mid = (y_top + y_bottom) / 2
    return [snap(mid + span / 2 - 0.34 * k) for k in range(count)]


class Tile:
    def __init__(self, layout, name="kensel_readmux"):
        self.cell = layout.create_cell(name)
        self.d = Drawing(layout, self.cell)
        self.pins = {}            # (net, track) -> x's on that track
        self.second = []          # second-metal x spans that a stub must keep clear of

    def pin(self, net, track, x):
        self.pins.setdefault((net, track), []).append(x)

    def li_column(self, x, y1, y2):
        self.d.box(LI, x - CUT / 2, min(y1, y2), x + CUT / 2, max(y1, y2))

    def mcon(self, x, y):
        self.d.cut(MCON, x, y)
        self.d.box(MET1, x - CUT / 2 - 0.06, y - CUT / 2 - 0.03, x + CUT / 2 + 0.06, y + CUT / 2 + 0.03)

    def via(self, x, y):
        h = VIA_CUT / 2
        self.d.cut(VIA, x, y, VIA_CUT)
        self.d.box(MET1, x - h - 0.085, y - h - 0.055, x + h + 0.085, y + h + 0.055)
        self.d.box(MET2, x - h - 0.055, y - h - 0.085, x + h + 0.055, y + h + 0.085)

    def via2(self, x, y):
        self.d.via2(x, y, m2_dx=0.04)

    def hop(self, x, track1, track2):
        """First metal straight down from one track to another."""
        y1, y2 = TRACK_Y[track1], TRACK_Y[track2]
        self.d.box(MET1, x - 0.115, min(y1, y2) - 0.115, x + 0.115, max(y1, y2) + 0.115)

    def second_metal(self, x1, x2, y1, y2):
        self.d.box(MET2, x1, y1, x2, y2)
        self.second.append((x1, x2))

    def gate_contact(self, x, y):
        d = self.d
        d.box(POLY, x - CUT / 2 - 0.05, y - CUT / 2 - 0.08, x + CUT / 2 + 0.05, y + CUT / 2 + 0.08)
        d.cut(LICON, x, y)
        d.box(LI, x - CUT / 2, y - CUT / 2 - 0.08, x + CUT / 2, y + CUT / 2 + 0.08)
        self.mcon(x, y)

    def group(self, group):
        d, items, xs = self.d, group.items, group.xs
        # each gate's diffusion reaches over its contact columns; a wider one stops 0.125 past
        # a shared contact, clear of a narrower gate beyond
        for side in ("n", "p"):
            for i, g in enumerate(items):
                if g.kind != "g":
                    continue
                w = g.wn if side == "n" else g.wp
                y1, y2 = (N_BOTTOM + w, N_BOTTOM) if side == "n" else (P_TOP, P_TOP - w)
                reach = []
                for j, sign in ((i - 1, -1), (i + 1, 1)):
                    if items[j].kind == "g":
                        reach.append(xs[j])
                    else:
                        reach.append(xs[j] + sign * (DIFF_END if j in (0, len(items) - 1) else 0.125))
                d.box(DIFF, reach[0], y1, reach[1], y2)
        for i, item in enumerate(items):
            if item.kind == "g":
                self.gate(item, xs[i])
            else:
                self.column(item, xs[i], [items[j] for j in (i - 1, i + 1) if 0 <= j < len(items)])

    def gate(self, g, x):
        d = self.d
        n_y = TRACK_Y[g.n_track]
        p_y = TRACK_Y[g.p_track or g.n_track]
        d.box(POLY, x - g.ln / 2, n_y, x + g.ln / 2, N_BOTTOM + g.wn + 0.13)
        d.box(POLY, x - g.lp / 2, P_TOP - g.wp - 0.13, x + g.lp / 2, p_y)
        self.gate_contact(x, n_y)
        self.pin(g.n, g.n_track, x)
        if g.p_track:
            self.gate_contact(x, p_y)
            self.pin(g.p, g.p_track, x)

    def column(self, c, x, gates):
        wn, wp = min(g.wn for g in gates), min(g.wp for g in gates)
        n_cuts = contacts(N_BOTTOM + wn, N_BOTTOM)
        p_cuts = contacts(P_TOP, P_TOP - wp)
        if c.short:
            n_cuts, p_cuts = n_cuts[-1:], p_cuts[:1]
        if not c.cross:
            # li ends clear of the gate contacts in the channel, TO_GATE to either side
            gap = ((0.17 ** 2 - (TO_GATE - CUT) ** 2) ** 0.5)
            n_cuts = [y for y in n_cuts if y - CUT / 2 - 0.08 >= A_Y + CUT / 2 + 0.08 + gap - 1e-6]
            p_cuts = [y for y in p_cuts if y + CUT / 2 + 0.08 <= B_Y - CUT / 2 - 0.08 - gap + 1e-6]
        for y in n_cuts + p_cuts:
            self.d.cut(LICON, x, y)
        n_span = [n_cuts[0] + CUT / 2 + 0.08, n_cuts[-1] - CUT / 2 - 0.08]
        p_span = [p_cuts[0] + CUT / 2 + 0.08, p_cuts[-1] - CUT / 2 - 0.08]
        for track in c.tracks:
            y = TRACK_Y[track]
            (n_span if y > A_Y else p_span).extend([y + CUT / 2, y - CUT / 2])
            self.mcon(x, y)
            self.pin(c.n if track == "N" else c.p, track, x)
        if c.cross:
            self.li_column(x, max(n_span), min(p_span))
            return
        if c.n == "VSS":
            n_span += [VSS_Y + CUT / 2, VSS_Y - CUT / 2]
            self.mcon(x, VSS_Y)
        if c.p == "VDD":
            p_span += [VDD_Y + CUT / 2, VDD_Y - CUT / 2]
            self.mcon(x, VDD_Y)
        self.li_column(x, max(n_span), min(n_span))
        self.li_column(x, max(p_span), min(p_span))

    def taps(self, x0):
        """A substrate tap in the n row and a well tap in the p row, each to its rail."""
        d, x1 = self.d, x0 + TAP_W
        x = snap((x0 + x1) / 2)
        for y_top, y_bottom, rail in ((N_TOP, N_BOTTOM, VSS_Y), (P_BOTTOM + P_W, P_BOTTOM, VDD_Y)):
            d.box(TAP, x0, y_bottom, x1, y_top)
            cuts = contacts(y_top, y_bottom)
            for y in cuts:
                d.cut(LICON, x, y)
            ys = [cuts[0] + CUT / 2 + 0.08, cuts[-1] - CUT / 2 - 0.08, rail + CUT / 2, rail - CUT / 2]
            self.li_column(x, max(ys), min(ys))
            self.mcon(x, rail)
        return (x0 - 0.125, x1 + 0.125)

    def window(self, net, track):
        """The x range in which a via can join net's strip on track, clear of other nets."""
        xs = self.pins[net, track]
        lo, hi = 0.2, WIDTH - 0.2
        for (other, t), oxs in self.pins.items():
            if t != track or other == net:
                continue
            for ox in oxs:
                if ox < min(xs):
                    lo = max(lo, ox + 0.16 + 0.14 + 0.16)
                elif ox > max(xs):
                    hi = min(hi, ox - 0.16 - 0.14 - 0.16)
        return lo, hi

    def free(self, x):
        h = STUB_W / 2 + 0.14
        return all(x + h <= a - 1e-6 or x - h >= b + 1e-6 for a, b in self.second)

    def stub(self, net, track, line_y, near):
        """A via up to net's line from its strip on track, at the free x nearest to near."""
        lo, hi = self.window(net, track)
        candidates = [snap(lo + 0.005 * i) for i in range(int((hi - lo) / 0.005) + 1)]
        candidates = [x for x in candidates if self.free(x)]
        assert candidates, f"no room for the {net} stub on track {track}"
        x = min(candidates, key=lambda x: abs(x - near))
        y = TRACK_Y[track]
        self.second_metal(x - STUB_W / 2, x + STUB_W / 2, min(line_y, y) - 0.185, max(line_y, y) + 0.185)
        self.via2(x, line_y)
        self.via(x, y)
        self.pin(net, track, x)

    def tracks(self):
        """First metal along each track: a strip for each run of one net's pins. No two
        strips may meet."""
        for track, y in TRACK_Y.items():
            pins = sorted((x, net) for (net, t), xs in self.pins.items() if t == track for x in xs)
            runs = []
            for x, net in pins:
                if runs and runs[-1][2] == net:
                    runs[-1][1] = x
                else:
                    runs.append([x, x, net])
            for (a1, a2, na), (b1, b2, nb) in zip(runs, runs[1:]):
                assert b1 - a2 >= 0.29 + 0.14 - 1e-6, f"{na} and {nb} meet on track {track}"
            for x1, x2, net in runs:
                self.d.box(MET1, x1 - CUT / 2 - 0.06, y - CUT / 2 - 0.03, x2 + CUT / 2 + 0.06, y + CUT / 2 + 0.03)


def floorplan():
    """Every group from left to right, the x of the two tap pairs, the latch and keeper groups,
    and the x of each column's SO gate."""
    so = [k * CELL_W + PORT_LINES["SO"] for k in range(4)]
    slot0 = [Group(tristate(0)).at(EDGE + DIFF_END)]
    slot0.append(Group(inverter(0)).after(slot0[0]))
    # column 1 mirrored, its SO gate right under its SO track
    slot1 = [Group(tristate(1)[::-1]).at(so[1] - TO_CROSS - GATE_GAP)]
    left = Group(inverter(1)[::-1]).at(0.0)
    slot1.insert(0, left.at(slot1[0].left - GROUP_SPACE - DIFF_END - (left.xs[-1] - left.xs[0])))
    assert slot1[0].left >= slot0[1].right + GROUP_SPACE - 1e-6
    taps_left = snap(slot1[1].right + GROUP_SPACE)

    # the latch moved on until the channel between its enables is free for the RLATB stub
    core = Group(latch_and_driver())
    start = taps_left + TAP_W + GROUP_SPACE + DIFF_END
    while True:
        core.at(start)
        lo, hi = core.x_of(3) - 0.035, core.x_of(5) + 0.035
        if any(channel_free(x) for x in (snap(lo + 0.005 * i) for i in range(int((hi - lo) / 0.005) + 1))):
            break
        start += 0.01
    keeper = Group(hold()).after(core)
    slot2 = [Group(tristate(2)).after(keeper)]
    slot2.append(Group(inverter(2)).after(slot2[0]))
    slot3 = [Group(tristate(3)).after(slot2[1])]
    slot3.append(Group(inverter(3)).after(slot3[0]))
    taps_right = snap(slot3[1].right + GROUP_SPACE)
    assert taps_right + TAP_W <= WIDTH - EDGE, "the tile is too narrow"
    so_gates = [slot0[0].x_of(1), slot1[1].x_of(2), slot2[0].x_of(1), slot3[0].x_of(1)]
    return slot0 + slot1 + [core, keeper] + slot2 + slot3, (taps_left, taps_right), core, keeper, so_gates


def feedthroughs():
    """Second-metal x spans that run the full height of the tile."""
    spans = []
    for k in range(4):
        x0 = k * CELL_W
        for net in ("VSS", "VDD"):
            spans.append((x0 + TRACKS[net] - TRACK_W / 2, x0 + TRACKS[net] + TRACK_W / 2, net))
        for net in ("WSEL", "D"):
            spans.append((x0 + RISERS[net] - RISER_W / 2, x0 + RISERS[net] + RISER_W / 2, net))
    return spans


def channel_free(x):
    h = STUB_W / 2 + 0.14
    so = [(k * CELL_W + PORT_LINES["SO"] - TRACK_W / 2, k * CELL_W + PORT_LINES["SO"] + TRACK_W / 2) for k in range(4)]
    return all(x + h <= a or x - h >= b for a, b, _ in feedthroughs()) and all(x + h <= a or x - h >= b for a, b in so)


def readmux(layout):
    """The mux tile as a cell of layout, spanning y 0 to its height, its top edge to abut the
    driver tiles. Returns the cell and its height."""
    t = Tile(layout)
    d = t.d
    groups, (taps_left, taps_right), core, keeper, so_gates = floorplan()
    for g in groups:
        t.group(g)
    windows = [t.taps(taps_left), t.taps(taps_right)]

    # implants, well and poly contact implant across the tile; the implants swap at the taps
    edges = [0.0] + [x for w in windows for x in w] + [WIDTH]
    for i in range(0, len(edges), 2):
        d.box(NSDM, edges[i], N_TOP + 0.125, edges[i + 1], N_BOTTOM - 0.125)
        d.box(PSDM, edges[i], P_TOP + 0.125, edges[i + 1], P_BOTTOM - 0.125)
    for x1, x2 in windows:
        d.box(PSDM, x1, N_TOP + 0.125, x2, N_BOTTOM - 0.125)
        d.box(NSDM, x1, P_TOP + 0.125, x2, P_BOTTOM - 0.125)
    well_bottom = P_BOTTOM - 0.18
    d.box(NWELL, 0, well_bottom, WIDTH, snap((N_BOTTOM - 0.34 + P_TOP + 0.18) / 2))
    d.box(NPC, 0, B_Y - CUT / 2 - 0.1, WIDTH, A_Y + CUT / 2 + 0.1)

    # height: the well, or the third-metal lines with half a spacing at each edge
    height = snap(max(-well_bottom, len(LINES) * (LINE_W + LINE_SPACE)))
    bottom = -height

    # SELECTB reaches the latch's enables from its track under them
    for i, side in ((1, -1), (7, 1)):
        x = core.x_of(i) + side * 0.16
        t.hop(x, "S", "B")
        t.pin("SELECTB", "S", x)
        t.pin("SELECTB", "B", x)
    # STOREB from the forward inverter to the keeper's input
    x = keeper.x_of(2)
    t.hop(x, "P", "B")
    t.pin("STOREB", "P", x)

    # second metal: the driver tiles' tracks on to the bottom edge, the SO tracks down to their gates
    for x1, x2, net in feedthroughs():
        t.second_metal(x1, x2, bottom, 0)
        if net in ("VSS", "VDD"):
            t.via((x1 + x2) / 2, VSS_Y if net == "VSS" else VDD_Y)
    for k, g_x in enumerate(so_gates):
        so = k * CELL_W + PORT_LINES["SO"]
        # SO of a gate away from its track runs along N and drops to the gate
        if abs(g_x - so) > 0.5:
            t.second_metal(so - TRACK_W / 2, so + TRACK_W / 2, N_TRACK_Y - 0.16, 0)
            t.via(so, N_TRACK_Y)
            t.pin(f"SO{k}", "N", so)
            t.pin(f"SO{k}", "N", g_x)
            t.hop(g_x, "N", "A")
        else:
            t.second_metal(so - TRACK_W / 2, so + TRACK_W / 2, A_Y - 0.16, 0)
            t.via(so, A_Y)
            t.pin(f"SO{k}", "A", so)

    # Q down to the bottom edge at the first free x right of its column
    q_x = core.x_of(10)
    via_x = next(snap(q_x + 0.005 * i) for i in range(200) if channel_free(snap(q_x + 0.005 * i)))
    t.via(via_x, P_TRACK_Y)
    t.pin("Q", "P", via_x)
    t.second_metal(via_x - STUB_W / 2, via_x + STUB_W / 2, bottom, P_TRACK_Y + 0.16)

    # third metal, edge to edge, each line down to its gates; the tightest windows first
    line_y = {net: snap(-LINE_SPACE / 2 - LINE_W / 2 - i * (LINE_W + LINE_SPACE)) for i, net in enumerate(LINES)}
    for net, y in line_y.items():
        d.box(MET3, 0, y - LINE_W / 2, WIDTH, y + LINE_W / 2)
    for net, track in (("RLATB", "B"), ("RLAT", "A"), ("CS0", "A"), ("CS1", "A"), ("CS2", "A"),
                       ("CS3", "A"), ("RLATB", "A"), ("RLAT", "B")):
        xs = t.pins[net, track]
        t.stub(net, track, line_y[net], sum(xs) / len(xs))

    # rails and tracks
    for y in (VSS_Y, VDD_Y):
        d.box(MET1, 0, y - 0.13, WIDTH, y + 0.13)
    t.tracks()

    # labels, then the tile moved up so that it spans y 0 to its height
    for k in range(4):
        x0 = k * CELL_W
        d.label(MET2, f"SO{k}", x0 + PORT_LINES["SO"], -0.1)
        d.label(MET2, "VSS", x0 + TRACKS["VSS"], bottom + 0.1)
        d.label(MET2, "VDD", x0 + TRACKS["VDD"], bottom + 0.1)
    for net, y in line_y.items():
        d.label(MET3, net, 0.3, y)
    d.label(MET2, "Q", via_x, bottom + 0.1)
    t.cell.transform(db.DTrans(db.DVector(0, height)))
    return t.cell, height


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    _, height = readmux(layout)
    layout.write(str(OUT / "kensel_readmux.gds"))
    print(f"kensel_readmux: {WIDTH:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
