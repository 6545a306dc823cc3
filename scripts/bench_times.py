#!/usr/bin/env python3
"""Prints how long each bench's runs took in a signoff output folder, for CI's log (simulation cost).

    python3 scripts/bench_times.py build/signoff/linebuffer

A run's time is from its command file (written when ngspice starts) to its log's last write; the total per
bench is the sum over its corners and samples (CPU time of one thread each). Exit 1 if no run is found.
"""
import sys
from collections import defaultdict
from pathlib import Path


def times(folder):
    per = defaultdict(list)
    for cmd in sorted(Path(folder).glob("spec/*/*/run.log.cmd")):
        log = cmd.with_name("run.log")
        if log.exists():
            per[cmd.parent.parent.name].append((cmd.parent.name, log.stat().st_mtime - cmd.stat().st_mtime))
    return per


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    per = times(argv[1])
    if not per:
        print(f"bench_times: no runs under {argv[1]}/spec")
        return 1
    for bench, runs in sorted(per.items()):
        total = sum(t for _, t in runs)
        longest = max(runs, key=lambda r: r[1])
        print(f"bench {bench}: {len(runs)} runs, {total:.0f} s in all, longest {longest[1]:.0f} s ({longest[0]})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
