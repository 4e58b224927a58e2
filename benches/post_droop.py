#!/usr/bin/env python3
"""Peak RBL droop of a read of a stored 1, from WL rising to the output latch closing."""

import stimulus
import waves
from waves import WaveError

NS = 1e-9
START_SHARE = 0.1


def droop(table, vdd):
    cycles = stimulus.droop_pattern()
    reads = [n for n, cycle in enumerate(cycles) if cycle.enable and not cycle.write]
    if len(reads) != 1:
        raise WaveError("the droop pattern needs exactly one read")
    n = reads[0]
    edge = stimulus.edge_ns(n) * NS
    end = stimulus.edge_ns(n + 1) * NS
    word_line = f"v(xmacro.wl{stimulus.DROOP_ROW})"
    rise = waves.crossings(table.time, table[word_line], START_SHARE * vdd, edge, end, 1)
    if not rise:
        raise WaveError(f"{word_line} does not rise in the read")
    close = waves.crossings(table.time, table["v(xmacro.rlat)"], vdd / 2, rise[0], end, -1)
    if not close:
        raise WaveError("the output latch does not close in the read")
    worst = 0.0
    for bit in range(stimulus.BITS):
        column = 4 * bit + stimulus.DROOP_POSITION
        lowest = waves.minimum(table.time, table[f"v(xmacro.rbl{column})"], rise[0], close[0])
        worst = max(worst, vdd - lowest)
    return worst


def compute(table=None, vdd=None):
    vdd = waves.supply() if vdd is None else vdd
    table = waves.read_table(waves.run_folder() / "droop.txt") if table is None else table
    return {"droop_mv": droop(table, vdd) * 1000}


if __name__ == "__main__":
    waves.main(compute)
