#!/usr/bin/env python3
"""Formats the figures of a signoff run as the README's table of results (markdown), one row a locked row.

    python3 scripts/results_table.py build/signoff/linebuffer/spec/values.csv "RUN"

values.csv is the one signoff leaves (row, where, value, unit, netlist); the limits come from
signoff/linebuffer.limits.toml. Each cell is the row's worst value at that corner over its samples: the largest
for a row with a max, the smallest for a row with a min. A row with no value at a corner shows '-'; a row with no
value at all shows 'not measured'. RUN names the run that made the figures. 'from' says what the row's bench
simulated: 'every drawn block extracted' where every run of that bench beside values.csv (spec/BENCH/*/cells.spice)
holds every block that signoff/linebuffer.toml gives a layout as Magic extracted it, 'extracted column and replica'
where every run holds those two, 'extracted column' where every run holds the column's extraction only, else
the netlist column of values.csv ('schematic'); signoff's netlist column says 'schematic' whenever a listed cell in
the deck is a schematic, as the leaf cells under the drawn blocks are.
Exit 1 on a missing or garbled file.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]


def rows_of(limits_path):
    data = tomllib.loads(Path(limits_path).read_text())
    return data.get("spec", [])


def worst(values, row):
    if "max" in row:
        return max(values)
    return min(values)


EXTRACTED = "* column, extracted by Magic"
EXTRACTED_REPLICA = "* replica, extracted by Magic"


def drawn_blocks(config_path=ROOT / "signoff" / "linebuffer.toml"):
    """The blocks that the configuration gives a layout ([[cell]] entries with a layout key)."""
    data = tomllib.loads(Path(config_path).read_text())
    names = [c["name"] for c in data.get("cell", []) if c.get("layout")]
    if not names:
        raise ValueError(f"{config_path}: no drawn block (no [[cell]] with a layout)")
    return names


def source(values_path, bench, netlists, drawn=None):
    """'every drawn block extracted' if every run of the bench beside values.csv simulated the extraction of every
    block in `drawn` (the configuration's drawn blocks); else 'extracted column and replica' if every run simulated
    both drawn columns' extractions, 'extracted column' if every run simulated the column's, 'mixed' if some runs
    did, else the netlists that values.csv names."""
    runs = sorted(Path(values_path).parent.glob(f"{bench}/*/cells.spice"))
    lines = [set(r.read_text(errors="replace").splitlines()) for r in runs]
    col = [EXTRACTED in x for x in lines]
    rep = [EXTRACTED_REPLICA in x for x in lines]
    if runs and drawn and all(all(f"* {b}, extracted by Magic" in x for b in drawn) for x in lines):
        return "every drawn block extracted"
    if runs and all(col) and all(rep):
        return "extracted column and replica"
    if runs and all(col):
        return "extracted column"
    if any(col):
        return "mixed"
    return ", ".join(sorted(netlists))


def table(values_path, run, limits_path=ROOT / "signoff" / "linebuffer.limits.toml", drawn=None):
    drawn = drawn_blocks() if drawn is None else drawn
    found = {}
    sources = {}
    with open(values_path, newline="") as f:
        reader = csv.DictReader(f)
        need = {"row", "where", "value", "unit", "netlist"}
        if not reader.fieldnames or not need <= set(reader.fieldnames):
            raise ValueError(f"{values_path}: expected the columns {sorted(need)}")
        for rec in reader:
            corner = rec["where"].split()[0]
            try:
                value = float(rec["value"])
            except ValueError:
                raise ValueError(f"{values_path}: not a number: {rec['value']!r} for {rec['row']}")
            found.setdefault(rec["row"], {}).setdefault(corner, []).append(value)
            sources.setdefault(rec["row"], set()).add(rec["netlist"])
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | from | run |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows_of(limits_path):
        name = row["name"]
        unit = row.get("unit", "")
        bound = f"<= {row['max']}" if "max" in row else f">= {row['min']}"
        limit = f"{bound} {unit}".strip() + (" (stretch)" if row.get("stretch") else "")
        per = found.get(name, {})
        if not per:
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
            src = "-"
        else:
            cells = [f"{worst(per[c], row):.4g}" if c in per else "-" for c in CORNERS]
            src = source(values_path, row["figure"].split(".")[0], sources[name], drawn)
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {src} | {run} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(argv[1], argv[2]))
    except (OSError, ValueError, KeyError) as err:
        print(f"results_table: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
