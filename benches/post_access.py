#!/usr/bin/env python3
"""Read access, output hold and word-line glitch of the access reads, from access.txt."""

import post_macro
import stimulus
import waves
from waves import WaveError

NS = 1e-9
HOLD_SHARE = 0.1


def access_times(table, cycles, vdd, memory=None):
    """Settling time of every bit in every read; a read that returns wrong data fails.

    memory holds the words that the array was preset with.
    """
    memory = dict(memory or {})
    shown = None
    times = []
    for n, cycle in enumerate(cycles):
        if cycle.enable and cycle.write:
            memory[cycle.address] = cycle.data
            continue
        if not cycle.enable:
            continue
        clock = clock_edge(table, n, vdd)
        sample = stimulus.sample_ns(n + 1) * NS
        word = memory[cycle.address]
        for bit in range(stimulus.BITS):
            name = f"v(q{bit})"
            value = (word >> bit) & 1
            if (table.at(name, sample) > vdd / 2) != bool(value):
                raise WaveError(f"cycle {n}: Q{bit} reads {1 - value}, not {value}")
            passes = waves.crossings(table.time, table[name], vdd / 2, clock, sample)
            if shown is not None and ((shown >> bit) & 1) != value and not passes:
                raise WaveError(f"cycle {n}: Q{bit} changes with no crossing")
            if passes:
                times.append(passes[-1] - clock)
        shown = word
    if not times:
        raise WaveError("no read moved Q")
    return times


def clock_edge(table, n, vdd):
    edge = stimulus.edge_ns(n) * NS
    clock = waves.crossings(table.time, table["v(clk)"], vdd / 2, edge - NS, edge + NS, 1)
    if len(clock) != 1:
        raise WaveError(f"cycle {n}: {len(clock)} clock edges near {edge / NS:.3f} ns")
    return clock[0]


def hold_time(table, cycles, vdd):
    """Earliest exit of a Q bit from 10% of VDD around its level at the clock edge, over
    every cycle from the first read on."""
    reads = [n for n, cycle in enumerate(cycles) if cycle.enable and not cycle.write]
    if not reads:
        raise WaveError("the pattern has no read")
    band = HOLD_SHARE * vdd
    earliest = None
    for n in range(reads[0], len(cycles)):
        clock = clock_edge(table, n, vdd)
        stop = stimulus.edge_ns(n + 1) * NS
        for bit in range(stimulus.BITS):
            name = f"v(q{bit})"
            old = table.at(name, clock)
            exits = (waves.crossings(table.time, table[name], old + band, clock, stop, 1)
                     + waves.crossings(table.time, table[name], old - band, clock, stop, -1))
            if exits:
                held = min(exits) - clock
                earliest = held if earliest is None else min(earliest, held)
    if earliest is None:
        raise WaveError("Q never moves")
    return earliest


def compute(table=None, cycles=None, vdd=None):
    cycles = stimulus.access_pattern() if cycles is None else cycles
    vdd = waves.supply() if vdd is None else vdd
    table = waves.read_table(waves.run_folder() / "access.txt") if table is None else table
    return {"t_access_ns": max(access_times(table, cycles, vdd)) / NS,
            "t_hold_ns": hold_time(table, cycles, vdd) / NS,
            "wl_glitch_mv": post_macro.word_line_glitch(table, cycles) * 1000}


if __name__ == "__main__":
    waves.main(compute)
