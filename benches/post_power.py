#!/usr/bin/env python3
"""Average supply power over whole cycles of alternating reads and writes."""

import stimulus
import waves
from waves import WaveError

NS = 1e-9


def average_power(table, vdd):
    start = stimulus.edge_ns(stimulus.POWER_FIRST_CYCLE) * NS
    stop = stimulus.edge_ns(stimulus.POWER_FIRST_CYCLE + stimulus.POWER_CYCLES) * NS
    edges = waves.crossings(table.time, table["v(clk)"], vdd / 2, start - NS, stop + NS, 1)
    if len(edges) != stimulus.POWER_CYCLES + 1:
        raise WaveError(f"{len(edges)} clock edges in the window, not {stimulus.POWER_CYCLES + 1}")
    current = -waves.average(table.time, table["i(vdd)"], edges[0], edges[-1])
    if current <= 0:
        raise WaveError(f"the supply current is not positive: {current}")
    return current * vdd


def compute(table=None, vdd=None):
    vdd = waves.supply() if vdd is None else vdd
    table = waves.read_table(waves.run_folder() / "power.txt") if table is None else table
    return {"p_avg_uw": average_power(table, vdd) * 1e6}


if __name__ == "__main__":
    waves.main(compute)
