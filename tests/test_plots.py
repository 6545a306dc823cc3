"""Short tests of the datasheet's plot scripts (doc/plots/corners.py, doc/plots/wave.py): known points, missing
and garbled inputs."""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    """The script as a module, by path (doc/plots/wave.py shares its name with a standard module)."""
    spec = importlib.util.spec_from_file_location(f"plots_{name}", ROOT / "doc" / "plots" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


corners = load("corners")
wave = load("wave")


def run(script, *args):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / script), *map(str, args)],
                          capture_output=True, text=True)


def case_copy(tmp_path, name):
    dst = tmp_path / name
    shutil.copytree(CASES / name, dst)
    return dst


# ---- corners.py

def test_corners_known_points():
    p = corners.points(CASES / "corners" / "values.csv")
    assert p["corners"] == ["tt", "ss_cold"]
    # each corner keeps its own value (a swapped pair would read 2.1 at tt)
    assert p["access_ns"] == {"tt": 1.2, "ss_cold": 2.1}
    assert p["access_source"] == "extracted column"        # every bounce run's cells.spice holds the extraction
    assert p["energy_source"] == "schematic"               # no energy runs beside it: the netlist column
    # the model's access time from its logs, its energies from csv rows
    assert p["model_access_ns"] == {"tt": 1.25, "ss_cold": 2.2}
    assert p["model_switch_pj"] == {"tt": 2.4, "ss_cold": 2.0}
    assert p["model_hold_pj"] == {"tt": 0.9, "ss_cold": 0.8}
    assert p["switch_tt_pj"] == pytest.approx(2.5)
    assert p["hold_tt_pj"] == pytest.approx(1.0)           # 2.5 pJ x 0.4, not 2.5 / 0.4


def test_corners_mismatch_samples_are_not_corners(tmp_path):
    d = case_copy(tmp_path, "corners")
    with open(d / "values.csv", "a") as f:
        f.write("read_access,tt sample 1,3.3,ns,schematic\n")
    assert corners.points(d / "values.csv")["access_ns"] == {"tt": 1.2, "ss_cold": 2.1}


def test_corners_without_model_plots_the_transistors(tmp_path):
    d = case_copy(tmp_path, "corners")
    shutil.rmtree(d / "model")
    text = (d / "values.csv").read_text().splitlines()
    (d / "values.csv").write_text("\n".join(x for x in text if not x.startswith("model_")) + "\n")
    p = corners.points(d / "values.csv")
    assert p["model_access_ns"] == {} and p["model_switch_pj"] == {} and p["model_hold_pj"] == {}
    png = tmp_path / "c.png"
    res = run("corners.py", d / "values.csv", "X", png)
    assert res.returncode == 0, res.stderr
    assert png.stat().st_size > 1000


def test_corners_writes_a_png(tmp_path):
    png = tmp_path / "c.png"
    res = run("corners.py", CASES / "corners" / "values.csv", "X", png)
    assert res.returncode == 0, res.stderr
    assert png.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("read_access,tt,1.2,", "read_access,tt,1.2x,"),          # not a number
    lambda t: t.replace("row,where,value,unit,netlist", "row,where,value,unit"),  # a missing column
    lambda t: t.replace("read_access,ss_cold,2.1,ns,schematic", "read_access,ss_cold,2.1,ns"),  # short line
    lambda t: t.replace("read_access,tt,1.2,ns", "read_access,tt,1200,ps"),     # another unit
    lambda t: t + "read_access,tt,1.3,ns,schematic\n",                           # a corner twice
    lambda t: "\n".join(x for x in t.splitlines() if not x.startswith("read_access")) + "\n",
    lambda t: "\n".join(x for x in t.splitlines() if not x.startswith("hold_energy_ratio")) + "\n",
    lambda t: "",
])
def test_corners_garbled_csv_fails(tmp_path, edit):
    d = case_copy(tmp_path, "corners")
    (d / "values.csv").write_text(edit((d / "values.csv").read_text()))
    with pytest.raises(corners.CornersError):
        corners.points(d / "values.csv")
    assert run("corners.py", d / "values.csv", "X", tmp_path / "c.png").returncode == 1
    assert not (tmp_path / "c.png").exists()


def test_corners_garbled_model_log_fails(tmp_path):
    d = case_copy(tmp_path, "corners")
    (d / "model" / "tt" / "run.log").write_text("model_clk_to_q_ns = nan-ish\n")
    assert run("corners.py", d / "values.csv", "X", tmp_path / "c.png").returncode == 1


def test_corners_missing_csv_fails(tmp_path):
    assert run("corners.py", tmp_path / "no_such.csv", "X", tmp_path / "c.png").returncode == 1


# ---- wave.py

def test_wave_parses_known_file():
    w = wave.parse(CASES / "wave" / "wave.txt")
    assert w["time"] == [1e-9, 2e-9, 3e-9]
    assert w["clk"] == [0.0, 1.2, 1.2]
    assert w["xcol.rbl"] == [1.2, 0.6, 0.0]     # RBL falls and RBLB rises: not swapped
    assert w["xcol.rblb"] == [0.0, 0.3, 1.2]
    assert w["q"] == [1.2, 1.2, 0.0]
    assert w["read"] == [0.0, 1.2, 1.2]        # READ, active high, rises with the clock
    assert wave.source(CASES / "wave" / "wave.txt") == "extracted column"


def test_wave_writes_a_png(tmp_path):
    png = tmp_path / "w.png"
    res = run("wave.py", CASES / "wave" / "wave.txt", "X", png)
    assert res.returncode == 0, res.stderr
    assert png.read_bytes()[:4] == b"\x89PNG"
    assert "extracted column" in res.stdout


def test_wave_schematic_source(tmp_path):
    d = case_copy(tmp_path, "wave")
    (d / "cells.spice").write_text("* The cells of bench wave\n.subckt column A B\n.ends\n")
    assert wave.source(d / "wave.txt") == "schematic"


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("6.0000000e-01", "6.0000000e-0x"),                  # not a number
    lambda t: t.replace("v(xcol.rblb)", "v(xcol.other)"),                   # a missing signal
    lambda t: t.rsplit("1.2000000e+00", 1)[0] + "\n",                       # a line cut short
    lambda t: t.splitlines()[0] + "\n",                                     # header only
    lambda t: "\n".join(t.splitlines()[1:]) + "\n",                         # no header
    lambda t: t.replace(" 3.0000000e-09", " 1.5000000e-09"),                # time goes back
    lambda t: "",
])
def test_wave_garbled_file_fails(tmp_path, edit):
    d = case_copy(tmp_path, "wave")
    (d / "wave.txt").write_text(edit((d / "wave.txt").read_text()))
    with pytest.raises(wave.WaveError):
        wave.parse(d / "wave.txt")
    assert run("wave.py", d / "wave.txt", "X", tmp_path / "w.png").returncode == 1


def test_wave_missing_file_or_cells_fails(tmp_path):
    assert run("wave.py", tmp_path / "no_such.txt", "X", tmp_path / "w.png").returncode == 1
    d = case_copy(tmp_path, "wave")
    (d / "cells.spice").unlink()
    assert run("wave.py", d / "wave.txt", "X", tmp_path / "w.png").returncode == 1
