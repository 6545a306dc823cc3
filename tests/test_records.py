"""Short tests of model/records.py (the model's long records): the read order takes every pair of rows once; known
answers on hand-written parameters (tests/cases/records/: tt with the fall slower, ss_cold with the rise slower);
the 64-row estimate's arithmetic; the worst and best picked in both orders; every Q and edge checked (a corrupted
raw line and a planted model bug fail); a missing or garbled input fails. Nothing is skipped: without iverilog and
vvp the tests fail."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import records as rec  # noqa: E402
from measure_common import MeasureError, parse  # noqa: E402

CASES = ROOT / "tests" / "cases" / "records"
FAULTS = ROOT / "tests" / "faults"
SCRIPT = ROOT / "model" / "records.py"
# the hand-written parameters, typed again as the known answers' inputs
TT = dict(clk=0.6, rise=1.0, fall=1.05, e_rise=0.08, e_fall=0.07, e_read=1.0, e_wbit=0.05, e_write=0.6, leak=0.48)
SS = dict(clk=0.9, rise=1.8, fall=1.6, e_rise=0.06, e_fall=0.065, e_read=0.8, e_wbit=0.04, e_write=0.5, leak=0.1944)
TPER = 9.5


def tools():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed: the model can't run"


def run_script(params_dir, script=SCRIPT, out=None, tmp=None):
    tools()
    out = out or (tmp / "out.txt")
    r = subprocess.run([sys.executable, str(script), str(params_dir), "test run", str(out)], capture_output=True,
                       text=True, timeout=600)
    return r.returncode, r.stdout + r.stderr, out


@pytest.fixture(scope="module")
def record_text(tmp_path_factory):
    code, log, out = run_script(CASES, tmp=tmp_path_factory.mktemp("records"))
    assert code == 0, log
    return out.read_text()


def rows(text, first_cells):
    """Table rows of the record whose first cells are `first_cells`, as lists of stripped cells."""
    out = []
    for line in text.splitlines():
        if line.startswith("| "):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if cells[:len(first_cells)] == list(first_cells):
                out.append(cells)
    return out


def one_row(text, *first):
    r = rows(text, first)
    assert len(r) == 1, (first, r)
    return r[0]


# ---- the read order ---------------------------------------------------------------------------------------------

def test_read_order_takes_every_pair_once():
    order = rec.read_order()
    assert len(order) == 257 and set(order) == set(range(16))
    pairs = list(zip(order, order[1:]))
    assert len(pairs) == 256 and len(set(pairs)) == 256
    assert rec.de_bruijn(3, 2) == [0, 0, 1, 0, 2, 1, 1, 2, 2]        # B(3, 2) by hand


# ---- known answers ---------------------------------------------------------------------------------------------

def test_header_names_command_run_and_commit(record_text):
    lines = record_text.splitlines()
    assert lines[0].startswith("# command: python3 model/records.py ")
    assert lines[1].startswith("# run ") and " on commit " in lines[1]
    assert lines[2].startswith("# parameters: test run")


@pytest.mark.parametrize("corner, p, last", [("tt", TT, "falls"), ("ss_cold", SS, "rises")])
def test_patterns_known_answer(record_text, corner, p, last):
    """Checkerboard and inverse: rows of equal parity hold each other (16 x 8 = 128 of the 256 pairs hold), the rest
    switch all 16 bits, 8 up and 8 down; all 0 and all 1: every read holds. Worst access = t_clk_rwl + the slower
    edge, exactly. Writes: the checkerboard's first (power-up) and every later write toggle 16 bits; the inverse's
    row 0 (5555) follows the checkerboard's row 15 (5555): 0 toggled; all 0 after aaaa: 8; all 1 after 0000: 16."""
    worst = p["clk"] + max(p["rise"], p["fall"])
    switch_e = 8 * p["e_rise"] + 8 * p["e_fall"] + p["e_read"]
    full_w, bare_w = 16 * p["e_wbit"] + p["e_write"], p["e_write"]
    want = {
        "checkerboard": (128, 128, f"{worst:.4f} (row 1 after 0, last Q {last})", (switch_e + p["e_read"]) / 2,
                         switch_e, full_w, full_w, 256),
        "inverse": (128, 128, f"{worst:.4f} (row 1 after 0, last Q {last})", (switch_e + p["e_read"]) / 2,
                    switch_e, (bare_w + 15 * full_w) / 16, full_w, 240),
        "all 0": (0, 256, "no switch read", p["e_read"], p["e_read"], (8 * p["e_wbit"] + 16 * bare_w) / 16,
                  8 * p["e_wbit"] + bare_w, 8),
        "all 1": (0, 256, "no switch read", p["e_read"], p["e_read"], (full_w + 15 * bare_w) / 16, full_w, 16),
    }
    for name, (sw, hold, worst_cell, e_mean, e_max, w_mean, w_max, toggled) in want.items():
        c = one_row(record_text, corner, name)
        assert c[2:7] == ["256", str(sw), str(hold), worst_cell, worst_cell.split()[0] if sw else "no switch read"]
        assert c[7] == ("2048 (1024 up, 1024 down)" if sw else "0 (0 up, 0 down)")
        assert [float(x) for x in c[9:13]] == pytest.approx([e_mean, e_max, w_mean, w_max], abs=6e-5)
        assert c[13] == str(toggled) and c[14] == "model"
    c = one_row(record_text, corner, f"random (seed {rec.SEED})")
    assert int(c[3]) + int(c[4]) == 256 and c[5].startswith(f"{worst:.4f} ")


def line_cycles_pj(p):
    """The second line's 32 cycles by the model's equations, typed here: writes toggle against the previous write's
    word, reads switch against the previous read's word (line 1's rows, read 0 to 15, then line 2's)."""
    w1, w2 = rec.line_words(0), rec.line_words(1)
    e, prev = 0.0, w1[15]
    for w in w2:
        e += bin(prev ^ w).count("1") * p["e_wbit"] + p["e_write"]
        prev = w
    prev = w1[15]
    for w in w2:
        up, down = bin((prev ^ w) & w).count("1"), bin((prev ^ w) & ~w & 0xFFFF).count("1")
        e += up * p["e_rise"] + down * p["e_fall"] + p["e_read"]
        prev = w
    return e


@pytest.mark.parametrize("corner, p", [("tt", TT), ("ss_cold", SS)])
def test_long_idle_known_answer(record_text, corner, p):
    cycles = line_cycles_pj(p)
    for t_us in (10, 100, 1000):
        leak = p["leak"] * (t_us * 1e3 - 32 * TPER) * 1e-3          # uW x ns = fJ; 10 us at tt: 4.65408 pJ
        c = one_row(record_text, corner, f"{t_us} us")
        assert [float(x) for x in c[2:5]] == pytest.approx([cycles + leak, cycles, leak], abs=6e-5)
        assert float(c[5].rstrip("%")) == pytest.approx(100 * leak / (cycles + leak), abs=6e-3)
        assert c[7] == "model"
    assert float(one_row(record_text, "tt", "1000 us")[4]) == pytest.approx(479.85408, abs=6e-5)


def test_64_row_estimate_known_answer(record_text):
    """By hand, tt: decode 0.6 x (1 + (1/3) x 332/535) = 0.724112 ns; access 0.724112 + 2 x 1.05 = 2.824112 ns
    (Q rising 2.724112); periphery 1.2 V x 200 nA = 0.24 uW, decoder 220/331 of it = 0.159517 uW; switch read
    1.0 + 2 x (8 x 0.08 + 8 x 0.07) + 3 x 0.159517 x 9.5 fJ = 3.404546 pJ, hold read 1.004546; standby 4 x 0.24
    (columns: 1.2 V x 16 x 12.5 nA) + 4 x 0.159517 + 0.080483 = 1.678549 uW. ss_cold, the rise slower:
    0.9 x 1.206853 + 2 x 1.8 = 4.686168 ns; standby 4 x 0.0864 + 4 x 0.0717825 + 0.0362175 = 0.6689475 uW."""
    tt = rec.read_params(CASES / "tt" / "model.params")
    x = rec.estimate_64(tt, *rec.leak_split(CASES / "tt" / "periphery.log", CASES / "tt" / "column.log", tt))
    assert x["t_clk_rwl_ns"] == pytest.approx(0.724112, abs=1e-6)
    assert x["access_ns"] == pytest.approx(2.824112, abs=1e-6)
    assert x["access_rise_ns"] == pytest.approx(2.724112, abs=1e-6)
    assert x["e_switch_read_pj"] == pytest.approx(3.404546, abs=1e-6)
    assert x["e_hold_read_pj"] == pytest.approx(1.004546, abs=1e-6)
    assert x["standby_uw"] == pytest.approx(1.678549, abs=1e-6)
    ss = rec.read_params(CASES / "ss_cold" / "model.params")
    y = rec.estimate_64(ss, *rec.leak_split(CASES / "ss_cold" / "periphery.log", CASES / "ss_cold" / "column.log", ss))
    assert y["access_ns"] == pytest.approx(4.686168, abs=1e-6) and y["access_fall_ns"] == pytest.approx(4.286168,
                                                                                                        abs=1e-6)
    assert y["standby_uw"] == pytest.approx(0.6689475, abs=1e-6)
    c = one_row(record_text, "tt", "0.7241")
    assert c[2:6] == ["2.8241 (1.6500)", "2.7241", "2.8241", "3.4045 (2.2000)"]
    assert "estimate from the model's terms (tt), no transistor run" in c[-1]
    assert "estimate from the model's terms, no transistor run" in record_text


# ---- the worst and best in both orders, on the model -----------------------------------------------------------

@pytest.mark.parametrize("order", [[0, 1, 0], [1, 0, 1]])
def test_worst_and_best_in_both_orders(tmp_path, order):
    """Row 0 = 0000, row 1 = ffff, tt: the read of 1 after 0 rises (0.6 + 1.0), of 0 after 1 falls (0.6 + 1.05);
    the slower read comes second in one order and first in the other."""
    tools()
    seq = rec.pattern_sequence({"a": [0x0000, 0xFFFF] * 8}, order)
    raw = replay(tmp_path, seq)
    f = rec.pattern_figures(seq, raw, paired=2)["a"]
    assert max(f["access"], key=lambda a: a[0])[:3] == pytest.approx((1.65e-9, 1, 0), abs=1e-15)
    assert min(f["access"], key=lambda a: a[0])[:3] == pytest.approx((1.6e-9, 0, 1), abs=1e-15)
    assert max(f["e_read"]) == pytest.approx(16 * 0.08 + 1.0, abs=1e-9)
    text = "\n".join(rec.pattern_rows("tt", {"a": f}))
    assert "| 1.6500 (row 0 after 1, last Q falls) | 1.6000 |" in text


def replay(tmp_path, seq, params=CASES / "tt" / "model.params"):
    vvp = rec.build_model(tmp_path)
    path = tmp_path / "case.seq"
    path.write_text(rec.seq_text([f"{op} {row} {word:04x}" for op, row, word, _ in seq], "test"))
    return rec.replay(vvp, params, path, rec.ch.cycle_params())


# ---- every Q is checked ------------------------------------------------------------------------------------------

def raw_text(tmp_path, seq):
    vvp = rec.build_model(tmp_path)
    path = tmp_path / "case.seq"
    path.write_text(rec.seq_text([f"{op} {row} {word:04x}" for op, row, word, _ in seq], "test"))
    args = ["vvp", "-n", str(vvp), f"+params={CASES / 'tt' / 'model.params'}", f"+seq={path}", "+t0_ns=6",
            "+tper_ns=9.5", "+thi_ns=6", "+th_ns=1"]
    return subprocess.run(args, capture_output=True, text=True, check=True).stdout


@pytest.mark.parametrize("old, new, message", [
    ("@q 17 65535 0", "@q 17 65534 0", "the reference holds ffff"),     # a wrong bit in the read of row 1
    ("@q 17 65535 0", "@q 17 65534 1", "are X or Z"),                   # an X
    ("@q 18 0 0", "@q 18 4 0", "the reference holds 0000"),             # wrong after the last read
    ("@violations 0", "@violations 1", "violations"),
])
def test_a_wrong_q_fails(tmp_path, old, new, message):
    tools()
    seq = rec.pattern_sequence({"a": [0x0000, 0xFFFF] * 8}, [0, 1, 0])
    text = raw_text(tmp_path, seq)
    assert rec.pattern_figures(seq, parse(text), paired=2)
    assert old in text.splitlines()
    with pytest.raises(rec.RecordError, match=message):
        rec.pattern_figures(seq, parse(text.replace(old, new)), paired=2)


def test_a_missing_or_extra_edge_fails(tmp_path):
    tools()
    seq = rec.pattern_sequence({"a": [0x0000, 0xFFFF] * 8}, [0, 1, 0])
    text = raw_text(tmp_path, seq)
    edge = next(l for l in text.splitlines() if l.startswith("@qx 17 3 "))       # the read of row 1: Q3 rises
    with pytest.raises(rec.RecordError, match="should switch and has no edge"):
        rec.pattern_figures(seq, parse(text.replace(edge, "@qx 17 3 -1")), paired=2)
    with pytest.raises(rec.RecordError, match="a write moved Q3"):
        rec.pattern_figures(seq, parse(text.replace("@qx 5 3 -1", "@qx 5 3 5.5e-08")), paired=2)
    with pytest.raises(MeasureError):
        rec.pattern_figures(seq, parse(text.replace("@qx 5 3 -1", "@qx 5 3 -1\n@qx 5 3 -1")), paired=2)
    with pytest.raises(rec.RecordError, match="reads after the opening one"):
        rec.pattern_figures(seq, parse(text), paired=256)


def copy_with_patch(tmp_path, patch):
    text = patch.read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    for d in ("model", "benches"):
        shutil.copytree(ROOT / d, tmp_path / d, ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return tmp_path / "model" / "records.py"


def test_a_hold_edge_in_the_model_fails(tmp_path):
    code, log, out = run_script(CASES, copy_with_patch(tmp_path, FAULTS / "model_hold_edge.patch"), tmp=tmp_path)
    assert code == 1 and "holds and has an edge" in log and not out.exists()


def test_swapped_edges_in_the_model_move_the_known_answer(tmp_path):
    code, log, out = run_script(CASES, copy_with_patch(tmp_path, FAULTS / "model_swap_edges.patch"), tmp=tmp_path)
    assert code == 0, log
    c = one_row(out.read_text(), "tt", "checkerboard")
    assert c[5] != "1.6500 (row 1 after 0, last Q falls)"


def test_line_idle_must_be_the_equation():
    assert rec.line_figures(10.0, 60.0, [49.0], 0.5, 2000.0) == pytest.approx((50.0, 1.0))
    with pytest.raises(rec.RecordError, match="not p_leak"):
        rec.line_figures(10.0, 60.0, [48.9], 0.5, 2000.0)


# ---- missing and garbled inputs fail --------------------------------------------------------------------------

def corner_copy(tmp_path, edit=None, drop=None):
    d = tmp_path / "params"
    shutil.copytree(CASES, d)
    if drop:
        (d / drop).unlink()
    if edit:
        path, old, new = edit
        text = (d / path).read_text()
        assert old in text
        (d / path).write_text(text.replace(old, new, 1))
    return d


@pytest.mark.parametrize("edit, drop, message", [
    (None, "tt/model.params", "tt/model.params is missing"),
    (None, "ss_cold/column.log", "column.log is missing"),
    (("tt/model.params", "t_rwl_q_fall_ns       1.05", "t_rwl_q_fall_ns       1.05x"), None, "not a number"),
    (("tt/model.params", "e_nop_pj              0.15", "# no e_nop"), None, "no e_nop_pj"),
    (("tt/model.params", "p_leak_uw             0.48", "p_leak_uW             0.48"), None, "no p_leak_uw"),
    (("ss_cold/model.params", "t_hold_ns             1.0", "t_hold_ns             -1.0"), None, "negative"),
    (("tt/model.params", "t_cycle_ns            9.5", "t_cycle_ns            10"), None, "not the benches' cycle"),
    (("tt/periphery.log", "@idle 2e-07", "@idle"), None, "@idle"),
    (("tt/column.log", "@idle 3e-08 1.25e-08", "@idle 3e-08 1.3e-08"), None, "not the same characterisation"),
    (("ss_cold/column.log", "@idle 2e-08 5e-09", "@idle 2e-08 abc"), None, "not a number"),
])
def test_garbled_or_missing_input_fails(tmp_path, edit, drop, message):
    code, log, out = run_script(corner_copy(tmp_path, edit, drop), tmp=tmp_path)
    assert code == 1 and message in log and not out.exists(), log


def test_missing_or_empty_params_dir_fails(tmp_path):
    code, log, out = run_script(tmp_path / "none", tmp=tmp_path)
    assert code == 1 and "is not a folder" in log and not out.exists()
    (tmp_path / "empty").mkdir()
    code, log, out = run_script(tmp_path / "empty", tmp=tmp_path)
    assert code == 1 and "holds no corner folder" in log and not out.exists()
