#!/usr/bin/env python3
"""Compares figures between two signoff post logs: the comparison runs outside CI (make qload, make segments).

    python3 scripts/compare_figure.py FIGURES LIMIT_PCT REF OTHER

FIGURES is one figure name or several joined by commas; REF and OTHER are FOLDER:BENCH:CORNER, read from
FOLDER/spec/BENCH/CORNER/post.log ('name = number' lines). Prints a line a figure: both values and
(other - ref) / ref in percent; LIMIT_PCT '-' prints only, a number makes it exit 1 when any |difference| is over
it. Exit 1 when a log or a figure is missing, garbled or given twice (a comparison it can't make is never a pass).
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


def post_log(spec):
    parts = spec.split(":")
    if len(parts) != 3 or not all(parts):
        raise CompareError(f"{spec!r} is not FOLDER:BENCH:CORNER")
    folder, bench, corner = parts
    path = Path(folder) / "spec" / bench / corner / "post.log"
    try:
        return f"{bench} {corner}", path.read_text()
    except OSError as err:
        raise CompareError(f"cannot read {path}: {err}")


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    names, limit = argv[1].split(","), argv[2]
    try:
        limit = None if limit == "-" else float(limit)
        (ref_name, ref), (oth_name, oth) = post_log(argv[3]), post_log(argv[4])
        rows = []
        for name in names:
            a, b = figure(ref, name), figure(oth, name)
            rows.append((name, a, b, difference_pct(a, b)))
    except (CompareError, ValueError) as err:
        print(f"compare_figure: {err}", file=sys.stderr)
        return 1
    print(f"figure | {ref_name} | {oth_name} | difference")
    for name, a, b, d in rows:
        print(f"{name} | {a:.6g} | {b:.6g} | {d:+.3f}%")
    worst = max(abs(d) for *_, d in rows)
    if limit is None:
        print(f"largest difference {worst:.3f}%")
        return 0
    print(f"largest difference {worst:.3f}%: {'within' if worst <= limit else 'over'} {limit:g}%")
    return 0 if worst <= limit else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
