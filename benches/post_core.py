#!/usr/bin/env python3
"""Wrong bits, extra Q crossings and the read access of the core bench, from core.txt."""

import post_access
import post_macro
import stimulus
import waves

NS = 1e-9


def compute(table=None, vdd=None):
    vdd = waves.supply() if vdd is None else vdd
    table = waves.read_table(waves.run_folder() / "core.txt") if table is None else table
    cycles = stimulus.core_pattern()
    post_macro.check_clock(table, cycles, vdd)
    errors = post_macro.count_errors(table, cycles, vdd)
    if errors:
        return {"errors": errors}
    return {"errors": errors, "q_pulses": post_macro.q_pulses(table, cycles, vdd),
            "t_access_ns": max(post_access.access_times(table, cycles, vdd)) / NS}


if __name__ == "__main__":
    waves.main(compute)
