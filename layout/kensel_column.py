#!/usr/bin/env python3
"""Draws the Kensel bit column, kensel_column, into build/layout/kensel_column.gds."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (  # noqa: E402
    CUT, CUT_GATE, DIFF, DIFF_EXT, DIFF_SPACE, GATE_EXT, IMPLANT, LI, LICON, MET1, MET2, MET3, NPC,
    NSDM, NWELL, POLY, POLY_DIFF, PSDM, TAP, WELL_N, WELL_P, Drawing, Row, next_top, rail, up_reach)

# device sizes, um, from spice/
CELL_N_W, CELL_N_L = 0.64, 0.30          # MN1, MN2
CELL_P_W, CELL_P_L = 0.42, 0.60          # MP1, MP2
PASS_W, PASS_L = 0.42, 0.15              # M5, M6
READ_W, READ_L = 0.84, 0.15              # M7
STACK_W, STACK_L = 0.42, 0.15            # M8
PRECHARGE_W, PRECHARGE_L, PRECHARGE_NF = 0.84, 0.15, 1
KEEPER_W, KEEPER_L, KEEPER_NF = 0.42, 2.0, 1
SENSE_P_W, SENSE_P_L, SENSE_P_NF = 1.68, 0.20, 2
SENSE_N_W, SENSE_N_L, SENSE_N_NF = 0.42, 0.50, 1
VVSS_P_W, VVSS_P_L, VVSS_P_NF = 7.0, 0.20, 4
VVSS_N_W, VVSS_N_L, VVSS_N_NF = 4.0, 0.15, 4

ROWS = 16
OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/kensel_column.gds")

# bit cell plan, um; the cell is mirrored at both edges
CELL_H = 1.60
LEFT_PAD_X = 0.20     # left poly contacts (MN1 gate, WWLB, WL)
A_RIGHT = 1.40        # right edge of the RBL strip (M7, M5, MN1)
C_LEFT = 1.87         # left edge of the VVSS strip (M8, M6, MN2)
QB_PAD_X = 2.48
WWL_PAD_X = 2.90
Q_PAD_X = 2.82
P1_LEFT = 3.49        # MP1, VDD at the top edge
P2_LEFT = 4.345       # MP2, VDD at the bottom edge
CELL_W = 5.00
TRACKS = {"WWLB": 0.74, "RBL": 1.15, "VSS": 1.55, "VVSS": 1.95, "WWL": 3.01, "VDD": 3.70}
TRACK_W = 0.26
QB_RAIL = (0.27, 0.50)
Q_RAIL = (0.64, 0.87)
WL_RAIL = (1.10, 1.40)


def bitcell(layout):
    """One cell, VSS and VDD contacts on the bottom edge, RBL and VVSS on the top edge."""
    cell = layout.create_cell("kensel_bitcell")
    d = Drawing(layout, cell)
    h = CELL_H
    edge = CUT / 2 + 0.04                              # diffusion past a shared edge contact
    # gate rows
    n_gate = (CUT / 2 + CUT_GATE, CUT / 2 + CUT_GATE + CELL_N_L)
    read_gate = (h - CUT / 2 - CUT_GATE - READ_L, h - CUT / 2 - CUT_GATE)
    x_top = read_gate[0]
    jog = n_gate[1] + DIFF_EXT                        # MN1, MN2 width ends here
    wide_x = read_gate[0] - DIFF_EXT                  # M7 width starts here
    pass_gate = (x_top - max(2 * POLY_DIFF + 0.15, DIFF_EXT + POLY_DIFF) - PASS_L,
                 x_top - max(2 * POLY_DIFF + 0.15, DIFF_EXT + POLY_DIFF))
    q_contact = n_gate[1] + CUT_GATE + CUT / 2 + 0.025
    assert pass_gate[0] >= max(jog + POLY_DIFF, q_contact + CUT / 2 + CUT_GATE) - 1e-9

    # RBL strip: MN1, M5, M7
    a = A_RIGHT
    d.box(DIFF, a - CELL_N_W, -edge, a, jog)
    d.box(DIFF, a - PASS_W, jog, a, wide_x)
    d.box(DIFF, a - READ_W, wide_x, a, h + edge)
    # VVSS strip: MN2, M6, M8
    c = C_LEFT
    d.box(DIFF, c, -edge, c + CELL_N_W, jog)
    d.box(DIFF, c, jog, c + max(PASS_W, STACK_W), h + edge)
    # X joins the strips between the gate rows
    d.box(DIFF, a, pass_gate[1] + POLY_DIFF, c, x_top - POLY_DIFF)
    d.box(NSDM, a - READ_W - IMPLANT, -edge - IMPLANT, c + CELL_N_W + IMPLANT, h + edge + IMPLANT)

    # p strips in the well
    p1, p2 = P1_LEFT, P2_LEFT
    p1_gate = (h - CUT / 2 - CUT_GATE - CELL_P_L, h - CUT / 2 - CUT_GATE)
    p2_gate = (CUT / 2 + CUT_GATE, CUT / 2 + CUT_GATE + CELL_P_L)
    p1_drain = p1_gate[0] - CUT_GATE - CUT / 2
    p2_drain = p2_gate[1] + CUT_GATE + CUT / 2
    d.box(DIFF, p1, p1_drain - CUT / 2 - 0.06, p1 + CELL_P_W, h + edge)
    d.box(DIFF, p2, -edge, p2 + CELL_P_W, p2_drain + CUT / 2 + 0.06)
    well = (p1 - WELL_P, p2 + CELL_P_W + WELL_P)
    d.box(NWELL, well[0], 0, well[1], h)
    d.box(PSDM, p1 - IMPLANT, -edge - IMPLANT, p2 + CELL_P_W + IMPLANT, h + edge + IMPLANT)

    # gates
    lx = LEFT_PAD_X
    d.box(POLY, lx - 0.08, n_gate[0], a + GATE_EXT, n_gate[1])                   # MN1 (QB)
    d.poly_contact(lx + CUT / 2, 0.24, li_dx=0.08)
    d.box(POLY, lx - 0.08, pass_gate[0], a + GATE_EXT, pass_gate[1])             # M5 (WWLB)
    wwlb_y = 0.86
    d.poly_contact(lx + CUT / 2, wwlb_y)
    d.box(POLY, lx - 0.08, read_gate[0], a + GATE_EXT, read_gate[1])             # M7 (WL)
    wl_y = 1.36
    d.poly_contact(lx + CUT / 2, wl_y)
    d.box(NPC, lx + CUT / 2 - 0.185, -0.1, lx + CUT / 2 + 0.185, h + 0.1)

    q_pad = (Q_PAD_X + CUT / 2, 0.255)
    d.box(POLY, c - GATE_EXT, n_gate[0], p2 + CELL_P_W + GATE_EXT, n_gate[1])      # MN2, MP2 (Q)
    d.box(POLY, p2 - GATE_EXT, p2_gate[0], p2 + CELL_P_W + GATE_EXT, p2_gate[1])
    d.poly_contact(*q_pad, li_dx=0.0, li_dy=0.08)
    wwl_pad = (WWL_PAD_X + CUT / 2, 0.86)
    d.box(POLY, c - GATE_EXT, pass_gate[0], wwl_pad[0] + CUT / 2 + 0.08, pass_gate[1])  # M6 (WWL)
    d.poly_contact(*wwl_pad, li_dx=0.0, li_dy=0.08)
    qb_pad = (QB_PAD_X + CUT / 2, 1.36)
    d.box(POLY, c - GATE_EXT, read_gate[0], p1 - GATE_EXT, read_gate[1])          # M8, MP1 (QB)
    d.box(POLY, p1 - GATE_EXT, p1_gate[0], p1 + CELL_P_W + GATE_EXT, p1_gate[1])
    d.poly_contact(*qb_pad)
    d.box(NPC, QB_PAD_X - 0.1, -0.1, WWL_PAD_X + CUT + 0.1, h + 0.1)

    # diffusion contacts
    a_mid = a - CELL_N_W / 2
    c_mid = c + CELL_N_W / 2
    d.licon(a_mid, 0)                                                          # VSS
    d.licon(c_mid, 0)
    d.box(LI, a_mid - 0.165, -CUT / 2, c_mid + 0.165, CUT / 2)
    q_x = a - PASS_W / 2
    d.licon(q_x, q_contact, li_dx=0.0, li_dy=0.08)                              # Q
    d.box(LI, q_x - CUT / 2, q_contact, q_x + CUT / 2, sum(Q_RAIL) / 2 + CUT / 2)
    qb_x = c + PASS_W / 2
    d.licon(qb_x, q_contact, li_dx=0.08)                                       # QB
    d.box(LI, qb_x, q_contact - CUT / 2, qb_pad[0] + CUT / 2, q_contact + CUT / 2)
    d.box(LI, qb_pad[0] - CUT / 2, sum(QB_RAIL) / 2 - CUT / 2, qb_pad[0] + CUT / 2, qb_pad[1])
    rbl_x = (a - READ_W + 0.14 + CUT / 2, a - 0.13 - CUT / 2)
    for x in rbl_x:                                                            # RBL
        d.licon(x, h)
    d.box(LI, rbl_x[0] - 0.165, h - CUT / 2, rbl_x[1] + 0.165, h + CUT / 2)
    vvss_x = c + STACK_W / 2
    d.licon(vvss_x, h, li_dx=0.0, li_dy=0.08)                                  # VVSS
    p1_x, p2_x = p1 + CELL_P_W / 2, p2 + CELL_P_W / 2
    d.licon(p1_x, h, li_dx=0.0, li_dy=0.08)                                    # VDD
    d.licon(p2_x, 0)
    d.licon(p1_x, p1_drain, li_dx=0.0, li_dy=0.08)                             # Q
    d.box(LI, q_pad[0] - CUT / 2, q_pad[1] - CUT / 2 - 0.08, p1_x + CUT / 2, q_pad[1] + CUT / 2 + 0.08)
    d.box(LI, p1_x - CUT / 2, q_pad[1] - CUT / 2 - 0.08, p1_x + CUT / 2, p1_drain + CUT / 2 + 0.08)
    d.licon(p2_x, p2_drain, li_dx=0.0, li_dy=0.08)                             # QB
    d.box(LI, p2_x - CUT / 2, sum(QB_RAIL) / 2 - CUT / 2, p2_x + CUT / 2, p2_drain)

    # first metal: QB and Q rails, pads
    qb_y, q_y = sum(QB_RAIL) / 2, sum(Q_RAIL) / 2
    d.box(LI, lx - 0.08, 0.24, lx + CUT + 0.08, qb_y + CUT / 2)
    for x in (lx + CUT / 2, qb_pad[0], p2_x):
        d.mcon(x, qb_y)
    d.box(MET1, lx - 0.06, QB_RAIL[0], p2_x + CUT / 2 + 0.06, QB_RAIL[1])
    for x in (q_x, p1_x):
        d.mcon(x, q_y)
    d.box(MET1, q_x - CUT / 2 - 0.06, Q_RAIL[0], p1_x + CUT / 2 + 0.06, Q_RAIL[1])

    # vertical tracks on the second metal
    for x in TRACKS.values():
        d.box(MET2, x - TRACK_W / 2, 0, x + TRACK_W / 2, h)
    # WWLB
    d.mcon(lx + CUT / 2, wwlb_y)
    d.via(TRACKS["WWLB"], wwlb_y)
    d.box(MET1, lx - 0.06, wwlb_y - 0.16, TRACKS["WWLB"] + 0.16, wwlb_y + 0.16)
    # WWL
    wwl_y = 1.17
    d.box(LI, wwl_pad[0] - CUT / 2, wwl_pad[1], wwl_pad[0] + CUT / 2, wwl_y + 0.04)
    d.mcon(wwl_pad[0], wwl_y - 0.045)
    d.via(TRACKS["WWL"], wwl_y)
    d.box(MET1, wwl_pad[0] - CUT / 2 - 0.06, wwl_y - 0.16, TRACKS["WWL"] + 0.16, wwl_y + 0.16)
    # WL, up to the third metal
    d.mcon(lx + CUT / 2, wl_y)
    d.via(lx + CUT / 2, wl_y, dx=0.085, dy=0.085, m2_dx=0.085, m2_dy=0.085)
    d.via2(lx + CUT / 2, sum(WL_RAIL) / 2)
    d.box(MET3, 0, WL_RAIL[0], CELL_W, WL_RAIL[1])
    # VSS, VDD on the bottom edge
    d.mcon(TRACKS["VSS"], 0, m1_dx=0.06, m1_dy=0.045)
    d.via(TRACKS["VSS"], 0)
    d.mcon(p2_x, 0, m1_dx=0.06, m1_dy=0.045)
    d.via(TRACKS["VDD"], 0)
    d.box(MET1, TRACKS["VDD"] - 0.16, -0.13, p2_x + CUT / 2 + 0.06, 0.13)
    # RBL, VVSS, VDD on the top edge
    d.mcon(TRACKS["RBL"], h, m1_dx=0.06, m1_dy=0.045)
    d.via(TRACKS["RBL"], h)
    d.mcon(vvss_x, h, m1_dx=0.06, m1_dy=0.045)
    d.via(TRACKS["VVSS"], h)
    d.box(MET1, TRACKS["VVSS"] - 0.16, h - 0.13, vvss_x + CUT / 2 + 0.06, h + 0.13)
    d.mcon(p1_x, h, m1_dx=0.06, m1_dy=0.045)
    d.via(TRACKS["VDD"], h)

    marks = {"Q": (q_x, q_y, MET1), "QB": (qb_pad[0], qb_y, MET1),
             "X": ((a + c) / 2, (pass_gate[1] + x_top) / 2, DIFF)}
    return cell, marks


def end_taps(d, edge, sign):
    """Substrate taps under the n strips and well taps beside them, past a column edge."""
    t = TRACKS
    near = edge + sign * (CUT / 2 + 0.04 + DIFF_SPACE)
    far = near + sign * 0.26
    mid = (near + far) / 2
    p_tap = (A_RIGHT - CELL_N_W, C_LEFT + CELL_N_W)
    n_tap = (P1_LEFT, P2_LEFT + CELL_P_W)
    implant_edge = edge + sign * (0.125 + IMPLANT)
    for (x0, x1), track, implant in ((p_tap, t["VSS"], PSDM), (n_tap, t["VDD"], NSDM)):
        d.box(TAP, x0, near, x1, far)
        d.box(implant, x0 - IMPLANT, implant_edge, x1 + IMPLANT, far + sign * IMPLANT)
        xs = [x0 + 0.12 + CUT / 2 + 0.34 * k for k in range(int((x1 - x0 - 0.24 - CUT) / 0.34 + 1e-6) + 1)]
        for x in xs:
            d.cut(LICON, x, mid)
        d.box(LI, xs[0] - CUT / 2 - 0.08, mid - CUT / 2, xs[-1] + CUT / 2 + 0.08, mid + CUT / 2)
        d.mcon(track, mid, m1_dx=0.06, m1_dy=0.045)
        d.via(track, mid)
    d.box(NWELL, n_tap[0] - WELL_P, edge, n_tap[1] + WELL_P, far + sign * WELL_P)
    return far


PORT_LINES = {"SO": 0.24, "PREB": 4.25, "VVSSB": 4.70}


def foot(d):
    """Taps, precharge, half keeper, sense stage and VVSS driver under cell 0."""
    t, lines = TRACKS, PORT_LINES
    tap_bottom = end_taps(d, 0.0, -1)
    well_top = tap_bottom - 0.13
    x0 = 0.30

    # half keeper RBL | SO | VDD, precharge VDD | PREB | RBL
    top = min(well_top - WELL_P, tap_bottom - 0.14 - 0.13 - up_reach(KEEPER_W))
    keep = Row(d, "p", x0, top, KEEPER_W, KEEPER_L, KEEPER_NF)
    pre = Row(d, "p", keep.end + DIFF_SPACE, top, PRECHARGE_W, PRECHARGE_L, PRECHARGE_NF)
    pre.up_y = keep.up_y
    rail(d, keep.up_y, keep.up(0), pre.up(1), vias=[t["RBL"]])
    rail(d, keep.mid, keep.middle(1), keep.columns[1], vias=[t["VDD"]])
    rail(d, pre.mid, pre.middle(0), t["VDD"])
    rail(d, keep.bar_y, keep.gate(keep.gates[0] - 0.6), keep.gates[0] - 0.6, vias=[lines["SO"]])
    rail(d, pre.bar_y, pre.gate(pre.gates[0]), pre.gates[0], vias=[lines["PREB"]])
    d.box(PSDM, x0 - IMPLANT, tap_bottom - IMPLANT, pre.end + IMPLANT, pre.bottom - IMPLANT)

    # sense pull-up SO | RBL | VDD | RBL | SO, VVSS pull-up VDD | VVSSB | VVSS | ...
    top = next_top(pre.bottom, SENSE_P_W / SENSE_P_NF)
    sp = Row(d, "p", x0, top, SENSE_P_W / SENSE_P_NF, SENSE_P_L, SENSE_P_NF)
    vp = Row(d, "p", sp.end + DIFF_SPACE, top, VVSS_P_W / VVSS_P_NF, VVSS_P_L, VVSS_P_NF)
    so = [sp.up(k) for k in range(0, SENSE_P_NF + 1, 2)]
    rail(d, sp.up_y, so[0], so[-1], vias=[lines["SO"]])
    vdd = [sp.middle(k) for k in range(1, SENSE_P_NF + 1, 2)]
    d.mcon(vp.columns[0], sp.mid)
    rail(d, sp.mid, vdd[0], vp.columns[0])
    rail(d, sp.bar_y, sp.gate(sum(sp.gates) / len(sp.gates)), sp.gates[0], vias=[t["RBL"]])
    ups = [vp.up(k) for k in range(1, VVSS_P_NF + 1, 2)]
    rail(d, vp.up_y, ups[0], ups[-1], vias=[t["VVSS"]])
    mids = [vp.middle(k) for k in range(0, VVSS_P_NF + 1, 2)]
    rail(d, vp.mid, mids[0], mids[-1], vias=[t["VDD"]])
    rail(d, vp.bar_y, vp.gate(vp.gates[-1]), vp.gates[-1], vias=[lines["VVSSB"]])
    d.box(PSDM, x0 - IMPLANT, sp.top + IMPLANT, vp.end + IMPLANT, vp.bottom - IMPLANT)
    bottom = min(sp.bottom, vp.bottom)
    well_bottom = bottom - WELL_P
    d.box(NWELL, 0, well_bottom, CELL_W, well_top)

    # sense pull-down SO | RBL | VSS, VVSS pull-down VSS | VVSSB | VVSS | ...
    w = VVSS_N_W / VVSS_N_NF
    top = min(next_top(bottom, min(w, SENSE_N_W)), well_bottom - WELL_N)
    sn = Row(d, "n", x0, top, SENSE_N_W, SENSE_N_L, SENSE_N_NF)
    vn = Row(d, "n", sn.end + DIFF_SPACE, top, w, VVSS_N_L, VVSS_N_NF)
    vn.up_y = sn.up_y
    rail(d, sn.mid, sn.middle(0), sn.columns[0], vias=[lines["SO"]])
    rail(d, sn.bar_y, sn.gate(sn.gates[0]), sn.gates[0], vias=[t["RBL"]])
    ups = [sn.up(1)] + [vn.up(k) for k in range(0, VVSS_N_NF + 1, 2)]
    rail(d, sn.up_y, ups[0], ups[-1], vias=[t["VSS"]])
    mids = [vn.middle(k) for k in range(1, VVSS_N_NF + 1, 2)]
    rail(d, vn.mid, mids[0], mids[-1], vias=[t["VVSS"]])
    rail(d, vn.bar_y, vn.gate(vn.gates[-1]), vn.gates[-1], vias=[lines["VVSSB"]])
    d.box(NSDM, x0 - IMPLANT, top + IMPLANT, vn.end + IMPLANT, min(sn.bottom, vn.bottom) - IMPLANT)
    assert max(pre.end, vp.end, vn.end) <= CELL_W - 0.5, "a foot row no longer fits the column"
    return min(sn.bar_y, vn.bar_y) - 0.4


def place_rows(d, cell, marks, name):
    """The cell in every row, mirrored in pairs, with each mark labelled name(row, mark)."""
    for row in range(ROWS):
        mirrored = row % 2 == 1
        trans = db.DCplxTrans(1, 0, mirrored, db.DVector(0, (row + mirrored) * CELL_H))
        d.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        for mark, (x, y, layer) in marks.items():
            p = trans * db.DPoint(x, y)
            d.label(layer, name(row, mark), p.x, p.y)
        wl = trans * db.DPoint(0.3, sum(WL_RAIL) / 2)
        d.label(MET3, f"WL{row}", wl.x, wl.y)


def column(layout, name="kensel_column"):
    """The column as cell name of layout: 16 cells, the foot, the end taps and the port labels.

    Returns the cell and the bottom edge of its second-metal tracks.
    """
    top = layout.create_cell(name)
    cell, marks = bitcell(layout)
    d = Drawing(layout, top)
    place_rows(d, cell, marks, lambda row, mark: f"XCELL{row}/{mark}")
    height = ROWS * CELL_H
    base = foot(d)
    top_edge = end_taps(d, height, 1)
    for track, x in TRACKS.items():
        reach = top_edge if track in ("VSS", "VDD") else height
        d.box(MET2, x - TRACK_W / 2, base, x + TRACK_W / 2, reach)
        if track != "VVSS":
            d.label(MET2, track, x, base + 0.2)
    d.label(MET2, "VVSS", TRACKS["VVSS"], height / 2)
    for port, x in PORT_LINES.items():
        d.box(MET2, x - TRACK_W / 2, base, x + TRACK_W / 2, -0.6)
        d.label(MET2, port, x, base + 0.2)
    return top, base


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    column(layout)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))


if __name__ == "__main__":
    main()
