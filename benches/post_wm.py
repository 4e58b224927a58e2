#!/usr/bin/env python3
"""Write margin: VDD less the WL voltage at which the cell flips, worse of write 1 and write 0."""

import waves
from waves import WaveError

NS = 1e-9
WRITE_ONE_END_NS = 120.0


def flipping_word_line(table, vdd):
    """WL voltage when Q crosses VDD/2, rising in the write 1 and falling in the write 0."""
    split = WRITE_ONE_END_NS * NS
    levels = []
    for direction, start, stop in ((1, table.time[0], split), (-1, split, table.time[-1])):
        flips = waves.crossings(table.time, table["v(xcell.q)"], vdd / 2, start, stop, direction)
        if not flips:
            kind = "write 1" if direction > 0 else "write 0"
            raise WaveError(f"the cell does not flip in the {kind}, even with WL at VDD")
        levels.append(table.at("v(wl)", flips[0]))
    return levels


def compute(table=None, vdd=None):
    vdd = waves.supply() if vdd is None else vdd
    table = waves.read_table(waves.run_folder() / "wm.txt") if table is None else table
    return {"wm_mv": (vdd - max(flipping_word_line(table, vdd))) * 1000}


if __name__ == "__main__":
    waves.main(compute)
