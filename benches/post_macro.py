#!/usr/bin/env python3
"""Bit errors and the VVSS lead of the acceptance pattern, from macro.txt."""

import stimulus
import waves
from waves import WaveError

NS = 1e-9
VALID_SHARE = 0.2
SETTLED_SHARE = 0.1
EDGE_TOLERANCE_NS = 0.3


def check_clock(table, cycles, vdd):
    edges = waves.crossings(table.time, table["v(clk)"], vdd / 2, direction=1)
    expected = [stimulus.edge_ns(n) * NS for n in range(len(cycles) + 1)]
    if len(edges) < len(expected):
        raise WaveError(f"{len(edges)} rising clock edges, not {len(expected)}")
    for n, (seen, planned) in enumerate(zip(edges, expected)):
        if abs(seen - planned) > EDGE_TOLERANCE_NS * NS:
            raise WaveError(f"clock edge {n} at {seen / NS:.3f} ns, planned {planned / NS:.3f} ns")


def count_errors(table, cycles, vdd, memory=None):
    """Every bit of Q that is not within 20% of VDD of the last word read, before each edge."""
    errors = 0
    for edge, word in stimulus.expected_outputs(cycles, memory):
        t = stimulus.sample_ns(edge) * NS
        for bit in range(stimulus.BITS):
            level = table.at(f"v(q{bit})", t)
            if (word >> bit) & 1:
                errors += level < (1 - VALID_SHARE) * vdd
            else:
                errors += level > VALID_SHARE * vdd
    return errors


def settled_since(time, values, target, band, start, stop):
    """When values last entered the band around target within [start, stop].

    Start if they never leave it; stop if they are outside it at stop.
    """
    outside = None
    for i, t in enumerate(time):
        if t > stop:
            break
        if t >= start and abs(values[i] - target) > band:
            outside = i
    if outside is None:
        return start
    boundary = target + band if values[outside] > target else target - band
    entry = waves.crossings(time, values, boundary, start=time[outside], stop=stop)
    return entry[0] if entry else stop


def write_line_lead(table, line, vvss, one, start, end, vdd, where):
    """The rise of a write line through 10% less the settling of its VVSS, which must hold
    until the line falls again."""
    level = SETTLED_SHARE * vdd
    rises = waves.crossings(table.time, table[line], level, start, end, 1)
    if not rises:
        raise WaveError(f"{where}: {line} does not rise")
    falls = waves.crossings(table.time, table[line], level, rises[0], end, -1)
    if not falls:
        raise WaveError(f"{where}: {line} does not fall within the cycle")
    settled = settled_since(table.time, table[vvss], vdd if one else 0.0, level, start, falls[0])
    return rises[0] - settled


def vvss_lead(table, cycles, vdd):
    """Least time from VVSS settled within 10% to the rise of WWL or WWLB, same column.

    VVSS counts as settled from its last entry into the band before the write line falls
    again, so a VVSS that moves while WWL or WWLB is high gives a negative lead.
    """
    leads = []
    for n, cycle in enumerate(cycles):
        if not (cycle.enable and cycle.write):
            continue
        edge = stimulus.edge_ns(n) * NS
        end = edge + stimulus.PERIOD_NS * NS
        for bit in range(stimulus.BITS):
            column = stimulus.cell_column(cycle.address, bit)
            one = (cycle.data >> bit) & 1
            line = f"v(xmacro.wwl{column})" if one else f"v(xmacro.wwlb{column})"
            leads.append(write_line_lead(table, line, f"v(xmacro.xcol{column}.vvss)", one,
                                         edge, end, vdd, f"cycle {n}"))
    if not leads:
        raise WaveError("the pattern has no write")
    return min(leads)


def vvss_idle(table, cycles):
    """Peak VVSS over each cycle of every column that the cycle does not write."""
    peak = None
    for n, cycle in enumerate(cycles):
        start, stop = stimulus.edge_ns(n) * NS, stimulus.edge_ns(n + 1) * NS
        written = set()
        if cycle.enable and cycle.write:
            written = {stimulus.cell_column(cycle.address, bit) for bit in range(stimulus.BITS)}
        for column in range(stimulus.COLUMNS):
            if column in written:
                continue
            highest = waves.maximum(table.time, table[f"v(xmacro.xcol{column}.vvss)"], start, stop)
            peak = highest if peak is None else max(peak, highest)
    if peak is None:
        raise WaveError("the pattern has no cycle")
    return peak


def word_line_glitch(table, cycles, node="v(xmacro.wl{row})"):
    """Peak of every WL but the selected one over each cycle; in an idle cycle every WL counts."""
    peak = None
    for n, cycle in enumerate(cycles):
        start, stop = stimulus.edge_ns(n) * NS, stimulus.edge_ns(n + 1) * NS
        selected = stimulus.word_row(cycle.address) if cycle.enable else None
        for row in range(stimulus.ROWS):
            if row == selected:
                continue
            highest = waves.maximum(table.time, table[node.format(row=row)], start, stop)
            peak = highest if peak is None else max(peak, highest)
    if peak is None:
        raise WaveError("the pattern has no cycle")
    return peak


def q_pulses(table, cycles, vdd):
    """Crossings of VDD/2 by a Q bit beyond the one that a read needs, from the first read on.

    A read may move a bit once, and only if the word it shows differs there from the last
    word read; a write or idle cycle may not move Q at all.
    """
    reads = [n for n, cycle in enumerate(cycles) if cycle.enable and not cycle.write]
    if not reads:
        raise WaveError("the pattern has no read")
    shown = dict(stimulus.expected_outputs(cycles))
    extra = 0
    for n in range(reads[0], len(cycles)):
        cycle = cycles[n]
        start, stop = stimulus.edge_ns(n) * NS, stimulus.edge_ns(n + 1) * NS
        before = shown.get(n)
        after = shown[n + 1]
        for bit in range(stimulus.BITS):
            passes = waves.crossings(table.time, table[f"v(q{bit})"], vdd / 2, start, stop)
            allowed = 0
            if cycle.enable and not cycle.write:
                allowed = 1 if before is None else ((before ^ after) >> bit) & 1
            extra += max(0, len(passes) - allowed)
    return extra


def compute(table=None, cycles=None, vdd=None):
    cycles = stimulus.macro_pattern() if cycles is None else cycles
    vdd = waves.supply() if vdd is None else vdd
    table = waves.read_table(waves.run_folder() / "macro.txt") if table is None else table
    check_clock(table, cycles, vdd)
    return {"errors": count_errors(table, cycles, vdd),
            "vvss_lead_ns": vvss_lead(table, cycles, vdd) / NS,
            "vvss_idle_mv": vvss_idle(table, cycles) * 1000,
            "q_pulses": q_pulses(table, cycles, vdd),
            "wl_glitch_mv": word_line_glitch(table, cycles) * 1000}


if __name__ == "__main__":
    waves.main(compute)
