#!/usr/bin/env python3
"""The decode bench: the control block with its next stages, and the lead of the row enable over the decoded address in every read."""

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
GROUPS = 4
DECODED = [f"xrowdec.pl{i}" for i in range(GROUPS)] + [f"xrowdec.phsupply{i}" for i in range(GROUPS)]
ENABLES = [f"xrowdec.plenb{i}" for i in range(GROUPS)]
WORD_LINES = [f"wl{r}" for r in range(stimulus.ROWS)]
SAVED = ["clk", "wlen", "rden", *DECODED, *ENABLES, *WORD_LINES]


def analysis(stop_ns):
    vectors = " ".join(f"v({node})" for node in SAVED)
    return [".options klu bypass=1", f".tran 0.1n {stop_ns:.1f}n", ".control", f"save {vectors}", "run",
            "set wr_singlescale", "set wr_vecnames", f"wrdata decode.txt {vectors}", ".endc", ".end"]


def decode_leads(table, cycles, vdd):
    """Per read or write: the first fall of a PLENB through 90% of VDD less the last settling of the
    predecode lines and group supplies within 10% of VDD, both in the high phase."""
    band = post_macro.SETTLED_SHARE * vdd
    leads = []
    for n, cycle in enumerate(cycles):
        if not cycle.enable:
            continue
        edge = stimulus.edge_ns(n) * NS
        stop = edge + stimulus.PERIOD_NS / 2 * NS
        falls = [fall for node in ENABLES
                 for fall in waves.crossings(table.time, table[f"v({node})"], vdd - band, edge, stop, -1)]
        if not falls:
            raise WaveError(f"cycle {n}: no PLENB falls")
        settled = edge
        for node in DECODED:
            values = table[f"v({node})"]
            target = vdd if table.at(f"v({node})", stop) > vdd / 2 else 0.0
            settled = max(settled, post_macro.settled_since(table.time, values, target, band, edge, stop))
        leads.append(min(falls) - settled)
    if not leads:
        raise WaveError("the pattern has no read or write")
    return leads


def compute():
    folder = waves.run_folder()
    vdd = waves.supply()
    cycles = stimulus.decode_pattern()
    extra = [f".include {ROOT / 'tests/cases/decode.inc'}", f".include {ROOT / 'benches/q_loads.inc'}",
             *model.quiet_sources()]
    model.simulate("decode", "control.sp", extra, folder, model.environment("SIGNOFF_HEADER"),
                   model.environment("SIGNOFF_NETLIST"), analysis(stimulus.stop_ns(cycles)))
    table = waves.read_table(folder / "decode.txt")
    return {"decode_lead_ns": min(decode_leads(table, cycles, vdd)) / NS,
            "wl_glitch_mv": post_macro.word_line_glitch(table, cycles, "v(wl{row})") * 1000}


if __name__ == "__main__":
    waves.main(compute)
