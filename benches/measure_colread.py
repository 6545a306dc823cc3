"""Figures of the drawn column's own bench (benches/colread.sp, signoff/column.toml), from its raw lines; run
through benches/measure.py."""
from measure_common import MISSING, MeasureError, one, table


COLREAD_WANT = {1: True, 2: False, 3: True}     # colread: RBL high after reads 1 and 3 (row 15 holds 1), low after 2
COLREAD_SWITCHES = {2: "fall", 3: "rise"}       # read 2 switches RBL low, read 3 switches it back high


def bench_colread(raw, out):
    """The drawn column alone (benches/colread.sp): RWL 50% to the RBL/RBLB crossing in both switch directions, the
    worse of the two. Read 1 sets the pair. A switch whose pair ends the wrong way round or more than 10% of VDD from
    its rails, or that never crosses, gives a failing figure and a line saying which."""
    vdd = one(raw, "vdd")
    rwl = table(raw, "rwl", 1)
    cross = table(raw, "cross", 1)
    pair = table(raw, "pair", 1)
    ok = {}
    for k, high in COLREAD_WANT.items():
        if k not in pair or k not in rwl:
            raise MeasureError(f"no @pair or @rwl record for read {k}")
        if not isinstance(pair[k], tuple) or len(pair[k]) != 2:
            raise MeasureError(f"@pair {k} needs two levels, RBL and RBLB")
        if not isinstance(rwl[k], float):
            raise MeasureError(f"@rwl {k} needs one time")
        if rwl[k] < 0:
            raise MeasureError(f"RWL never rose in read {k}")
        rbl, rblb = pair[k]
        up, down = (rbl, rblb) if high else (rblb, rbl)
        ok[k] = up > 0.9 * vdd and down < 0.1 * vdd
        if not ok[k]:
            out.append(f"miss: read {k} left RBL {rbl:.3f} V, RBLB {rblb:.3f} V")
    figs = {}
    for k, name in COLREAD_SWITCHES.items():
        if k not in cross or not isinstance(cross[k], float):
            raise MeasureError(f"no @cross record of one time for read {k}")
        if cross[k] < 0:
            out.append(f"miss: RBL and RBLB never crossed in read {k}")
        good = ok[k - 1] and ok[k] and cross[k] >= rwl[k]
        figs[f"rwl_to_cross_{name}_ns"] = (cross[k] - rwl[k]) * 1e9 if good else MISSING
    figs["rwl_to_cross_ns"] = max(figs.values())
    return figs
