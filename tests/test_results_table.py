"""Short tests of scripts/results_table.py: worst per corner in both orders, missing rows, garbled input."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "results_table.py"
CASES = ROOT / "tests" / "cases"


def run(name):
    return subprocess.run([sys.executable, SCRIPT, str(CASES / name), "run X"], capture_output=True, text=True)


def line(out, row):
    return next(x for x in out.splitlines() if x.startswith(f"| {row} |"))


def test_known_answer_and_worst_of_samples_in_both_orders():
    res = run("values_known.csv")
    assert res.returncode == 0
    # tt samples 0.41 then 0.45, ss_cold 0.67 then 0.60: the largest of each
    assert line(res.stdout, "mismatch_delay") == \
        "| mismatch_delay | <= 1.5 ns | 0.45 | 0.67 | - | - | - | schematic | run X |"
    assert line(res.stdout, "function") == "| function | <= 0 bits | 0 | 3 | - | - | - | schematic | run X |"
    assert "| model_agreement | <= 10 % | not measured |" in res.stdout
    assert "(stretch)" in line(res.stdout, "hold_energy_ratio")


def test_source_is_the_extracted_column_only_where_every_run_of_the_bench_had_it(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values_known.csv").read_text()
                      + "write_time,tt,0.14,ns,schematic\nread_energy,tt,2.5,pJ,schematic\n")
    extracted = "* The cells of bench bounce\n* column, extracted by Magic\n.subckt column A B\n"
    both = extracted + ".ends\n* replica, extracted by Magic\n.subckt replica A B\n"
    schematic = "* The cells of bench macro\n.subckt column A B\n"
    for bench, corner, text in (("bounce", "tt", extracted), ("bounce", "ss_cold", extracted),
                                ("macro", "tt", extracted), ("macro", "ss_cold", schematic),
                                ("write", "tt", both), ("write", "ss_cold", both),
                                ("energy", "tt", both), ("energy", "ss_cold", extracted)):
        (tmp_path / bench / corner).mkdir(parents=True)
        (tmp_path / bench / corner / "cells.spice").write_text(text)
    res = subprocess.run([sys.executable, SCRIPT, str(values), "run X"], capture_output=True, text=True)
    assert res.returncode == 0
    assert line(res.stdout, "read_access").endswith("| extracted column | run X |")
    assert line(res.stdout, "function").endswith("| mixed | run X |")
    assert line(res.stdout, "mismatch_delay").endswith("| schematic | run X |")   # no runs of mismatch here
    # the replica's extraction too, in every run, or in only some of them
    assert line(res.stdout, "write_time").endswith("| extracted column and replica | run X |")
    assert line(res.stdout, "read_energy").endswith("| extracted column | run X |")


def test_every_drawn_block_only_where_every_run_of_the_bench_had_each(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values_known.csv").read_text() + "write_time,tt,0.14,ns,schematic\n")
    blocks = ["column", "replica", "decoder_rline", "timing"]
    every = "".join(f"* {b}, extracted by Magic\n.subckt {b} A B\n.ends\n" for b in blocks)
    short = every.replace("* timing, extracted by Magic\n", "")
    for bench, corner, text in (("write", "tt", every), ("write", "ss_cold", every),
                                ("bounce", "tt", every), ("bounce", "ss_cold", short)):
        (tmp_path / bench / corner).mkdir(parents=True)
        (tmp_path / bench / corner / "cells.spice").write_text(text)
    sys.path.insert(0, str(ROOT / "scripts"))
    import results_table as rt
    out = rt.table(values, "run X", drawn=blocks)
    assert line(out, "write_time").endswith("| every drawn block extracted | run X |")
    assert line(out, "read_access").endswith("| extracted column and replica | run X |")   # one run lacks timing
    assert "timing" in rt.drawn_blocks() and "column" in rt.drawn_blocks()
    bad = tmp_path / "none.toml"
    bad.write_text('[[cell]]\nname = "column"\n')
    with pytest.raises(ValueError):
        rt.drawn_blocks(bad)


def test_missing_and_garbled_files_fail():
    assert run("no_such.csv").returncode == 1
    assert run("values_garbled.csv").returncode == 1
