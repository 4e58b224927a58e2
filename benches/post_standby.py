#!/usr/bin/env python3
"""Standby current with the clock stopped, array all 0 and then all 1; the larger of the two."""

import stimulus
import waves
from waves import WaveError

NS = 1e-9
BEFORE_INPUTS_NS = stimulus.SETUP_NS + stimulus.EDGE_NS + 0.8


def standby_current(table, cycles, vdd):
    """Mean supply current over the settled part of each clock stop; the larger.

    Each window ends before the inputs move for the next clocked cycle.
    """
    currents = []
    for first, last in stimulus.standby_windows(cycles):
        start, stop = stimulus.edge_ns(first) * NS, (stimulus.edge_ns(last) - BEFORE_INPUTS_NS) * NS
        if waves.crossings(table.time, table["v(clk)"], vdd / 2, start, stop):
            raise WaveError(f"the clock moves between {start / NS:.1f} and {stop / NS:.1f} ns")
        currents.append(-waves.average(table.time, table["i(vdd)"], start, stop))
    if len(currents) != 2:
        raise WaveError(f"{len(currents)} clock stops, not 2")
    if min(currents) <= 0:
        raise WaveError(f"a supply current is not positive: {currents}")
    return max(currents)


def compute(table=None, cycles=None, vdd=None):
    cycles = stimulus.standby_pattern() if cycles is None else cycles
    vdd = waves.supply() if vdd is None else vdd
    table = waves.read_table(waves.run_folder() / "standby.txt") if table is None else table
    return {"i_standby_ua": standby_current(table, cycles, vdd) * 1e6}


if __name__ == "__main__":
    waves.main(compute)
