#!/usr/bin/env python3
"""Prints how long each bench's runs took in signoff output folders, for CI's log (simulation cost).

    python3 scripts/bench_times.py build/signoff/linebuffer [build/signoff/column ...]

A run's time is from its command file (written when ngspice starts, or the command bench's command starts) to its
log's last write; the total per bench is the sum over its corners and samples (CPU time of one thread each: a
command bench such as `model` runs its decks one after another). Beside it stand the run's time points and
iterations, from the 'rusage tranpoints traniter' lines that each deck prints (a command bench's decks leave them
in their own logs in the run folder, all of which are summed), which compare runs better than seconds on a busy
machine; a run whose logs have none is counted and said so. The last line is the
sum over every folder, in seconds and core-minutes. Exit 1 if a folder holds no run.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

POINTS = re.compile(r"^Transient timepoints = (\d+)", re.M)
ITERS = re.compile(r"^Transient iterations = (\d+)", re.M)


def runs(folder):
    """{bench: [(run name, seconds, time points or None, iterations or None)]} of one output folder."""
    per = defaultdict(list)
    cmds = sorted(Path(folder).glob("spec/*/*/run.log.cmd")) + sorted(Path(folder).glob("spec/*/*/command.log.cmd"))
    for cmd in cmds:
        log = cmd.with_name(cmd.name[: -len(".cmd")])
        if not log.exists():
            continue
        text = "".join(f.read_text(errors="replace") for f in sorted(cmd.parent.glob("*.log")))
        pts, its = POINTS.findall(text), ITERS.findall(text)
        per[cmd.parent.parent.name].append((cmd.parent.name, log.stat().st_mtime - cmd.stat().st_mtime,
                                            sum(map(int, pts)) if pts else None,
                                            sum(map(int, its)) if its else None))
    return per


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    status, grand = 0, 0.0
    for folder in argv[1:]:
        per = runs(folder)
        if not per:
            print(f"bench_times: no runs under {folder}/spec")
            status = 1
            continue
        for bench, rs in sorted(per.items()):
            total = sum(r[1] for r in rs)
            grand += total
            longest = max(rs, key=lambda r: r[1])
            counted = [r for r in rs if r[2] is not None]
            pts = sum(r[2] for r in counted)
            its = sum(r[3] or 0 for r in counted)
            missing = f", {len(rs) - len(counted)} without a rusage line" if len(counted) < len(rs) else ""
            print(f"bench {bench}: {len(rs)} runs, {total:.0f} s in all, longest {longest[1]:.0f} s ({longest[0]}),"
                  f" {pts} time points, {its} iterations{missing}")
    print(f"all benches: {grand:.0f} s in all, {grand / 60:.0f} core-minutes")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
