#!/usr/bin/env python3
"""Standby current with the clock stopped, after a read and after an idle cycle, and at the
end of a long stop after a read, with the array at all 0 (standby0.txt) and at all 1
(standby1.txt): the largest of all windows, and the largest at the end of a long stop."""

import stimulus
import waves
from waves import WaveError

NS = 1e-9
BEFORE_INPUTS_NS = stimulus.SETUP_NS + stimulus.EDGE_NS + 0.8
STATES = ("standby0.txt", "standby1.txt")


def window_current(table, first, last, vdd):
    """Mean supply current from edge first to just before the inputs move for edge last."""
    start, stop = stimulus.edge_ns(first) * NS, (stimulus.edge_ns(last) - BEFORE_INPUTS_NS) * NS
    if waves.crossings(table.time, table["v(clk)"], vdd / 2, start, stop):
        raise WaveError(f"the clock moves between {start / NS:.1f} and {stop / NS:.1f} ns")
    current = -waves.average(table.time, table["i(vdd)"], start, stop)
    if current <= 0:
        raise WaveError(f"the supply current from {start / NS:.1f} to {stop / NS:.1f} ns is not positive")
    return current


def long_stop_ends(cycles):
    """Last edge index of each stop of STANDBY_LONG_STOP cycles or more after a read."""
    ends = [end for start, end in stimulus.standby_stops(cycles)
            if start > 0 and cycles[start - 1].enable and not cycles[start - 1].write
            and end - start >= stimulus.STANDBY_LONG_STOP]
    if not ends:
        raise WaveError(f"no clock stop of {stimulus.STANDBY_LONG_STOP} cycles after a read")
    return ends


def compute(tables=None, cycles=None, vdd=None):
    cycles = stimulus.standby_pattern() if cycles is None else cycles
    vdd = waves.supply() if vdd is None else vdd
    if tables is None:
        tables = [waves.read_table(waves.run_folder() / name) for name in STATES]
    if len(tables) != len(STATES):
        raise WaveError(f"{len(tables)} array states, not {len(STATES)}")
    ends = long_stop_ends(cycles)
    every, long_stop = [], []
    for table in tables:
        for first, last in stimulus.standby_windows(cycles):
            current = window_current(table, first, last, vdd)
            every.append(current)
            if last in ends:
                long_stop.append(current)
    return {"i_standby_ua": max(every) * 1e6, "i_long_stop_ua": max(long_stop) * 1e6}


if __name__ == "__main__":
    waves.main(compute)
