#!/usr/bin/env python3
"""wave: the switch read's waveforms for the datasheet, from the wave bench's wrdata file.

    python3 doc/plots/wave.py RUN_FOLDER/spec/wave/tt/wave.txt "RUN" [doc/switch_read.png]

wave.txt is what benches/wave.sp writes in its run folder: a header of names (time, v(clk), v(rwl14), v(rwl15),
v(rdl), v(xcol.rbl), v(xcol.rblb), v(q), v(read)) and one row of numbers a time point. Three stacked panels:
CLK, RWL14, RWL15, RDL and READ; the read bitline pair; Q. The source ('extracted column' or 'schematic') is read
from the run's cells.spice beside wave.txt, as signoff left it; RUN names the run. Exit 1 on a missing or
garbled file, a missing signal, or no cells.spice beside it.
"""
import sys
from pathlib import Path

SIGNALS = ["clk", "rwl14", "rwl15", "rdl", "xcol.rbl", "xcol.rblb", "q", "read"]
EXTRACTED = "* column, extracted by Magic"   # signoff's line above an extracted cell in cells.spice


class WaveError(Exception):
    pass


def _bare(name):
    """'v(xcol.rbl)' and 'xcol.rbl' are the same signal; ngspice writes the first."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def parse(path):
    """{'time': [...], 'clk': [...], ...} in seconds and volts; WaveError on anything short of a whole file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise WaveError(f"cannot read {path}: {err}") from err
    lines = [x for x in lines if x.strip()]
    if not lines:
        raise WaveError(f"{path} is empty")
    names = [_bare(x) for x in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first line is not a header starting with 'time'")
    missing = [s for s in SIGNALS if s not in names]
    if missing:
        raise WaveError(f"{path}: no column for {', '.join(missing)}")
    cols = {n: [] for n in names}
    for k, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{k}: {len(fields)} fields, the header has {len(names)}")
        try:
            nums = [float(x) for x in fields]
        except ValueError as err:
            raise WaveError(f"{path}:{k}: {err}") from err
        for n, v in zip(names, nums):
            cols[n].append(v)
    t = cols["time"]
    if len(t) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise WaveError(f"{path}: time does not rise at every point")
    return {n: cols[n] for n in ["time"] + SIGNALS}


def source(path):
    """What the run simulated for the column: from signoff's cells.spice beside wave.txt."""
    cells = Path(path).parent / "cells.spice"
    try:
        text = cells.read_text()
    except OSError as err:
        raise WaveError(f"no cells.spice beside {path}, so the source is unknown: {err}") from err
    return "extracted column" if EXTRACTED in text else "schematic"


def plot(wave, src, run, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = [x * 1e9 for x in wave["time"]]
    fig, axes = plt.subplots(3, 1, sharex=True, figsize=(7.0, 5.6), dpi=100)
    a = axes[0]
    a.plot(t, wave["clk"], color="black", lw=1.2, label="CLK")
    a.plot(t, wave["rwl15"], color="tab:blue", lw=1.0, label="RWL15")
    a.plot(t, wave["rwl14"], color="tab:orange", lw=1.0, label="RWL14")
    a.plot(t, wave["rdl"], color="tab:green", lw=1.0, ls="--", label="RDL")
    a.plot(t, wave["read"], color="tab:gray", lw=0.8, ls=":", label="READ")
    a.set_ylabel("V")
    a.legend(loc="upper right", fontsize=7, ncol=5, frameon=False)
    a = axes[1]
    a.plot(t, wave["xcol.rbl"], color="tab:red", lw=1.0, label="RBL")
    a.plot(t, wave["xcol.rblb"], color="tab:purple", lw=1.0, label="RBLB")
    a.set_ylabel("V")
    a.legend(loc="upper right", fontsize=7, ncol=2, frameon=False)
    a = axes[2]
    a.plot(t, wave["q"], color="black", lw=1.2, label="Q (into the kit flip-flop D pin's 1.83 fF and 10 fF)")
    a.set_ylabel("V")
    a.set_xlabel("time, ns")
    a.legend(loc="upper right", fontsize=7, frameon=False)
    for a in axes:
        a.grid(True, lw=0.3)
        a.set_ylim(-0.1, max(max(wave["clk"]), max(wave["q"])) * 1.25)
    fig.suptitle(f"Switch read, one loaded column, nominal: read 15, 14 (Q falls), 15 (Q rises)\n"
                 f"{src}, run {run}", fontsize=9)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    png = argv[3] if len(argv) == 4 else "doc/switch_read.png"
    try:
        wave = parse(argv[1])
        src = source(argv[1])
    except WaveError as err:
        print(f"wave: {err}", file=sys.stderr)
        return 1
    plot(wave, src, argv[2], png)
    print(f"wave: {len(wave['time'])} points, {src}, run {argv[2]} -> {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
