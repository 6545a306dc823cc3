#!/usr/bin/env python3
"""corners: the datasheet's corner plot, from a signoff run's values.csv.

    python3 doc/plots/corners.py RUN_FOLDER/spec/values.csv "RUN" [doc/corners.png]

Left: clock to Q (the read_access row, ns) at each corner against its 3.5 ns limit, with the model's own access
time (model_clk_to_q_ns) beside it where the run has it. Right: energy per read at each corner from the model
(model_switch_read_pj, model_hold_read_pj) where the run has it, with the transistors' switch read (read_energy)
and hold read (read_energy x hold_energy_ratio) at tt marked, and the 3 pJ limit.
values.csv is signoff's (row, where, value, unit, netlist); only a row's value at a corner itself is used, never a
mismatch sample's. The model's figures are taken from values.csv where a row of that name is there, else from the
model bench's logs beside it (spec/model/CORNER/*.log: its command.log holds the 'name = number' lines). The source of the transistor
series is 'extracted column' where every run of that bench beside values.csv (spec/BENCH/*/cells.spice) simulated
the column as extracted, else values.csv's netlist column. RUN names the run.
Exit 1 on a missing or garbled values.csv, a missing column, no read_access, read_energy or hold_energy_ratio row,
a wrong unit, a corner given twice, or a garbled model figure.
"""
import csv
import re
import sys
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
ACCESS_LIMIT_NS = 3.5
ENERGY_LIMIT_PJ = 3.0
MODEL = {"access": ("model_clk_to_q_ns", "ns"), "switch": ("model_switch_read_pj", "pJ"),
         "hold": ("model_hold_read_pj", "pJ")}
EXTRACTED = "* column, extracted by Magic"   # signoff's line above an extracted cell in cells.spice


class CornersError(Exception):
    pass


def read_values(path):
    """The csv's records as (row, where, value, unit, netlist); CornersError on anything short of a whole file."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise CornersError(f"cannot read {path}: {err}") from err
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or [h.strip() for h in header] != COLUMNS:
        raise CornersError(f"{path}: header is {header}, not {','.join(COLUMNS)}")
    out = []
    for k, rec in enumerate(reader, start=2):
        if not rec:
            continue
        if len(rec) != len(COLUMNS):
            raise CornersError(f"{path}:{k}: {len(rec)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = (x.strip() for x in rec)
        try:
            num = float(value)
        except ValueError as err:
            raise CornersError(f"{path}:{k}: value {value!r} is not a number") from err
        out.append((row, where, num, unit, netlist))
    return out


def by_corner(records, row, unit, path):
    """{corner: value} of one row, in the csv's order; mismatch samples ('tt sample 3') left out."""
    got = {}
    for name, where, value, u, _ in records:
        if name != row or " " in where:
            continue
        if u != unit:
            raise CornersError(f"{path}: row {row} at {where} is in {u!r}, not {unit!r}")
        if where in got:
            raise CornersError(f"{path}: row {row} is given twice at {where}")
        got[where] = value
    return got


def netlist_of(records, row):
    return sorted({n for name, _, _, _, n in records if name == row})


def source(values_path, bench, records, row):
    """'extracted column' where every run of the bench beside values.csv holds the column as extracted."""
    runs = sorted(Path(values_path).parent.glob(f"{bench}/*/cells.spice"))
    if runs and all(EXTRACTED in r.read_text() for r in runs):
        return "extracted column"
    return "/".join(netlist_of(records, row)) or "unknown"


NUM = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def model_from_logs(values_path, figure):
    """{corner: value} of a model figure from the logs in spec/model/CORNER/ beside values.csv."""
    got = {}
    for log in sorted(Path(values_path).parent.glob("model/*/*.log")):
        corner = log.parent.name
        if " " in corner or "_sample_" in corner:
            continue
        for line in log.read_text(errors="replace").splitlines():
            m = NUM.match(line)
            if not m or m.group(1) != figure:
                continue
            try:
                value = float(m.group(2))
            except ValueError as err:
                raise CornersError(f"{log}: {figure} = {m.group(2)!r} is not a number") from err
            if corner in got and got[corner] != value:
                raise CornersError(f"{log}: {figure} given twice at {corner}, {got[corner]} and {value}")
            got[corner] = value
    return got


def points(values_path):
    """Every point the plot draws, as numbers: the known answer the tests check."""
    records = read_values(values_path)
    access = by_corner(records, "read_access", "ns", values_path)
    if not access:
        raise CornersError(f"{values_path}: no read_access row")
    switch = by_corner(records, "read_energy", "pJ", values_path)
    ratio = by_corner(records, "hold_energy_ratio", "", values_path)
    if "tt" not in switch or "tt" not in ratio:
        raise CornersError(f"{values_path}: no read_energy or hold_energy_ratio row at tt")
    model = {}
    for key, (figure, unit) in MODEL.items():
        from_csv = by_corner(records, figure, unit, values_path)
        model[key] = from_csv if from_csv else model_from_logs(values_path, figure)
    corners = list(access)
    for series in model.values():
        corners += [c for c in series if c not in corners]
    return {
        "corners": corners,
        "access_ns": access,
        "access_source": source(values_path, "bounce", records, "read_access"),
        "model_access_ns": model["access"],
        "switch_tt_pj": switch["tt"],
        "hold_tt_pj": switch["tt"] * ratio["tt"],
        "energy_source": source(values_path, "energy", records, "read_energy"),
        "model_switch_pj": model["switch"],
        "model_hold_pj": model["hold"],
    }


def plot(p, run, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = p["corners"]
    x = range(len(corners))
    fig, (a, e) = plt.subplots(1, 2, figsize=(7.0, 4.5), dpi=100)
    w = 0.38
    a.bar([i - w / 2 for i in x], [p["access_ns"].get(c, 0) for c in corners], w, color="tab:blue",
          label=f"transistors, whole macro ({p['access_source']})")
    if p["model_access_ns"]:
        a.bar([i + w / 2 for i in x], [p["model_access_ns"].get(c, 0) for c in corners], w, color="tab:orange",
              label="model")
    for i, c in zip(x, corners):
        if c in p["access_ns"]:
            a.text(i - w / 2, p["access_ns"][c] + 0.05, f"{p['access_ns'][c]:.2f}", ha="center", fontsize=6.5)
        if c in p["model_access_ns"]:
            a.text(i + w / 2, p["model_access_ns"][c] + 0.05, f"{p['model_access_ns'][c]:.2f}", ha="center",
                   fontsize=6.5)
    a.axhline(ACCESS_LIMIT_NS, color="red", lw=1, ls="--", label=f"limit {ACCESS_LIMIT_NS} ns")
    a.set_ylabel("clock to Q, worst switch read, ns")
    a.set_ylim(0, ACCESS_LIMIT_NS * 1.3)
    a.set_title("read access", fontsize=9)
    e.set_title("energy per read", fontsize=9)
    if p["model_switch_pj"] or p["model_hold_pj"]:
        e.bar([i - w / 2 for i in x], [p["model_switch_pj"].get(c, 0) for c in corners], w, color="tab:orange",
              label="model, switch read")
        e.bar([i + w / 2 for i in x], [p["model_hold_pj"].get(c, 0) for c in corners], w, color="navajowhite",
              label="model, hold read")
    else:
        e.text(0.5, 0.5, "no model figures in this run", transform=e.transAxes, ha="center", fontsize=8)
    tt = corners.index("tt") if "tt" in corners else 0
    e.plot([tt], [p["switch_tt_pj"]], "k*", ms=10, label=f"transistors, switch read, tt ({p['energy_source']})")
    e.plot([tt], [p["hold_tt_pj"]], "kD", ms=6, label=f"transistors, hold read, tt ({p['energy_source']})")
    e.annotate(f"{p['switch_tt_pj']:.2f}", (tt, p["switch_tt_pj"]), xytext=(8, -3), textcoords="offset points",
               fontsize=6.5)
    e.annotate(f"{p['hold_tt_pj']:.2f}", (tt, p["hold_tt_pj"]), xytext=(8, -3), textcoords="offset points",
               fontsize=6.5)
    e.axhline(ENERGY_LIMIT_PJ, color="red", lw=1, ls="--", label=f"limit {ENERGY_LIMIT_PJ:g} pJ (switch, tt)")
    e.set_ylabel("pJ per access")
    e.set_ylim(0, ENERGY_LIMIT_PJ * 1.3)
    for ax in (a, e):
        ax.set_xticks(list(x))
        ax.set_xticklabels(corners, fontsize=8)
        ax.set_xlim(-0.6, len(corners) - 0.4)
        ax.grid(True, axis="y", lw=0.3)
        ax.legend(loc="upper left", fontsize=6.5, frameon=False)
    fig.suptitle(f"solidread-linebuffer at the five corners, run {run}", fontsize=9)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    png = argv[3] if len(argv) == 4 else "doc/corners.png"
    try:
        p = points(argv[1])
    except CornersError as err:
        print(f"corners: {err}", file=sys.stderr)
        return 1
    plot(p, argv[2], png)
    print(f"corners: {len(p['corners'])} corners, model {'present' if p['model_access_ns'] else 'absent'}, "
          f"run {argv[2]} -> {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
