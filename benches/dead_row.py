#!/usr/bin/env python3
"""The dead-row bench: the macro with one row's WL held at VSS, as an open row driver would
leave it, reads a word of 0000 in another row and then a word of the dead row. The output
latch's backup, opened at the falling clock edge, must show the fixed word on Q before the
next edge, each bit crossing once.

The macro with the dead row is a copy that this bench writes into its run folder; the
product's netlist is unchanged.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import post_macro  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402
from waves import WaveError  # noqa: E402

NS = 1e-9
SAVED = ["clk", "q0", "q1", "q2", "q3"]
FAULT_NOTE = [
    "* Deliberate test fault, written by benches/dead_row.py: a copy of the macro whose row",
    f"* {stimulus.DEAD_ROW} word line is held at VSS, as an open row driver leaves it. Not a product netlist.",
]


def dead_macro(folder):
    """The top level without its .include lines, with the dead row's WL cut from its driver."""
    dead = f"WL{stimulus.DEAD_ROW}"
    lines = [*FAULT_NOTE]
    for line in model.macro_top(folder).read_text().splitlines():
        if line.startswith("XROWDEC "):
            nets = line.split()
            if nets.count(dead) != 1:
                raise WaveError(f"the row decoder instance has no single {dead}")
            line = " ".join(f"{dead}_OPEN" if net == dead else net for net in nets)
        elif line.startswith(".ends kensel_macro"):
            lines.append(f"VDEAD {dead} VSS 0")
        lines.append(line)
    if not any(line.startswith("VDEAD") for line in lines):
        raise WaveError("the macro copy has no end")
    path = folder / "kensel_macro_dead_row.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def analysis(stop_ns):
    """The macro bench's tolerances. uic starts from the preset cells instead of an operating
    point, which took 300 of 354 s at tt and gave the same figures."""
    vectors = " ".join(f"v({node})" for node in SAVED)
    return [".options klu bypass=1 method=gear reltol=2e-3 vntol=1e-5 abstol=1e-11 trtol=20",
            f".tran 0.2n {stop_ns:.1f}n uic", ".control", f"save {vectors}", "run", "set wr_singlescale",
            "set wr_vecnames", f"wrdata dead_row.txt {vectors}", ".endc", ".end"]


def judge(table, cycles, vdd):
    """Wrong bits before each following edge, and bits of the dead read that do not cross once;
    with the time from the falling clock edge of the dead read to its last Q crossing."""
    post_macro.check_clock(table, cycles, vdd)
    good, dead_address = stimulus.DEAD_ROW_READS
    errors = post_macro.count_errors(table, cycles, vdd, {good: 0, dead_address: stimulus.DEAD_WORD})
    dead = len(cycles) - 1
    start = stimulus.edge_ns(dead) * NS
    fall = start + stimulus.PERIOD_NS / 2 * NS
    falls = waves.crossings(table.time, table["v(clk)"], vdd / 2, start, start + stimulus.PERIOD_NS * NS, -1)
    if len(falls) != 1:
        raise WaveError(f"{len(falls)} falling clock edges in the dead row's read, near {fall / NS:.1f} ns")
    stop = stimulus.sample_ns(dead + 1) * NS
    last = []
    for bit in range(stimulus.BITS):
        passes = waves.crossings(table.time, table[f"v(q{bit})"], vdd / 2, start, stop)
        errors += abs(len(passes) - 1)
        last += passes
    if not last:
        raise WaveError("no Q bit moved in the dead row's read")
    return errors, max(last) - falls[0]


def compute():
    folder = waves.run_folder()
    vdd = waves.supply()
    cycles = stimulus.dead_row_pattern()
    extra = [f".include {dead_macro(folder)}", f".include {ROOT / 'tests/cases/dead_row.inc'}",
             f".include {ROOT / 'benches/q_loads.inc'}"]
    model.simulate("dead_row", "macro.sp", extra, folder, model.environment("SIGNOFF_HEADER"),
                   model.environment("SIGNOFF_NETLIST"), analysis(stimulus.stop_ns(cycles, 0.5)),
                   title="* Kensel dead-row bench: the macro with one row's WL held at VSS")
    table = waves.read_table(folder / "dead_row.txt")
    errors, backup = judge(table, cycles, vdd)
    return {"errors": errors, "backup_q_ns": backup / NS}


if __name__ == "__main__":
    waves.main(compute)
