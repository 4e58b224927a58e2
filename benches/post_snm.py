#!/usr/bin/env python3
"""Half-select noise margin: butterflies of three biased cells and a column transient.

Each cell's two transfer curves are drawn in the (Q, QB) plane: curve 1 is Q against the
forced QB, curve 2 is QB against the forced Q. The largest square in a lobe has its
diagonal on a line QB = Q + c, with its corners on the two curves, so the side is the
difference of the curves' Q where that line crosses them. In the transient, a stored 1
joined to an X at the opposite level must stay clear of the other inverter's trip.
"""

from bisect import bisect_left

import waves
from waves import WaveError

STATIC_CELLS = ("xrow.xcell", "xwrite0.xcell", "xwrite1.xcell")
# the column is the extracted one, whose inner nets are named XCELLn_Q
DIPPING_Q, DIPPING_QB = "v(xcol.xcell1_q)", "v(xcol.xcell1_qb)"
RISING_Q, RISING_QB = "v(xcol.xcell2_q)", "v(xcol.xcell2_qb)"
OFFSET_STEPS = 1000


def crossing_q(points, offset):
    """Q where a curve, given as (Q, QB) points ordered so QB - Q rises, meets QB = Q + offset."""
    keys = [qb - q for q, qb in points]
    i = bisect_left(keys, offset)
    if i == 0 or i == len(keys):
        return None
    (q0, qb0), (q1, qb1) = points[i - 1], points[i]
    k0, k1 = keys[i - 1], keys[i]
    return q0 + (q1 - q0) * (offset - k0) / (k1 - k0)


def ordered(points):
    keys = [qb - q for q, qb in points]
    if keys != sorted(keys):
        points = sorted(points, key=lambda p: p[1] - p[0])
    return points


def butterfly_snm(curve_one, curve_two, vdd):
    """Side of the largest square in the smaller lobe; negative where a lobe is missing.

    curve_one holds (Q, QB) points of Q against forced QB, curve_two of QB against forced Q.
    """
    one, two = ordered(curve_one), ordered(curve_two)
    upper = lower = None
    for step in range(1, OFFSET_STEPS):
        offset = vdd * step / OFFSET_STEPS
        for sign in (1, -1):
            q_one, q_two = crossing_q(one, sign * offset), crossing_q(two, sign * offset)
            if q_one is None or q_two is None:
                continue
            side = (q_two - q_one) * sign
            if sign > 0:
                upper = side if upper is None else max(upper, side)
            else:
                lower = side if lower is None else max(lower, side)
    if upper is None or lower is None:
        raise WaveError("the transfer curves do not span both lobes")
    return min(upper, lower)


def trip(sweep, output):
    """Input level where the output equals the input, on a transfer curve from a DC sweep."""
    level = [out - into for into, out in zip(sweep, output)]
    found = waves.crossings(sweep, level, 0.0)
    if len(found) != 1:
        raise WaveError(f"a transfer curve crosses its diagonal {len(found)} times")
    return found[0]


def margins(forced_qb, forced_q, transient, vdd):
    figures = {}
    for cell in STATIC_CELLS:
        curve_one = list(zip(forced_qb[f"v({cell}.q)"], forced_qb.time))
        curve_two = list(zip(forced_q.time, forced_q[f"v({cell}.qb)"]))
        figures[cell] = butterfly_snm(curve_one, curve_two, vdd)

    dipping_trip = trip(forced_q.time, forced_q[DIPPING_QB])
    rising_trip = trip(forced_qb.time, forced_qb[RISING_Q])
    figures["dip"] = min(transient[DIPPING_Q]) - dipping_trip
    figures["rise"] = rising_trip - max(transient[RISING_QB])
    return figures


def compute(tables=None, vdd=None):
    vdd = waves.supply() if vdd is None else vdd
    if tables is None:
        folder = waves.run_folder()
        tables = [waves.read_table(folder / name) for name in ("snm_qb.txt", "snm_q.txt", "snm_tran.txt")]
    return {"hs_snm_mv": min(margins(*tables, vdd).values()) * 1000}


if __name__ == "__main__":
    waves.main(compute)
