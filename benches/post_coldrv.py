#!/usr/bin/env python3
"""The VVSS lead of the drawn column driver on its column, from coldrv.txt.

VVSS counts as settled as in the macro's vvss_lead (post_macro.settled_since): from its last
entry into the band of 10% of VDD before the write line falls again.
"""

import waves
from post_macro import write_line_lead

NS = 1e-9
PERIOD_NS = 20.0
WRITES = [(20.0, 1), (40.0, 0), (60.0, 1)]   # cycle start in ns, bit written into row 5, as in coldrv.sp
VVSS = "v(xpair.xcol_vvss)"
Q = "v(xpair.xcol_xcell5_q)"
SAMPLE_BEFORE_NS = 0.5


def lead(table, edge, one, vdd):
    line = "v(wwl)" if one else "v(wwlb)"
    return write_line_lead(table, line, VVSS, one, edge, edge + PERIOD_NS * NS, vdd,
                           f"cycle at {edge / NS:.0f} ns")


def compute():
    vdd = waves.supply()
    table = waves.read_table(waves.run_folder() / "coldrv.txt")
    leads, errors = [], 0
    for start, one in WRITES:
        edge = start * NS
        leads.append(lead(table, edge, one, vdd))
        q = table.at(Q, edge + (PERIOD_NS - SAMPLE_BEFORE_NS) * NS)
        errors += (q < 0.8 * vdd) if one else (q > 0.2 * vdd)
    return {"vvss_lead_ns": min(leads) / NS, "write_errors": errors}


if __name__ == "__main__":
    waves.main(compute)
