#!/usr/bin/env python3
"""Standby current with the clock stopped, after a read and after an idle cycle, with the
array at all 0 (standby0.txt) and at all 1 (standby1.txt); the largest of the four."""

import stimulus
import waves
from waves import WaveError

NS = 1e-9
BEFORE_INPUTS_NS = stimulus.SETUP_NS + stimulus.EDGE_NS + 0.8
STATES = ("standby0.txt", "standby1.txt")


def stop_currents(table, cycles, vdd):
    """Mean supply current over the settled part of each clock stop.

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
    return currents


def compute(tables=None, cycles=None, vdd=None):
    cycles = stimulus.standby_pattern() if cycles is None else cycles
    vdd = waves.supply() if vdd is None else vdd
    if tables is None:
        tables = [waves.read_table(waves.run_folder() / name) for name in STATES]
    if len(tables) != len(STATES):
        raise WaveError(f"{len(tables)} array states, not {len(STATES)}")
    currents = [current for table in tables for current in stop_currents(table, cycles, vdd)]
    return {"i_standby_ua": max(currents) * 1e6}


if __name__ == "__main__":
    waves.main(compute)
