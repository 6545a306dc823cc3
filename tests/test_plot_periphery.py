"""Short tests of layout/plot_periphery.py: where each leaf lands (a known answer, the mirrored row on its pitch line),
and a missing GDS or cell, which fails."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "plot_periphery.py"


def load():
    spec = importlib.util.spec_from_file_location("plot_periphery", SCRIPT)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_places_known_answer_and_the_mirrored_row_on_its_pitch_line():
    pp = load()
    boxes = {"a": (0.0, -0.2, 10.0, 3.2), "b": (-1.0, 0.0, 4.0, 8.0), "c": (0.0, -0.2, 5.0, 3.2)}
    rows = [[("b", False), ("a", False)], [("c", False), ("a", False)], [("c", True), ("a", True)]]
    got = pp.layout_rows(boxes, rows, gap=2.0, pitch=3.0)
    # row 0: b's left edge at 0 (origin 1.0), a after b's 5 um and the gap; both bottoms on y 0
    assert got[(0, 0)] == (1.0, 0.0) and got[(0, 1)] == (7.0, 0.2)
    # row 1 starts a gap above row 0's top (8.0): its bottom at 10.0, origin 10.2
    assert got[(1, 0)] == (0.0, pytest.approx(10.2)) and got[(1, 1)] == (7.0, pytest.approx(10.2))
    # row 2 is row 1 flipped about its pitch line: origin 10.2 + 2 x 3.0, no gap
    assert got[(2, 0)] == (0.0, pytest.approx(16.2)) and got[(2, 1)] == (7.0, pytest.approx(16.2))


def test_a_missing_box_or_a_mirrored_first_row_fails():
    pp = load()
    with pytest.raises(KeyError):
        pp.layout_rows({"a": (0, 0, 1, 1)}, [[("b", False)]])
    with pytest.raises(ValueError):
        pp.layout_rows({"a": (0, 0, 1, 1)}, [[("a", True)]])


def test_a_missing_gds_fails(tmp_path):
    res = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(tmp_path / "p.png")],
                         capture_output=True, text=True)
    assert res.returncode == 1 and "no GDS" in res.stderr
    assert not (tmp_path / "p.png").exists()
