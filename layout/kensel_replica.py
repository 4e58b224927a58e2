#!/usr/bin/env python3
"""Draws the Kensel replica column, kensel_replica, into build/layout/kensel_replica.gds."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import CUT, LI, MET2, Drawing, Row, rail  # noqa: E402
from kensel_column import (  # noqa: E402
    CELL_H, PORT_LINES, ROWS, TRACK_W, TRACKS, bitcell, end_taps, foot, place_rows)

# extra RBL load, as XMLOAD in spice/kensel_replica.spice
LOAD_W, LOAD_L, LOAD_NF = 3.5, 1.0, 2
LOAD_X = 0.855        # keeps its contacts clear of the vias to the tracks

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/kensel_replica.gds")


def replica_cell(layout):
    """The data cell unchanged, with Q strapped to its VSS edge on local interconnect; the
    cell of a column already drawn in layout is taken as it is."""
    bit, marks = bitcell(db.Layout())
    bit = layout.cell("kensel_bitcell") or bitcell(layout)[0]
    cell = layout.create_cell("kensel_replica_cell")
    cell.insert(db.DCellInstArray(bit.cell_index(), db.DTrans()))
    q_x, q_y, _ = marks["Q"]
    Drawing(layout, cell).box(LI, q_x - CUT / 2, 0, q_x + CUT / 2, q_y)
    return cell, {"QB": marks["QB"], "X": marks["X"]}


def replica(layout):
    """The replica as cell kensel_replica of layout."""
    top = layout.create_cell("kensel_replica")
    cell, marks = replica_cell(layout)
    d = Drawing(layout, top)
    place_rows(d, cell, marks, lambda row, mark: f"{mark}{row}")
    height = ROWS * CELL_H
    base = foot(d)
    top_edge = end_taps(d, height, 1)

    # load under the foot; its sources and drains also tie WWL and WWLB to VSS
    t = TRACKS
    load = Row(d, "n", LOAD_X, base - 0.2, LOAD_W / LOAD_NF, LOAD_L, LOAD_NF)
    sides = [load.middle(k) for k in range(LOAD_NF + 1)]
    rail(d, load.mid, sides[0], sides[-1], vias=[t["WWLB"], t["VSS"], t["WWL"]])
    rail(d, load.bar_y, load.gate(sides[1]), sides[1], vias=[t["RBL"]])
    bottom = load.bar_y - 0.4

    reach = {"VSS": (bottom, top_edge), "VDD": (bottom, top_edge), "RBL": (load.bar_y, height),
             "WWLB": (load.mid, height), "WWL": (load.mid, height), "VVSS": (base, height)}
    for track, x in t.items():
        y1, y2 = reach[track]
        d.box(MET2, x - TRACK_W / 2, y1, x + TRACK_W / 2, y2)
    for port in ("RBL", "VSS", "VDD"):
        d.label(MET2, port, t[port], base + 0.2)
    d.label(MET2, "VVSS", t["VVSS"], height / 2)
    for line, x in PORT_LINES.items():
        d.box(MET2, x - TRACK_W / 2, bottom, x + TRACK_W / 2, -0.6)
        d.label(MET2, "RDONE" if line == "SO" else line, x, base + 0.2)
    return top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    replica(layout)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))


if __name__ == "__main__":
    main()
