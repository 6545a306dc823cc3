"""Short tests of layout/rules.py on small layouts typed with the klayout module: known answers, the worst taken in
both orders, lines that are not judged, and missing, garbled or unmeasurable input (exit 2)."""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
LAYER = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0),
         "TopMetal2": (134, 0)}


def write(path, shapes, cell="column"):
    """A GDS at path with one top cell holding (layer, x1, y1, x2, y2) boxes in um."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    for name, *box in shapes:
        top.shapes(ly.layer(*LAYER[name])).insert(db.DBox(*box))
    ly.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    """A substrate tie: P+ active outside NWell."""
    return [("Activ", x1, y1, x2, y2), ("pSD", x1, y1, x2, y2)]


def nplus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def run(*args):
    p = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=300)
    figures = {m[0]: (m[1], m[2]) for m in re.findall(r"^(\w+) (?:=|>=) (\S+)  \(limit \S+, (met|not met)",
                                                      p.stdout, re.M)}
    return p.returncode, figures, p.stdout + p.stderr


def value(figures, name):
    return float(figures[name][0])


# a wide Metal1 line 0.5 um by 5 um, used where a layout needs something measured besides the case
WIDE_FAR = [("Metal1", 100, 0, 100.5, 5)]

# LU.b


def test_lu_b_tie_at_19_um_met(tmp_path):
    # tie 1 um square at the origin; N+ 5..20 um: its far edge 19 um from the tie's right edge (at 22 um in the next
    # case, 21 um: part of that area lies within 20 um, and the farthest point still counts)
    rc, f, out = run(write(tmp_path / "a.gds", tie(0, 0, 1, 1) + nplus(5, 0, 20, 1)))
    assert abs(value(f, "lu_b_farthest_um") - 19.0) < 0.1, out
    assert f["lu_b_farthest_um"][1] == "met" and rc == 0, out


def test_lu_b_tie_at_21_um_not_met(tmp_path):
    rc, f, out = run(write(tmp_path / "a.gds", tie(0, 0, 1, 1) + nplus(5, 0, 22, 1)))
    assert abs(value(f, "lu_b_farthest_um") - 21.0) < 0.1, out
    assert f["lu_b_farthest_um"][1] == "not met" and rc == 1, out


def test_lu_b_euclidean_corner_to_corner(tmp_path):
    # N+ corner (13, 13) to tie corner (1, 1): 12 * sqrt(2) = 16.97 um, not 12 or 24
    rc, f, out = run(write(tmp_path / "a.gds", tie(0, 0, 1, 1) + nplus(12, 12, 13, 13)))
    assert abs(value(f, "lu_b_farthest_um") - 16.97) < 0.1 and rc == 0, out


def test_lu_b_farthest_point_inside_an_area(tmp_path):
    # ties on all four sides of a 38 um square of N+: the farthest point is its centre, 19 um from each;
    # 42 um: 21 um, not met
    for side, far, rc_want in ((38, 19.0, 0), (42, 21.0, 1)):
        s = side
        ring = tie(-1, 0, 0, s) + tie(s, 0, s + 1, s) + tie(0, -1, s, 0) + tie(0, s, s, s + 1)
        rc, f, out = run(write(tmp_path / f"a{s}.gds", ring + nplus(0, 0, s, s)))
        assert abs(value(f, "lu_b_farthest_um") - far) < 0.1 and rc == rc_want, out


def test_lu_b_worst_area_in_both_orders(tmp_path):
    near, far = nplus(5, 0, 12, 1), nplus(-21, 0, -4, 1)      # 11 um and 21 um from the tie
    for order in ((far, near), (near, far)):
        rc, f, out = run(write(tmp_path / "a.gds", tie(0, 0, 1, 1) + order[0] + order[1]))
        assert abs(value(f, "lu_b_farthest_um") - 21.0) < 0.1 and rc == 1, out


def test_lu_b_well_parts_do_not_count(tmp_path):
    # P+ inside NWell 2 um from the N+ is no tie; N+ inside NWell 40 um away is no N+ area outside NWell
    shapes = (tie(0, 0, 1, 1) + nplus(5, 0, 20, 1) + [("NWell", 20, 2, 24, 6)] + tie(21, 3, 23, 5)
              + [("NWell", 59, -1, 63, 3)] + nplus(60, 0, 62, 2))
    rc, f, out = run(write(tmp_path / "a.gds", shapes))
    assert abs(value(f, "lu_b_farthest_um") - 19.0) < 0.1 and rc == 0, out


def test_lu_b_no_tie_not_met(tmp_path):
    rc, f, out = run(write(tmp_path / "a.gds", nplus(0, 0, 1, 1)))
    assert f["lu_b_farthest_um"] == ("inf", "not met") and rc == 1, out


# wide-metal spacing


def wide_m1(space, x=0, run=5):
    """A Metal1 line 0.5 um wide and 5 um long with a 0.2 um line at `space` beside it over `run` um."""
    return [("Metal1", x, 0, x + 0.5, 5), ("Metal1", x + 0.5 + space, 0, x + 0.7 + space, run)]


def test_m1_space_021_not_met_023_met(tmp_path):
    for space, verdict, rc_want in ((0.21, "not met", 1), (0.23, "met", 0)):
        rc, f, out = run(write(tmp_path / "a.gds", wide_m1(space)))
        assert abs(value(f, "m1_e_space_um") - space) < 0.001, out
        assert f["m1_e_space_um"][1] == verdict and rc == rc_want, out


def test_m1_narrow_line_not_judged(tmp_path):
    # two 0.2 um lines 0.21 um apart: not judged; the wide line's 0.23 um is the figure
    narrow = [("Metal1", 20, 0, 20.2, 5), ("Metal1", 20.41, 0, 20.61, 5)]
    rc, f, out = run(write(tmp_path / "a.gds", narrow + wide_m1(0.23)))
    assert abs(value(f, "m1_e_space_um") - 0.23) < 0.001 and rc == 0, out
    # the narrow pair alone: nothing to measure, never met
    rc, f, out = run(write(tmp_path / "b.gds", narrow + tie(0, 0, 1, 1) + nplus(2, 0, 3, 1)))
    assert "m1_e_space_um" not in f and "Metal1: no line wider than 0.3 um: nothing to measure" in out, out
    # a 0.3 um line is not wider than 0.3 um
    rc, f, out = run(write(tmp_path / "c.gds", [("Metal1", 0, 0, 0.3, 5), ("Metal1", 0.51, 0, 0.71, 5)]
                           + tie(0, 10, 1, 11) + nplus(2, 10, 3, 11)))
    assert "m1_e_space_um" not in f and rc == 0, out


def test_m1_short_run_not_judged(tmp_path):
    # 0.21 um beside the wide line over 0.9 um: not judged; over 1.2 um: judged
    rc, f, out = run(write(tmp_path / "a.gds", wide_m1(0.21, run=0.9)))
    assert value(f, "m1_e_space_um") > 0.22 and rc == 0, out
    rc, f, out = run(write(tmp_path / "b.gds", wide_m1(0.21, run=1.2)))
    assert abs(value(f, "m1_e_space_um") - 0.21) < 0.001 and rc == 1, out
    # a run of exactly 1 um is not more than 1 um; a space of exactly 0.22 um meets the limit
    rc, f, out = run(write(tmp_path / "c.gds", wide_m1(0.21, run=1.0)))
    assert value(f, "m1_e_space_um") > 0.22 and rc == 0, out
    rc, f, out = run(write(tmp_path / "d.gds", wide_m1(0.22)))
    assert abs(value(f, "m1_e_space_um") - 0.22) < 0.001 and f["m1_e_space_um"][1] == "met" and rc == 0, out


def test_m1_worst_space_in_both_orders(tmp_path):
    bad, good = wide_m1(0.21, x=0), wide_m1(0.23, x=20)
    for order in ((bad, good), (good, bad)):
        rc, f, out = run(write(tmp_path / "a.gds", order[0] + order[1]))
        assert abs(value(f, "m1_e_space_um") - 0.21) < 0.001 and rc == 1, out


def test_m2_space_023_not_met_025_met(tmp_path):
    for space, verdict, rc_want in ((0.23, "not met", 1), (0.25, "met", 0)):
        shapes = [("Metal2", 0, 0, 0.5, 5), ("Metal2", 0.5 + space, 0, 0.7 + space, 5)]
        rc, f, out = run(write(tmp_path / "a.gds", shapes))
        assert abs(value(f, "m2_e_space_um") - space) < 0.001, out
        assert f["m2_e_space_um"][1] == verdict and rc == rc_want, out
    # a 0.35 um line is wide on Metal1 but not on Metal2
    shapes = [("Metal2", 0, 0, 0.35, 5), ("Metal2", 0.58, 0, 0.78, 5)] + WIDE_FAR
    rc, f, out = run(write(tmp_path / "b.gds", shapes))
    assert "Metal2: no line wider than 0.39 um: nothing to measure" in out and rc == 0, out


def test_m1_very_wide_06(tmp_path):
    # a 12 um by 15 um plate with a line 0.5 um away over 15 um: 0.6 um rule not met; 0.7 um met
    for space, verdict, rc_want in ((0.5, "not met", 1), (0.7, "met", 0)):
        shapes = [("Metal1", 0, 0, 12, 15), ("Metal1", 12 + space, 0, 12.2 + space, 15)]
        rc, f, out = run(write(tmp_path / "a.gds", shapes))
        assert abs(value(f, "m1_f_space_um") - space) < 0.001 and f["m1_f_space_um"][1] == verdict, out
        assert f["m1_e_space_um"][1] == "met" and rc == rc_want, out


def test_topmetal2(tmp_path):
    # a 6 um by 60 um line with a 2 um line 4 um away over 60 um: not met; 5.5 um: met; under IND: not judged
    for space, verdict, rc_want in ((4.0, "not met", 1), (5.5, "met", 0)):
        shapes = [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 6 + space, 0, 8 + space, 60)]
        rc, f, out = run(write(tmp_path / "a.gds", shapes))
        assert abs(value(f, "tm2_br_space_um") - space) < 0.001 and f["tm2_br_space_um"][1] == verdict, out
        assert rc == rc_want, out
    shapes = [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10, 0, 12, 60), ("IND", -1, -1, 13, 61)] + WIDE_FAR
    rc, f, out = run(write(tmp_path / "b.gds", shapes))
    assert "TopMetal2: no line wider than 5 um: nothing to measure" in out and rc == 0, out


# input that can't be measured


def test_missing_file(tmp_path):
    rc, f, out = run(tmp_path / "none.gds")
    assert rc == 2 and not f, out


def test_garbled_files(tmp_path):
    good = write(tmp_path / "good.gds", wide_m1(0.23)).read_bytes()
    (tmp_path / "cut.gds").write_bytes(good[: len(good) // 2])
    (tmp_path / "text.gds").write_text("this is no GDS\n")
    (tmp_path / "empty.gds").write_bytes(b"")
    ly = db.Layout()
    ly.read(str(tmp_path / "good.gds"))
    oasis = db.SaveLayoutOptions()
    oasis.format = "OASIS"
    ly.write(str(tmp_path / "oasis.gds"), oasis)   # another format under a GDS name
    for name in ("cut.gds", "text.gds", "empty.gds", "oasis.gds"):
        rc, f, out = run(tmp_path / name)
        assert rc == 2 and not f, out


def test_missing_or_unnamed_top_cell(tmp_path):
    path = write(tmp_path / "a.gds", wide_m1(0.23))
    rc, f, out = run(path, "nosuch")
    assert rc == 2 and not f, out
    ly = db.Layout()
    ly.read(str(path))
    ly.create_cell("other")            # a second top cell: which one is meant must be said
    ly.write(str(tmp_path / "two.gds"))
    assert run(tmp_path / "two.gds")[0] == 2
    assert run(tmp_path / "two.gds", "column")[0] == 0


def test_nothing_to_measure_fails(tmp_path):
    rc, f, out = run(write(tmp_path / "a.gds", [("Metal1", 0, 0, 0.2, 5)]))
    assert rc == 2 and not f, out
