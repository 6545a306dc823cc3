#!/usr/bin/env python3
"""Figures of the benches, from the raw lines a deck printed.

A deck gathers raw numbers with ngspice's meas (samples, crossing times, window extremes, integrals) and echoes
them as '@TAG field ...' lines; this script, run by signoff as the bench's post script, reads them from
$SIGNOFF_DIR/run.log (or a file named on the command line), decides which cycles and bits count from the
bench's stimulus sequence (benches/gen_stimulus.py), and prints the figures as 'name = number'.

    python3 benches/measure.py BENCH [RUN_LOG]

A raw line that is missing, garbled or not a number stops it with exit 1: a figure it can't decide is never
printed. A read that should switch a bit and doesn't gives a failing figure with a line saying which bit.
"""
import functools
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_colread import bench_colread  # noqa: E402
from measure_common import MeasureError, parse, stim  # noqa: E402
from measure_leakage import bench_leakage, bench_standby  # noqa: E402
from measure_macro import bench_access, bench_bounce, bench_energy, bench_macro  # noqa: E402
from measure_onecol import bench_longhigh, bench_lowtime, bench_mismatch, bench_segments, bench_write  # noqa: E402


BENCHES = {"write": bench_write, "macro": bench_macro, "access": bench_access, "bounce": bench_bounce, "energy": bench_energy,
           "leakage": bench_leakage, "mismatch": bench_mismatch,
           **{f"standby_{st}": functools.partial(bench_standby, st) for st in stim.STANDBY_STATES},
           "longhigh": bench_longhigh, "lowtime": bench_lowtime, "colread": bench_colread,
           "segments": bench_segments}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    if len(argv) == 3:
        path = Path(argv[2])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("measure: SIGNOFF_DIR is not set and no log was named", file=sys.stderr)
            return 1
        path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except OSError as err:
        print(f"measure: cannot read {path}: {err}", file=sys.stderr)
        return 1
    notes = []
    try:
        figs = BENCHES[argv[1]](parse(text), notes)
    except MeasureError as err:
        print(f"measure {argv[1]}: {err}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
