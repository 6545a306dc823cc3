"""Short tests of the real-number model (model/linebuffer.sv) in Icarus Verilog: its self-checking testbench passes,
fails with each planted model bug, the replay gives a known answer on the access sequence, and a missing or garbled
parameter or sequence file stops the run. Nothing is skipped: without iverilog and vvp the tests fail."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
PARAMS = CASES / "model_tt.params"
SEQ = CASES / "model_replay.seq"
TIMING = ["+t0_ns=6", "+tper_ns=9.5", "+thi_ns=6", "+th_ns=1"]

# the test parameters (tests/cases/model_tt.params), typed again here as the known answer's inputs
T0, TPER = 6.0, 9.5
T_CLK_RWL, T_RISE, T_FALL = 0.6, 1.0, 1.05
E_RISE, E_FALL, E_READ, E_WBIT, E_WRITE, E_NOP = 0.08, 0.07, 1.0, 0.05, 0.6, 0.15


def tools():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed: the model can't be tested"


def build(model_dir, tb, out):
    tools()
    vvp = out / f"{tb}.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(model_dir / "linebuffer.sv"),
                        str(model_dir / f"{tb}.sv")], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return vvp


def run(vvp, *args):
    r = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout + r.stderr


def patched_model(tmp_path, patch):
    """A copy of model/ with a deliberate test bug applied by patch -p1."""
    text = patch.read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    shutil.copytree(ROOT / "model", tmp_path / "model")
    r = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return tmp_path / "model"


# ---- the self-checking testbench -------------------------------------------------------------------------------

def test_testbench_passes_and_flags_each_planted_case(tmp_path):
    code, out = run(build(ROOT / "model", "tb_linebuffer", tmp_path), f"+params={PARAMS}")
    assert code == 0, out
    assert "model-test: PASS" in out.splitlines()
    assert "ERROR" not in out
    assert out.count("linebuffer: VIOLATION") == 5           # A moved, X on A, short low, D moved, short high
    assert out.count("linebuffer: WARNING") == 1             # RE=WE=1


@pytest.mark.parametrize("patch", ["model_hold_edge.patch", "model_swap_edges.patch"])
def test_testbench_fails_with_a_planted_bug(tmp_path, patch):
    model = patched_model(tmp_path, FAULTS / patch)
    code, out = run(build(model, "tb_linebuffer", tmp_path), f"+params={PARAMS}")
    assert code != 0
    assert re.search(r"^model-test: FAIL \(\d+ errors\)$", out, re.M), out[-2000:]
    assert "model-test: PASS" not in out


# ---- the replay: a known answer on the access sequence ---------------------------------------------------------

def parse_replay(out):
    clk, qx, e, total, viol = {}, {}, {}, None, None
    for line in out.splitlines():
        f = line.split()
        if not f or not f[0].startswith("@"):
            continue
        if f[0] == "@clk":
            clk[int(f[1])] = float(f[2])
        elif f[0] == "@qx":
            qx[int(f[1]), int(f[2])] = float(f[3])
        elif f[0] == "@e":
            e[int(f[1])] = float(f[2])
        elif f[0] == "@etotal":
            total = float(f[1])
        elif f[0] == "@violations":
            viol = int(f[1])
    return clk, qx, e, total, viol


def replay_errors(out):
    """Differences from the known answer of tests/cases/model_replay.seq with the test parameters: rows 15 = 5555
    and 14 = aaaa; reads 15 (every pair unknown: all switch), 15 (all hold), 14 (even bits fall, odd rise), 14,
    15 (even bits rise, odd fall)."""
    clk, qx, e, total, viol = parse_replay(out)
    errs = []
    if sorted(clk) != list(range(9)):
        return [f"clock cycles {sorted(clk)}"]
    for k in range(9):
        if abs(clk[k] - (T0 + k * TPER) * 1e-9) > 1e-13:
            errs.append(f"@clk {k} {clk[k]}")
    for k, word in ((4, 0x5555), (6, 0xAAAA), (8, 0x5555)):          # every bit switches
        for b in range(16):
            rise = (word >> b) & 1
            want = (T0 + k * TPER + T_CLK_RWL + (T_RISE if rise else T_FALL)) * 1e-9
            if abs(qx.get((k, b), -1) - want) > 1e-13:
                errs.append(f"@qx {k} {b}: {qx.get((k, b))}, wanted {want}")
    for k in (0, 1, 2, 3, 5, 7):                                       # no-ops, writes, hold reads: no edge
        for b in range(16):
            if qx.get((k, b)) != -1:
                errs.append(f"@qx {k} {b}: {qx.get((k, b))}, wanted no edge")
    switch = 8 * E_RISE + 8 * E_FALL + E_READ
    want_e = [E_NOP, E_NOP, 16 * E_WBIT + E_WRITE, 16 * E_WBIT + E_WRITE, switch, E_READ, switch, E_READ, switch]
    for k, w in enumerate(want_e):
        if abs(e.get(k, -1) - w) > 1e-6:
            errs.append(f"@e {k}: {e.get(k)}, wanted {w}")
    if total is None or abs(total - sum(want_e)) > 1e-6:
        errs.append(f"@etotal {total}, wanted {sum(want_e)}")
    if viol != 0:
        errs.append(f"@violations {viol}")
    return errs


def test_replay_known_answer(tmp_path):
    code, out = run(build(ROOT / "model", "replay_tb", tmp_path), f"+params={PARAMS}", f"+seq={SEQ}", *TIMING)
    assert code == 0, out
    assert replay_errors(out) == []


def test_known_answer_sees_swapped_edges(tmp_path):
    model = patched_model(tmp_path, FAULTS / "model_swap_edges.patch")
    code, out = run(build(model, "replay_tb", tmp_path), f"+params={PARAMS}", f"+seq={SEQ}", *TIMING)
    assert code == 0, out
    errs = replay_errors(out)
    assert any(e.startswith("@qx 6 0:") for e in errs)                # bit 0 falls in cycle 6: 50 ps early
    assert any(e.startswith("@qx 8 0:") for e in errs)                # and rises in cycle 8: 50 ps late


def test_known_answer_sees_a_missing_edge_and_a_hold_edge():
    clocks = "\n".join(["@clk %d %e" % (k, (T0 + k * TPER) * 1e-9) for k in range(9)])
    good = [clocks]
    for k in range(9):
        for b in range(16):
            t = -1
            if k in (4, 6, 8):
                word = 0xAAAA if k == 6 else 0x5555
                t = "%e" % ((T0 + k * TPER + T_CLK_RWL + (T_RISE if (word >> b) & 1 else T_FALL)) * 1e-9)
            good.append(f"@qx {k} {b} {t}")
    es = [E_NOP, E_NOP, 1.4, 1.4, 2.2, 1.0, 2.2, 1.0, 2.2]
    good += [f"@e {k} {v}" for k, v in enumerate(es)] + [f"@etotal {sum(es)}", "@violations 0"]
    text = "\n".join(good)
    assert replay_errors(text) == []
    assert replay_errors(text.replace("@qx 5 3 -1", "@qx 5 3 5.5e-08")) != []
    assert replay_errors(text.replace("@qx 6 3 6.460000e-08", "@qx 6 3 -1")) != []
    assert replay_errors(text.replace("@violations 0", "@violations 1")) != []
    assert replay_errors(text.replace("@e 5 1.0", "@e 5 2.0")) != []


# ---- missing and garbled inputs stop the run -------------------------------------------------------------------

def params_with(tmp_path, old, new):
    text = PARAMS.read_text()
    assert old in text
    path = tmp_path / "case.params"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("t_rwl_q_fall_ns       1.05", "t_rwl_q_fall_ns       1.05x", "not a number"),
    ("e_switch_rise_pj      0.08", "e_switch_rise_pj      abc", "not a number"),
    ("t_clk_rwl_ns          0.6", "t_clk_rwl_ns          0.6.1", "not a number"),
    ("t_setup_ns            0.2", "t_setup_ns", "has no value"),
    ("p_leak_uw             0.5", "p_leak_uW             0.5", "unknown parameter"),
    ("t_hold_ns             0.2", "# t_hold_ns left out", "gives no value for t_hold_ns"),
    ("e_nop_pj              0.15", "e_nop_pj              0.15 0.2", "more than"),
])
def test_garbled_params_stop_the_run(tmp_path, old, new, message):
    vvp = build(ROOT / "model", "replay_tb", tmp_path)
    code, out = run(vvp, f"+params={params_with(tmp_path, old, new)}", f"+seq={SEQ}", *TIMING)
    assert code != 0
    assert message in out
    assert "@etotal" not in out


def test_missing_params_stop_the_run(tmp_path):
    vvp = build(ROOT / "model", "replay_tb", tmp_path)
    code, out = run(vvp, f"+params={tmp_path / 'none.params'}", f"+seq={SEQ}", *TIMING)
    assert code != 0 and "can't open" in out and "@etotal" not in out
    code, out = run(vvp, f"+seq={SEQ}", *TIMING)
    assert code != 0 and "no +params" in out and "@etotal" not in out


def test_testbench_fails_without_params(tmp_path):
    code, out = run(build(ROOT / "model", "tb_linebuffer", tmp_path), f"+params={tmp_path / 'none.params'}")
    assert code != 0
    assert "model-test: PASS" not in out


@pytest.mark.parametrize("line, message", [
    ("X 3 0000", "is not N, W or R"),
    ("R 16 0000", "is not 0 to 15"),
    ("W 3 12g4", "is not 1 to 4 hex digits"),
    ("W 3", "not 'OP ROW WORDHEX'"),
])
def test_garbled_sequence_stops_the_run(tmp_path, line, message):
    seq = tmp_path / "case.seq"
    seq.write_text(SEQ.read_text() + line + "\n")
    code, out = run(build(ROOT / "model", "replay_tb", tmp_path), f"+params={PARAMS}", f"+seq={seq}", *TIMING)
    assert code != 0
    assert message in out
    assert "@etotal" not in out


def test_missing_timing_plusarg_stops_the_run(tmp_path):
    code, out = run(build(ROOT / "model", "replay_tb", tmp_path), f"+params={PARAMS}", f"+seq={SEQ}", *TIMING[:-1])
    assert code != 0 and "no +th_ns" in out


def test_hold_time_boundary(tmp_path):
    """Inputs changing exactly t_hold after the fall meet it (the characterised files give the benches' 1 ns);
    0.1 ns earlier they are flagged."""
    params = params_with(tmp_path, "t_hold_ns             0.2", "t_hold_ns             1.0")
    vvp = build(ROOT / "model", "replay_tb", tmp_path)
    code, out = run(vvp, f"+params={params}", f"+seq={SEQ}", *TIMING)
    assert code == 0 and "@violations 0" in out.splitlines()
    code, out = run(vvp, f"+params={params}", f"+seq={SEQ}", *TIMING[:-1], "+th_ns=0.9")
    assert code == 0 and "@violations 0" not in out.splitlines()
    assert "linebuffer: VIOLATION" in out


# ---- the replay's idle line: the clock stopped, the model's E_idle = p_leak * t_idle ---------------------------

P_LEAK_UW = 0.5     # tests/cases/model_tt.params


def with_idles(tmp_path, after_cycle, t_mid, t_end):
    """The access sequence with 'I 0 t_mid' after cycle `after_cycle` (0-based) and 'I 0 t_end' after the last."""
    out, n = [], 0
    for line in SEQ.read_text().splitlines():
        out.append(line)
        if line.split("#")[0].strip():
            n += 1
            if n == after_cycle + 1:
                out.append(f"I 0 {t_mid}")
    out.append(f"I 0 {t_end}")
    path = tmp_path / "idle.seq"
    path.write_text("\n".join(out) + "\n")
    return path


def test_replay_idle_known_answer(tmp_path):
    """An idle of T ns between two cycles (tper = t_cycle_ns = 9.5 ns) adds p_leak * T and moves every later clock
    by T; a final idle adds p_leak * T too (E_idle = p_leak * (time since the last rise - t_cycle)); Q stays."""
    vvp = build(ROOT / "model", "replay_tb", tmp_path)
    code, base = run(vvp, f"+params={PARAMS}", f"+seq={SEQ}", *TIMING)
    assert code == 0, base
    t_mid, t_end = 20000, 1000000.5
    code, out = run(vvp, f"+params={PARAMS}", f"+seq={with_idles(tmp_path, 5, t_mid, t_end)}", *TIMING)
    assert code == 0, out
    clk0, _, e0, total0, _ = parse_replay(base)
    clk, qx, e, total, viol = parse_replay(out)
    assert viol == 0 and e == e0
    assert abs(total0 - 11.7) < 1e-4                                    # the cycles alone
    # 0.5 uW x 1,020,000.5 ns = 510.00025 pJ more, to a femtojoule (the raw line's 7 digits)
    assert abs(total - (total0 + P_LEAK_UW * (t_mid + t_end) * 1e-3)) < 1e-3
    for k in range(9):
        want = (T0 + k * TPER + (t_mid if k >= 6 else 0)) * 1e-9
        assert abs(clk[k] - want) < 1e-13, (k, clk[k], want)
    want8 = (T0 + 8 * TPER + t_mid + T_CLK_RWL + T_RISE) * 1e-9          # bit 0 of cycle 8 rises
    assert abs(qx[8, 0] - want8) < 1e-13
    q = {int(f[1]): (int(f[2]), int(f[3])) for f in (l.split() for l in out.splitlines()) if f and f[0] == "@q"}
    assert q[5] == (0x5555, 0) and q[6] == (0xAAAA, 0) and q[8] == (0x5555, 0) and q[3] == (0, 0xFFFF)


@pytest.mark.parametrize("line, message", [
    ("I 0 -5", "is not a positive number of ns"),
    ("I 0 1e3", "is not a positive number of ns"),
    ("I 0 0", "is not a positive number of ns"),
    ("I 3 100", "not 'I 0 NS'"),
    ("I 0", "not 'I 0 NS'"),
])
def test_garbled_idle_stops_the_run(tmp_path, line, message):
    seq = tmp_path / "case.seq"
    seq.write_text(SEQ.read_text() + line + "\n")
    code, out = run(build(ROOT / "model", "replay_tb", tmp_path), f"+params={PARAMS}", f"+seq={seq}", *TIMING)
    assert code != 0 and message in out and "@etotal" not in out


def test_idle_before_the_first_cycle_stops_the_run(tmp_path):
    seq = tmp_path / "case.seq"
    seq.write_text("I 0 100\n" + SEQ.read_text())
    code, out = run(build(ROOT / "model", "replay_tb", tmp_path), f"+params={PARAMS}", f"+seq={seq}", *TIMING)
    assert code != 0 and "an idle before the first cycle" in out and "@etotal" not in out
