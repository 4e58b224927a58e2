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


def count_errors(table, cycles, vdd):
    """Every bit of Q that is not within 20% of VDD of the last word read, before each edge."""
    errors = 0
    for edge, word in stimulus.expected_outputs(cycles):
        t = stimulus.sample_ns(edge) * NS
        for bit in range(stimulus.BITS):
            level = table.at(f"v(q{bit})", t)
            if (word >> bit) & 1:
                errors += level < (1 - VALID_SHARE) * vdd
            else:
                errors += level > VALID_SHARE * vdd
    return errors


def settled_since(time, values, target, band, start, stop):
    """When values last entered the band around target within [start, stop]; start if never outside."""
    outside = None
    for i, t in enumerate(time):
        if t > stop:
            break
        if t >= start and abs(values[i] - target) > band:
            outside = i
    if outside is None:
        return start
    boundary = target + band if values[outside] > target else target - band
    entry = waves.crossings(time, values, boundary, start=time[outside])
    if not entry:
        raise WaveError(f"VVSS never settles after {time[outside] / NS:.3f} ns")
    return entry[0]


def vvss_lead(table, cycles, vdd):
    """Least time from VVSS settled within 10% to the rise of WWL or WWLB, same column.

    VVSS counts as settled from its last entry into the band before the falling edge, so a
    VVSS that moves while WWL or WWLB is high gives a negative lead.
    """
    leads = []
    for n, cycle in enumerate(cycles):
        if not (cycle.enable and cycle.write):
            continue
        edge = stimulus.edge_ns(n) * NS
        end = edge + stimulus.PERIOD_NS / 2 * NS
        for bit in range(stimulus.BITS):
            column = stimulus.cell_column(cycle.address, bit)
            one = (cycle.data >> bit) & 1
            line = f"v(xmacro.wwl{column})" if one else f"v(xmacro.wwlb{column})"
            rises = waves.crossings(table.time, table[line], SETTLED_SHARE * vdd, edge, end, 1)
            if not rises:
                raise WaveError(f"cycle {n}: {line} does not rise")
            vvss = table[f"v(xmacro.xcol{column}.vvss)"]
            settled = settled_since(table.time, vvss, vdd if one else 0.0, SETTLED_SHARE * vdd,
                                    edge, end)
            leads.append(rises[0] - settled)
    if not leads:
        raise WaveError("the pattern has no write")
    return min(leads)


def compute(table=None, cycles=None, vdd=None):
    cycles = stimulus.macro_pattern() if cycles is None else cycles
    vdd = waves.supply() if vdd is None else vdd
    table = waves.read_table(waves.run_folder() / "macro.txt") if table is None else table
    check_clock(table, cycles, vdd)
    return {"errors": count_errors(table, cycles, vdd),
            "vvss_lead_ns": vvss_lead(table, cycles, vdd) / NS}


if __name__ == "__main__":
    waves.main(compute)
