#!/usr/bin/env python3
"""Draws the Kensel core, kensel_core, into build/layout/kensel_core.gds: the row decoder, the
16 columns and the replica, a column driver under each data column and a read mux under
each four, placed from their own scripts and abutted.

Beyond abutment the core draws only straight runs: the lines of the driver and mux rows out
to the left edge, the decoder's inputs and RDONE down to the bottom edge, the write selects
and the data joined under the muxes, and a VDD and a VSS strap that join the blocks' supply
tracks. Every port is labelled in the top cell.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import MET2, MET3, Drawing, snap  # noqa: E402
from kensel_coldrv import driver  # noqa: E402
from kensel_column import CELL_W, PORT_LINES, TRACK_W, TRACKS, column  # noqa: E402
from kensel_readmux import readmux  # noqa: E402
from kensel_replica import replica  # noqa: E402
from kensel_rowdec import rowdec  # noqa: E402

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/kensel_core.gds")

COLUMNS = 16
BITS = 4
REPLICA_X = COLUMNS * CELL_W
RISERS = {"WSEL": 2.00, "D": 2.40}       # in each driver tile, as layout/kensel_coldrv.py
RISER_W = 0.20
LINE_W = 0.34                             # third-metal straps
LINE_PITCH = 0.70
EDGE_MARGIN = 0.6                         # pins stop this far past the last strap


def labels(cell, layer_index):
    return {shape.text.string: shape.text for shape in cell.shapes(layer_index).each(db.Shapes.STexts)}


def full_width_lines(layout, cell, width):
    """Third-metal lines that cross cell from edge to edge, as {label: (y1, y2)}; a line with
    no label of its own is named by its order from the top."""
    index = layout.layer(*MET3)
    texts = labels(cell, layout.layer(70, 5))
    lines = {}
    for shape in cell.shapes(index).each():
        box = shape.dbbox()
        if box.left <= 1e-6 and box.right >= width - 1e-6:
            names = [name for name, text in texts.items() if box.bottom <= text.y * layout.dbu <= box.top]
            lines[names[0] if names else f"line{len(lines)}"] = (box.bottom, box.top)
    return lines


class Core:
    def __init__(self, layout):
        self.layout = layout
        self.top = layout.create_cell("kensel_core")
        self.d = Drawing(layout, self.top)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def via2(self, x, y):
        """A via from a narrow second-metal run to a third-metal line."""
        self.d.via2(x, y, m2_dx=0.04)

    def riser(self, x, y1, y2, width=TRACK_W):
        self.d.box(MET2, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def line(self, y, x1, x2):
        self.d.box(MET3, x1, y - LINE_W / 2, x2, y + LINE_W / 2)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    core = Core(layout)
    d = core.d

    col, base = column(layout)
    rep = replica(layout)
    tile, tile_height = driver(layout)
    mux, mux_height = readmux(layout)
    decoder = rowdec(layout)

    tile_y = base - tile_height
    mux_y = tile_y - mux_height
    mux_bottom = mux_y
    left = decoder.dbbox().left
    for c in range(COLUMNS):
        core.place(col, c * CELL_W, 0)
        core.place(tile, c * CELL_W, tile_y)
    core.place(rep, REPLICA_X, 0)
    for b in range(BITS):
        core.place(mux, b * 4 * CELL_W, mux_y)
    core.place(decoder, 0, 0)

    # straps under the muxes, from the top: write selects, data, VSS, VDD
    strap_y = {f"WSEL{p}": mux_bottom - 0.6 - p * LINE_PITCH for p in range(4)}
    strap_y["D"] = strap_y["WSEL3"] - LINE_PITCH
    strap_y["VSS"] = strap_y["D"] - LINE_PITCH
    strap_y["VDD"] = strap_y["VSS"] - LINE_PITCH
    strap_y = {net: snap(y) for net, y in strap_y.items()}
    bottom = snap(strap_y["VDD"] - LINE_W / 2 - EDGE_MARGIN)

    # driver-row and mux-row lines out to the left edge, and PREB on to the replica's foot
    tile_lines = full_width_lines(layout, tile, CELL_W)
    tile_lines["PREB"] = tile_lines.pop(next(name for name in tile_lines if name.startswith("line")))
    for net, (y1, y2) in tile_lines.items():
        x2 = REPLICA_X + PORT_LINES["PREB"] + 0.3 if net == "PREB" else 0
        d.box(MET3, left, tile_y + y1, x2, tile_y + y2)
        d.label(MET3, net, left + 0.3, tile_y + (y1 + y2) / 2)
    preb_y = tile_y + sum(tile_lines["PREB"]) / 2
    rep_bottom = rep.dbbox().bottom
    core.riser(REPLICA_X + PORT_LINES["PREB"], rep_bottom, preb_y - 0.2)
    core.via2(REPLICA_X + PORT_LINES["PREB"], preb_y)
    for net, (y1, y2) in full_width_lines(layout, mux, 4 * CELL_W).items():
        d.box(MET3, left, mux_y + y1, 0, mux_y + y2)
        d.label(MET3, net, left + 0.3, mux_y + (y1 + y2) / 2)

    # the decoder's pins: WLEN up to its line, the address down to the bottom edge
    pins = labels(decoder, layout.layer(69, 5))
    wlen_y = tile_y + sum(tile_lines["WLEN"]) / 2
    for net, text in pins.items():
        x, y = text.x * layout.dbu, decoder.dbbox().bottom
        if net == "WLEN":
            core.riser(x, y, wlen_y - 0.2)
            core.via2(x, wlen_y)
        elif net in ("VDD", "VSS"):
            core.riser(x, y, strap_y[net] - 0.2)
            core.via2(x, strap_y[net])
        else:
            core.riser(x, y, bottom)
            d.label(MET2, f"AQ{net[1:]}", x, bottom + 0.2)

    # write selects and data from each driver tile's risers, through the mux, to their straps
    for c in range(COLUMNS):
        bit, position = divmod(c, 4)
        x0 = c * CELL_W
        wsel = x0 + RISERS["WSEL"]
        core.riser(wsel, mux_bottom, strap_y[f"WSEL{position}"] - 0.2, RISER_W)
        core.via2(wsel, strap_y[f"WSEL{position}"])
        data = x0 + RISERS["D"]
        core.riser(data, mux_bottom, bottom if position == 0 else strap_y["D"] - 0.2, RISER_W)
        core.via2(data, strap_y["D"])
        if position == 0:
            d.label(MET2, f"DQ{bit}", data, bottom + 0.2)
        for net in ("VSS", "VDD"):
            x = x0 + TRACKS[net]
            core.riser(x, mux_bottom, strap_y[net] - 0.2)
            core.via2(x, strap_y[net])
    last = {p: (12 + p) * CELL_W + RISERS["WSEL"] for p in range(4)}
    for p in range(4):
        core.line(strap_y[f"WSEL{p}"], left, last[p] + 0.3)
        d.label(MET3, f"WSEL{p}", left + 0.3, strap_y[f"WSEL{p}"])
    for b in range(BITS):
        x0 = b * 4 * CELL_W + RISERS["D"]
        core.line(strap_y["D"], x0 - 0.3, x0 + 3 * CELL_W + 0.3)

    # the replica: RDONE to the bottom edge, VVSSB to VDD, its supplies to the straps
    rdone = REPLICA_X + PORT_LINES["SO"]
    core.riser(rdone, rep_bottom, bottom)
    d.label(MET2, "RDONE", rdone, bottom + 0.2)
    for net, x in (("VDD", REPLICA_X + PORT_LINES["VVSSB"]), ("VDD", REPLICA_X + TRACKS["VDD"]),
                   ("VSS", REPLICA_X + TRACKS["VSS"])):
        core.riser(x, rep_bottom, strap_y[net] - 0.2)
        core.via2(x, strap_y[net])
    right = REPLICA_X + CELL_W - 0.2
    for net in ("VSS", "VDD"):
        core.line(strap_y[net], left, right)
        d.label(MET3, net, left + 0.3, strap_y[net])

    # Q of each mux to the bottom edge
    for b in range(BITS):
        text = labels(mux, layout.layer(69, 5))["Q"]
        x = b * 4 * CELL_W + text.x * layout.dbu
        core.riser(x, mux_bottom, bottom)
        d.label(MET2, f"Q{b}", x, bottom + 0.2)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    box = core.top.dbbox()
    print(f"kensel_core: {box.width():.2f} by {box.height():.2f} um, {box.width() * box.height():.1f} um2, "
          f"{box.width() * box.height() / 256:.2f} um2 a bit")


if __name__ == "__main__":
    main()
