"""Short tests of benches/measure.py: known answers, worst-picking in both orders, missing and garbled input."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import gen_stimulus as stim  # noqa: E402
import measure as m  # noqa: E402

VDD = 1.2


def macro_log(flip=None, wwl_selected=1.2, wwl_other=0.01, worst_other=None):
    """A macro log where every read returns the right word, but for `flip` = (cycle, bit)."""
    seq = stim.SEQUENCES["macro"]()
    reads = m.expected_reads(seq)
    lines = [f"@vdd {VDD}"]
    for k, (op, row, _) in enumerate(seq):
        for b in range(16):
            v = 0.0
            if k in reads:
                v = VDD * m.bit(reads[k][1], b)
                if flip == (k, b):
                    v = VDD - v
            lines.append(f"@q {k} {b} {v}")
            w = wwl_selected if (op == "W" and row == b) else wwl_other
            if worst_other and worst_other[:2] == (k, b):
                w = worst_other[2]
            lines.append(f"@wwl {k} {b} {w}")
    return "\n".join(lines)


def run(bench, text):
    notes = []
    return m.BENCHES[bench](m.parse(text), notes), notes


def test_macro_clean_and_one_error():
    figs, _ = run("macro", macro_log())
    assert figs["bit_errors"] == 0
    assert figs["bits_read"] == 32 * 16
    figs, notes = run("macro", macro_log(flip=(20, 7)))
    assert figs["bit_errors"] == 1
    assert any("cycle 20" in n and "bit 7" in n for n in notes)


def test_macro_sample_off_rail_by_more_than_10_percent_is_an_error():
    text = macro_log().replace("@q 17 0 0.0", "@q 17 0 0.13")   # row 0 bit 0 is 0; 0.13 V > 0.12 V
    figs, _ = run("macro", text)
    assert figs["bit_errors"] == 1


def test_wwl_peak_ignores_the_selected_row_and_picks_the_worst_unselected():
    figs, _ = run("macro", macro_log())
    assert figs["wwl_peak_v"] == pytest.approx(0.01)
    # two unequal excursions, in both orders of appearance
    a = macro_log(worst_other=(20, 3, 0.30)).replace("@wwl 40 5 0.01", "@wwl 40 5 0.20")
    b = macro_log(worst_other=(40, 5, 0.30)).replace("@wwl 20 3 0.01", "@wwl 20 3 0.20")
    assert run("macro", a)[0]["wwl_peak_v"] == pytest.approx(0.30)
    assert run("macro", b)[0]["wwl_peak_v"] == pytest.approx(0.30)


def access_log(t6=1.5e-9, t8=1.2e-9, missing_bit=None, prefix=""):
    """Clock rises at 64 ns (cycle 6) and 84 ns (cycle 8); every bit switches in both; bit 9 is the slow one."""
    lines = [f"@vdd {VDD}"]
    for k, base, worst in ((6, 64e-9, t6), (8, 84e-9, t8)):
        lines.append(f"@{prefix}clk {k} {base}")
        for b in range(16):
            d = worst if b == 9 else worst * 0.8
            t = -1 if missing_bit == (k, b) else base + d
            lines.append(f"@{prefix}qx {k} {b} {t}")
            lines.append(f"@pair {k} {b} {VDD - 0.002} 0.001")
    return "\n".join(lines)


def test_access_known_answer_and_both_orders():
    figs, _ = run("access", access_log(1.5e-9, 1.2e-9))
    assert figs["clk_to_q_ns"] == pytest.approx(1.5)
    assert figs["clk_to_q_c6_ns"] == pytest.approx(1.5)
    assert figs["clk_to_q_c8_ns"] == pytest.approx(1.2)
    figs, _ = run("access", access_log(1.2e-9, 1.5e-9))
    assert figs["clk_to_q_ns"] == pytest.approx(1.5)
    assert figs["pair_from_rails_mv"] == pytest.approx(2.0)


def test_access_edge_measured_from_its_own_clock():
    # a crossing taken from the wrong cycle's clock would read 21.5 ns or -18.5 ns, not 1.5
    figs, _ = run("access", access_log(1.5e-9, 1.0e-9))
    assert 1.0 < figs["clk_to_q_ns"] < 2.0


def test_access_bit_that_never_switches_fails_the_figure():
    figs, notes = run("access", access_log(missing_bit=(8, 3)))
    assert figs["clk_to_q_ns"] >= 1000
    assert any("Q3 never switched in cycle 8" in n for n in notes)


def test_access_missing_record_and_garbled_line_fail():
    text = "\n".join(line for line in access_log().splitlines() if not line.startswith("@qx 6 4 "))
    with pytest.raises(m.MeasureError):
        run("access", text)
    with pytest.raises(m.MeasureError):
        run("access", access_log() + "\n@qx 6 x 1e-9")
    with pytest.raises(m.MeasureError):
        run("access", access_log() + "\n@clk 6 64e-9")   # the same record twice


def test_rail_distance_either_order():
    assert m.rail_distance((1.1, 0.05), 1.2) == pytest.approx(0.1)
    assert m.rail_distance((0.05, 1.1), 1.2) == pytest.approx(0.1)
    assert m.rail_distance((1.19, 0.2), 1.2) == pytest.approx(0.2)


def test_write_worst_of_both_values_in_both_orders():
    base = "@wwl 2 10e-9\n@wwl 3 20e-9\n"
    a = base + "@flip 2 10.3e-9\n@flip 3 20.1e-9"
    b = base + "@flip 2 10.1e-9\n@flip 3 20.3e-9"
    assert run("write", a)[0]["wwl_to_flip_ns"] == pytest.approx(0.3)
    assert run("write", b)[0]["wwl_to_flip_ns"] == pytest.approx(0.3)
    figs, notes = run("write", base + "@flip 2 -1\n@flip 3 20.1e-9")
    assert figs["wwl_to_flip_ns"] >= 1000
    with pytest.raises(m.MeasureError):
        run("write", base + "@flip 2 10.3e-9")


def energy_log(sw=2.0e-12, hold=0.8e-12):
    seq = stim.SEQUENCES["energy"]()
    reads = m.expected_reads(seq)
    lines = []
    for k in range(1, len(seq)):
        e = 0.5e-12
        if k in reads and reads[k][2] is not None:
            e = hold if reads[k][1] == reads[k][2] else sw
        lines.append(f"@e {k} {e} {e * 0.75}")
    return "\n".join(lines)


def test_energy_known_answer():
    figs, _ = run("energy", energy_log())
    assert figs["switch_read_pj"] == pytest.approx(2.0)
    assert figs["hold_read_pj"] == pytest.approx(0.8)
    assert figs["hold_to_switch"] == pytest.approx(0.4)
    assert figs["switch_high_phase_pj"] == pytest.approx(1.5)
    # swapped: hold costlier than switch is reported as such, not reordered
    figs, _ = run("energy", energy_log(sw=0.8e-12, hold=2.0e-12))
    assert figs["hold_to_switch"] == pytest.approx(2.5)


def test_energy_sequence_has_8_switch_and_8_hold_reads():
    seq = stim.SEQUENCES["energy"]()
    reads = m.expected_reads(seq)
    kinds = [("hold" if w == p else "switch") for _, w, p in reads.values() if p is not None]
    assert kinds.count("switch") == 8 and kinds.count("hold") == 8


def test_leakage_known_answer_and_missing_pair():
    lines = [f"@vdd {VDD}", "@idd 0.5e-6"] + [f"@pair {c} {VDD} 0.0" for c in range(17)]
    figs, _ = run("leakage", "\n".join(lines))
    assert figs["standby_ua"] == pytest.approx(0.5)
    assert figs["idle_pair_from_rails_mv"] == pytest.approx(0.0)
    with pytest.raises(m.MeasureError):
        run("leakage", "\n".join(lines[:-1]))


def mismatch_log(rdl4=52.0e-9, rise4=51.0e-9, q5=1.2, readb5=1.2, cells_after=None, cross=(42.6e-9, 53.1e-9)):
    """Reads in cycles 3 (sets the pair), 4 (switch, Q falls) and 5 (switch, Q rises); each cycle starts at
    4 ns + k * 10 ns and its RWL rises 0.6 ns later."""
    lines = [f"@vdd {VDD}"]
    q = {3: 1.2, 4: 0.0, 5: q5}
    for k in (3, 4, 5):
        ta = 4e-9 + k * 10e-9
        lines.append(f"@q {k} {q[k]}")
        lines.append(f"@rwl {k} {ta + 0.6e-9}")
        lines.append(f"@rdlfall {k} {rdl4 if k == 4 else ta + 4e-9}")
        lines.append(f"@rise90 {k} {rise4 if k == 4 else ta + 3e-9}")
        lines.append(f"@rlrdl {k} 1.18")
        lines.append(f"@readb {k} {readb5 if k == 5 else 1.2}")
        lines.append(f"@rep {k} 1.19 0.01 0.0")
    lines.append("@cross 3 -1")
    lines.append(f"@cross 4 {cross[0]}")
    lines.append(f"@cross 5 {cross[1]}")
    for r in range(16):
        before = 1.2 if r % 2 else 0.0
        after = before if not cells_after or r not in cells_after else 1.2 - before
        lines.append(f"@cell {r} {before} {after}")
    return "\n".join(lines)


def test_mismatch_clean_and_worst_crossing_in_both_orders():
    figs, _ = run("mismatch", mismatch_log())
    assert figs["read_errors"] == 0
    assert figs["flips"] == 0
    assert figs["read_margin_ns"] == pytest.approx(1.0)
    # RWL at 44.6 ns (cycle 4) and 54.6 ns (cycle 5): crossings 1.3 ns and 0.8 ns after, in both orders
    figs, _ = run("mismatch", mismatch_log(cross=(45.9e-9, 55.4e-9)))
    assert figs["rwl_to_cross_ns"] == pytest.approx(1.3)
    figs, _ = run("mismatch", mismatch_log(cross=(45.4e-9, 55.9e-9)))
    assert figs["rwl_to_cross_ns"] == pytest.approx(1.3)


def test_mismatch_counts_each_kind_of_error():
    figs, notes = run("mismatch", mismatch_log(rdl4=50.0e-9))          # RDL fell before 0.9 VDD
    assert figs["read_errors"] == 1 and figs["read_margin_ns"] == pytest.approx(-1.0)
    figs, _ = run("mismatch", mismatch_log(q5=0.5))                    # Q wrong at 3.5 ns
    assert figs["read_errors"] == 1
    figs, _ = run("mismatch", mismatch_log(readb5=0.3))                # READ not ended by DONE
    assert figs["read_errors"] == 1
    figs, _ = run("mismatch", mismatch_log(cells_after={3, 8}))
    assert figs["flips"] == 2
    figs, _ = run("mismatch", mismatch_log(cross=(-1, 55.4e-9)))       # the pair never crossed
    assert figs["rwl_to_cross_ns"] >= 1000


def test_bounce_growth_known_answer():
    seq = stim.SEQUENCES["bounce"]()
    reads = m.expected_reads(seq)
    lines = [f"@vdd {VDD}"]
    for k in (5, 7):                                       # unbounced: 1.0 ns worst, bit 2
        base = 4e-9 + k * 10e-9
        lines.append(f"@uclk {k} {base}")
        lines += [f"@uqx {k} {b} {base + (1.0e-9 if b == 2 else 0.5e-9)}" for b in range(16)]
    slow = {3: 1.3e-9, 4: 1.1e-9}                          # cases 3 and 4 are the slow ones, in both orders
    for k in range(3, len(seq)):
        base = 4e-9 + k * 10e-9
        case = (k - 5) // 4 + 1 if k >= 5 else 0
        t = slow.get(case, 1.05e-9)
        rail = VDD + 0.12 if k % 4 == 3 else VDD          # some samples under a step up: Q follows VDD
        lines.append(f"@bclk {k} {base}")
        lines.append(f"@bv {k} {rail}")
        for b in range(16):
            if k >= 5 and k % 2:
                lines.append(f"@bqx {k} {b} {base + (t if b == 2 else 0.5e-9)}")
            lines.append(f"@bq {k} {b} {rail * m.bit(reads[k][1], b)}")
    text = "\n".join(lines)
    figs, notes = run("bounce", text)
    assert figs["growth_pct"] == pytest.approx(30.0)
    assert figs["read_errors"] == 0
    # the same samples judged against the nominal rail would be wrong: the supply record matters
    figs, _ = run("bounce", text.replace(f"@bv 7 {VDD + 0.12}", "@bv 7 1.0"))
    assert figs["read_errors"] > 0
    with pytest.raises(m.MeasureError):
        run("bounce", "\n".join(x for x in lines if not x.startswith("@bv 9 ")))
    assert figs["unbounced_ns"] == pytest.approx(1.0)
    assert sum("bounce case" in n for n in notes) == 6


def test_command_line_missing_and_garbled_files_fail():
    script = ROOT / "benches" / "measure.py"
    res = subprocess.run([sys.executable, script, "access", str(CASES / "no_such.log")], capture_output=True)
    assert res.returncode == 1
    res = subprocess.run([sys.executable, script, "access", str(CASES / "garbled_access.log")], capture_output=True)
    assert res.returncode == 1
    res = subprocess.run([sys.executable, script, "write", str(CASES / "write_known.log")],
                         capture_output=True, text=True)
    assert res.returncode == 0
    assert "wwl_to_flip_ns = 0.42" in res.stdout
