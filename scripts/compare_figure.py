#!/usr/bin/env python3
"""Compares one figure between two signoff post logs at each corner: the comparison runs outside CI (make qload).

    python3 scripts/compare_figure.py FIGURE LIMIT_PCT REF_FOLDER:BENCH OTHER_FOLDER:BENCH CORNER [CORNER ...]

Reads FIGURE (a 'name = number' line) from FOLDER/spec/BENCH/CORNER/post.log of both runs and prints, a line per
corner, both values and (other - ref) / ref in percent; exit 1 when any |difference| is over LIMIT_PCT, and exit 1
when a log or the figure is missing, garbled or given twice (a comparison it can't make is never a pass).
"""
import re
import sys
from pathlib import Path


class CompareError(Exception):
    pass


def figure(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise CompareError(f"{name}: {len(found)} lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise CompareError(f"{name}: not a number: {found[0]!r}")


def difference_pct(ref, other):
    if ref == 0:
        raise CompareError("the reference value is 0")
    return (other - ref) / ref * 100.0


def main(argv):
    if len(argv) < 6:
        print(__doc__, file=sys.stderr)
        return 2
    name, limit = argv[1], float(argv[2])
    (ref_dir, ref_bench), (oth_dir, oth_bench) = (a.rsplit(":", 1) for a in argv[3:5])
    worst = 0.0
    try:
        for corner in argv[5:]:
            vals = []
            for folder, bench in ((ref_dir, ref_bench), (oth_dir, oth_bench)):
                path = Path(folder) / "spec" / bench / corner / "post.log"
                try:
                    vals.append(figure(path.read_text(), name))
                except OSError as err:
                    raise CompareError(f"cannot read {path}: {err}")
            d = difference_pct(*vals)
            worst = max(worst, abs(d))
            print(f"{corner}: {name} {ref_bench} {vals[0]:.6g}, {oth_bench} {vals[1]:.6g}, difference {d:+.3f}%")
    except CompareError as err:
        print(f"compare_figure: {err}", file=sys.stderr)
        return 1
    verdict = "within" if worst <= limit else "over"
    print(f"largest difference {worst:.3f}%: {verdict} {limit:g}%")
    return 0 if worst <= limit else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
