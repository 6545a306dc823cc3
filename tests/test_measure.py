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
    text = macro_log().replace("@q 16 0 0.0", "@q 16 0 0.13")   # row 0 bit 0 is 0; 0.13 V > 0.12 V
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
    assert m.rail_distance((1.20001, -0.00001), 1.2) == 0.0          # microvolts outside the rails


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


def leakage_log(i_cb=0.5e-6, i_adv=0.7e-6, low_cb=0.0, low_adv=0.0):
    """Both idle periods of the leakage sequence (cycles 19 and 29); column 5's low line sits low_* above VSS.
    The split gives the blocks (columns, replica, decoder, write drivers, timing) 60, 5, 20, 10 and 5% of the total."""
    lines = [f"@vdd {VDD}"]
    for k, i, low in ((19, i_cb, low_cb), (29, i_adv, low_adv)):
        lines.append(f"@idd {k} {i}")
        lines += [f"@split {k} {b} {i * f}" for b, f in enumerate((0.60, 0.05, 0.20, 0.10, 0.05))]
        lines += [f"@pair {k} {c} {VDD} {low if c == 5 else 0.0}" for c in range(17)]
    return "\n".join(lines)


def test_leakage_idle_cycles_are_the_decks():
    idle = m.leakage_idle_cycles(stim.SEQUENCES["leakage"]())
    assert idle == {"checkerboard": 19, "adverse": 29}
    deck = (ROOT / "benches" / "leakage.sp").read_text()
    assert "foreach k 19 29" in deck and "t0 + 29*tper + thi + 2*tidle" in deck


def test_leakage_adverse_sequence_leaves_row_15_opposite_the_other_15():
    seq = stim.SEQUENCES["leakage"]()
    mem = {}
    for op, row, word in seq:
        if op == "W":
            mem[row] = word
    reads = m.expected_reads(seq)
    assert reads[max(reads)][0] == 15                       # row 15 read last
    assert all(mem[r] == (~mem[15]) & 0xFFFF for r in range(15))
    # at the checkerboard idle, 8 of the 15 other rows hold the opposite of row 15 (read last there too)
    assert reads[18][0] == 15
    assert sum(stim.checkerboard(r) != stim.checkerboard(15) for r in range(15)) == 8


def test_leakage_worst_pattern_in_both_orders():
    figs, notes = run("leakage", leakage_log(0.5e-6, 0.7e-6))
    assert figs["standby_ua"] == pytest.approx(0.7)
    assert figs["standby_checkerboard_ua"] == pytest.approx(0.5)
    assert figs["standby_adverse_ua"] == pytest.approx(0.7)
    assert any("adverse" in n for n in notes)
    figs, notes = run("leakage", leakage_log(0.9e-6, 0.7e-6))
    assert figs["standby_ua"] == pytest.approx(0.9)
    assert any("checkerboard" in n for n in notes)
    # the pair distance: worst over both patterns, each pattern printed, in both orders
    figs, _ = run("leakage", leakage_log(low_cb=0.004, low_adv=0.002))
    assert figs["idle_pair_from_rails_mv"] == pytest.approx(4.0)
    assert figs["idle_pair_adverse_mv"] == pytest.approx(2.0)
    figs, _ = run("leakage", leakage_log(low_cb=0.002, low_adv=0.004))
    assert figs["idle_pair_from_rails_mv"] == pytest.approx(4.0)
    assert figs["idle_pair_checkerboard_mv"] == pytest.approx(2.0)


def test_leakage_split_known_answer_sums_to_the_total():
    figs, notes = run("leakage", leakage_log(0.5e-6, 0.7e-6))
    assert figs["standby_adverse_columns_ua"] == pytest.approx(0.42)
    assert figs["standby_adverse_decoder_ua"] == pytest.approx(0.14)
    assert figs["standby_checkerboard_timing_ua"] == pytest.approx(0.025)
    assert figs["standby_checkerboard_wdrivers_ua"] == pytest.approx(0.05)
    parts = [figs[f"standby_adverse_{b}_ua"] for b in m.LEAKAGE_BLOCKS]
    assert sum(parts) == pytest.approx(figs["standby_adverse_ua"])
    assert sum("standby split" in n for n in notes) == 2


def test_leakage_split_that_does_not_add_up_or_is_missing_fails():
    text = leakage_log()
    # the decoder's current halved: the split sums to 90% of the total
    with pytest.raises(m.MeasureError):
        run("leakage", text.replace("@split 29 2 1.4e-07", "@split 29 2 7e-08"))
    # a block's current doubled, in the other pattern
    with pytest.raises(m.MeasureError):
        run("leakage", text.replace("@split 19 0 3e-07", "@split 19 0 6e-07"))
    for drop in ("@split 19 4 ", "@split 29 0 "):
        with pytest.raises(m.MeasureError):
            run("leakage", "\n".join(x for x in text.splitlines() if not x.startswith(drop)))
    with pytest.raises(m.MeasureError):
        run("leakage", text + "\n@split 19 5 1e-9")                      # a sixth block
    with pytest.raises(m.MeasureError):
        run("leakage", text.replace("@split 29 1 3.5e-08", "@split 29 1 -1"))   # a failed measure's -1


def test_leakage_missing_pattern_pair_or_stray_record_fails():
    text = leakage_log()
    for drop in ("@idd 29 ", "@idd 19 ", "@pair 19 16 "):
        with pytest.raises(m.MeasureError):
            run("leakage", "\n".join(x for x in text.splitlines() if not x.startswith(drop)))
    with pytest.raises(m.MeasureError):
        run("leakage", text + "\n@idd 18 1e-6")
    with pytest.raises(m.MeasureError):
        run("leakage", text + "\n@idd 19 x")
    with pytest.raises(m.MeasureError):
        run("leakage", text.replace("@idd 19 5e-07", "@idd 19 nan"))


def standby_log(k=18, i=0.9e-6, low=0.0, pulse=(0.25e-9, -1, 2.1e-9)):
    """A standby idle at cycle k: column 7's low line sits `low` above VSS; READ's crossings `pulse`."""
    lines = [f"@vdd {VDD}", f"@idd {k} {i}", f"@pulse {k} " + " ".join(str(x) for x in pulse)]
    lines += [f"@pair {k} {c} {0.0 if c == 16 else VDD} {low if c == 7 else (VDD if c == 16 else 0.0)}"
              for c in range(17)]
    return "\n".join(lines)


STANDBY_CYCLES = {"read": (18, "R"), "desel": (19, "N"), "write": (19, "W"), "low": (18, "R")}


def test_standby_sequences_and_decks_agree():
    for state, (k, op) in STANDBY_CYCLES.items():
        seq = stim.SEQUENCES[f"standby_{state}"]()
        assert m.standby_cycle(seq) == k and seq[k][0] == op
        assert seq[18][:2] == ("R", 15)
        reads = m.expected_reads(seq)
        assert reads[18][1] == (~reads[17][1]) & 0xFFFF             # the read of row 15 switches every pair
        deck = (ROOT / "benches" / f"standby_{state}.sp").read_text()
        assert f".param kst={k}\n" in deck and f".include stim/standby_{state}.inc" in deck
        clk = stim.clock_points(seq)
        text = stim.stimulus(f"standby_{state}")
        if state == "low":
            # cycle 18 rises and falls, and the clock stays low after it
            assert clk.endswith("{t0+18*tper+thi} {vlogic} {t0+18*tper+thi+tedge} 0")
        else:
            # cycle k rises and never falls; no input changes after cycle k's inputs
            assert clk.endswith(f"{{t0+{k}*tper}} 0 {{t0+{k}*tper+tedge}} {{vlogic}}")
            assert f"t0+{k}*tper+thi" not in text
    body = (ROOT / "benches" / "standby_high.inc").read_text()
    assert "let ta = t0 + kst*tper" in body and "@idd $&kst " in body


def test_standby_known_answer():
    figs, notes = run("standby_read", standby_log(18, 0.9e-6, low=0.003))
    assert figs["standby_ua"] == pytest.approx(0.9)
    assert figs["idle_pair_from_rails_mv"] == pytest.approx(3.0)       # the replica's pair the other way round: 0
    assert figs["read_pulses"] == 1 and figs["read_pulse_errors"] == 0 and not notes
    figs, notes = run("standby_desel", standby_log(19, 2.5e-6, pulse=(-1, -1, -1)))
    assert figs["standby_ua"] == pytest.approx(2.5) and figs["read_pulses"] == 0
    assert figs["read_pulse_errors"] == 0 and not notes


def test_standby_counts_a_second_pulse_one_never_ended_or_one_in_a_cycle_without_a_read():
    for pulse, n in (((0.25e-9, 30e-6, 2.1e-9), 2), ((0.25e-9, -1, -1), 1), ((-1, -1, -1), 0)):
        figs, notes = run("standby_read", standby_log(pulse=pulse))
        assert figs["read_pulse_errors"] == 1 and figs["read_pulses"] == n
        assert any(n.startswith("miss: cycle 18") for n in notes)
    for state in ("desel", "write"):
        figs, notes = run(f"standby_{state}", standby_log(19, pulse=(0.25e-9, -1, 2.1e-9)))
        assert figs["read_pulse_errors"] == 1 and figs["read_pulses"] == 1
        assert any(n.startswith("miss: cycle 19") for n in notes)


def test_standby_missing_garbled_stray_or_other_cycle_record_fails():
    text = standby_log()
    for drop in ("@idd 18 ", "@pair 18 16 ", "@pulse 18 ", "@vdd"):
        with pytest.raises(m.MeasureError):
            run("standby_read", "\n".join(x for x in text.splitlines() if not x.startswith(drop)))
    with pytest.raises(m.MeasureError):
        run("standby_read", text + "\n@idd 17 1e-6")
    with pytest.raises(m.MeasureError):
        run("standby_read", text.replace("@pulse 18 2.5e-10 -1 2.1e-09", "@pulse 18 2.5e-10 -1"))
    with pytest.raises(m.MeasureError):
        run("standby_read", text.replace("@idd 18 9e-07", "@idd 18 x"))
    with pytest.raises(m.MeasureError):
        run("standby_desel", text)                                    # cycle 18's records, where 19 is the state's


def mismatch_log(rdl4=52.0e-9, rise4=51.0e-9, q5=1.2, read5=0.0, cells_after=None, cross=(42.6e-9, 53.1e-9),
                 read_end=(3.0e-9, 3.0e-9, 3.0e-9), skew=None, path=None):
    """Reads in cycles 2 (sets the pair), 3 (switch, Q falls) and 4 (switch, Q rises) of the mismatch sequence,
    written to the log under those numbers; below (and in the arguments' keys) they are counted k = 3, 4, 5, one
    more, as the times are: each cycle starts at 4 ns + k * 10 ns, its clock crosses 50% 0.1 ns later and its RWL
    rises 0.6 ns later; READ falls read_end[k - 3] after the clock (negative: never). READ rises 0.2 ns after the
    clock; RDL rises 20 ps after RWL and falls 10 ps before it, but where skew = {k: (rise, fall)} gives the offsets
    (s); path = {k: (clk to READ, READ to RWL)} (s) moves READ's and RWL's rises."""
    lines = [f"@vdd {VDD}"]
    q = {3: 1.2, 4: 0.0, 5: q5}
    for k in (3, 4, 5):
        ta = 4e-9 + k * 10e-9
        tck = ta + 0.1e-9
        c2r, r2w = (path or {}).get(k, (0.2e-9, 0.3e-9))
        trd, trw = tck + c2r, tck + c2r + r2w
        lines.append(f"@q {k - 1} {q[k]}")
        lines.append(f"@rwl {k - 1} {trw}")
        lines.append(f"@rdlfall {k - 1} {rdl4 if k == 4 else ta + 4e-9}")
        lines.append(f"@rise90 {k - 1} {rise4 if k == 4 else ta + 3e-9}")
        lines.append(f"@rlrdl {k - 1} 1.18")
        lines.append(f"@read {k - 1} {read5 if k == 5 else 0.0}")
        lines.append(f"@rep {k - 1} 1.19 0.01 0.0")
        end = read_end[k - 3]
        lines.append(f"@readend {k - 1} {tck} {tck + end if end >= 0 else -1}")
        sr, sf = (skew or {}).get(k, (20e-12, -10e-12))
        twf = ta + 4.2e-9
        lines.append(f"@lines {k - 1} {trd} {trw} {trw + sr} {twf} {twf + sf}")
    lines.append("@cross 2 -1")
    lines.append(f"@cross 3 {cross[0]}")
    lines.append(f"@cross 4 {cross[1]}")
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


def test_mismatch_read_end_is_the_latest_in_any_order_and_a_missing_end_fails():
    figs, _ = run("mismatch", mismatch_log(read_end=(3.2e-9, 2.5e-9, 2.9e-9)))
    assert figs["read_end_ns"] == pytest.approx(3.2)
    figs, _ = run("mismatch", mismatch_log(read_end=(2.5e-9, 2.9e-9, 3.2e-9)))
    assert figs["read_end_ns"] == pytest.approx(3.2)
    figs, _ = run("mismatch", mismatch_log(read_end=(2.5e-9, -1, 3.2e-9)))   # READ never ended
    assert figs["read_end_ns"] >= 1000
    text = "\n".join(x for x in mismatch_log().splitlines() if not x.startswith("@readend 3 "))
    with pytest.raises(m.MeasureError):
        run("mismatch", text)


def test_mismatch_decoder_path_known_answer_latest_in_both_orders():
    figs, _ = run("mismatch", mismatch_log())
    assert figs["clk_to_read_ps"] == pytest.approx(200.0)
    assert figs["read_to_rwl_ps"] == pytest.approx(300.0)
    assert figs["read_to_rdl_ps"] == pytest.approx(320.0)
    for path in ({3: (0.25e-9, 0.30e-9), 5: (0.18e-9, 0.34e-9)}, {3: (0.18e-9, 0.34e-9), 5: (0.25e-9, 0.30e-9)}):
        full = {k: path.get(k, (0.2e-9, 0.32e-9)) for k in (3, 4, 5)}
        figs, _ = run("mismatch", mismatch_log(path=full))
        assert figs["clk_to_read_ps"] == pytest.approx(250.0)
        assert figs["read_to_rwl_ps"] == pytest.approx(340.0)


def test_mismatch_skew_worst_in_magnitude_with_its_sign_both_orders():
    figs, _ = run("mismatch", mismatch_log())
    assert figs["rdl_rwl_skew_rise_ps"] == pytest.approx(20.0)          # RDL after RWL: positive
    assert figs["rdl_rwl_skew_fall_ps"] == pytest.approx(-10.0)         # RDL before RWL: negative
    # a large lead (negative) beats a smaller lag, whichever read it is in
    for a, b in ((3, 5), (5, 3)):
        figs, _ = run("mismatch", mismatch_log(skew={a: (-60e-12, 15e-12), b: (35e-12, -40e-12)}))
        assert figs["rdl_rwl_skew_rise_ps"] == pytest.approx(-60.0)
        assert figs["rdl_rwl_skew_fall_ps"] == pytest.approx(-40.0)
        figs, _ = run("mismatch", mismatch_log(skew={a: (45e-12, 70e-12), b: (-30e-12, -5e-12)}))
        assert figs["rdl_rwl_skew_rise_ps"] == pytest.approx(45.0)
        assert figs["rdl_rwl_skew_fall_ps"] == pytest.approx(70.0)


def test_mismatch_missing_or_garbled_lines_record_fails():
    text = mismatch_log()
    with pytest.raises(m.MeasureError):
        run("mismatch", "\n".join(x for x in text.splitlines() if not x.startswith("@lines 4 ")))
    short = "\n".join(" ".join(x.split()[:-1]) if x.startswith("@lines 3 ") else x for x in text.splitlines())
    with pytest.raises(m.MeasureError):
        run("mismatch", short)
    with pytest.raises(m.MeasureError):
        run("mismatch", text.replace("@lines 2 ", "@lines 2 x "))
    # an edge that never crossed 50% gives failing figures, not a skew of a few ps
    never = "\n".join(x.rsplit(" ", 1)[0] + " -1" if x.startswith("@lines 3 ") else x for x in text.splitlines())
    figs, notes = run("mismatch", never)
    assert figs["rdl_rwl_skew_fall_ps"] >= 1e3 and figs["read_to_rwl_ps"] >= 1e3
    assert any("no 50% crossing" in n for n in notes)


def test_mismatch_counts_each_kind_of_error():
    figs, notes = run("mismatch", mismatch_log(rdl4=50.0e-9))          # RDL fell before 0.9 VDD
    assert figs["read_errors"] == 1 and figs["read_margin_ns"] == pytest.approx(-1.0)
    figs, _ = run("mismatch", mismatch_log(q5=0.5))                    # Q wrong at 3.5 ns
    assert figs["read_errors"] == 1
    figs, _ = run("mismatch", mismatch_log(read5=0.9))                 # READ not ended by DONE
    assert figs["read_errors"] == 1
    figs, _ = run("mismatch", mismatch_log(cells_after={3, 8}))
    assert figs["flips"] == 2
    figs, _ = run("mismatch", mismatch_log(cross=(-1, 55.4e-9)))       # the pair never crossed
    assert figs["rwl_to_cross_ns"] >= 1000


def bounce_log(slow=None, unbounced=(1.0e-9, 0.9e-9), pair_low=0.001, ends=None):
    """Clock edges every 10 ns; the unbounced switches (cycles 5 and 7) take `unbounced` on bit 2 and 0.5 ns on the
    rest, with every pair `pair_low` V from its rails; case c's two switches take slow.get(c, 1.05 ns) on bit 2.
    Every read's clock falls 6 ns after its rise; READ falls 2.0 ns after the rise, the read row's RWL 2.5 ns and RDL
    2.45 ns, but where ends = {k: (READ, RWL, RDL)} gives them (s after the rise; -1: never)."""
    slow = {3: 1.3e-9, 4: 1.1e-9} if slow is None else slow
    seq = stim.SEQUENCES["bounce"]()
    reads = m.expected_reads(seq)
    lines = [f"@vdd {VDD}"]
    for k, t in zip(stim.BOUNCE_ACCESS_SWITCHES, unbounced):
        base = 4e-9 + k * 10e-9
        lines.append(f"@uclk {k} {base}")
        lines += [f"@uqx {k} {b} {base + (t if b == 2 else 0.5e-9)}" for b in range(16)]
        lines += [f"@upair {k} {b} {VDD - pair_low} {pair_low / 2}" for b in range(16)]
    for k in range(3, len(seq)):
        base = 4e-9 + k * 10e-9
        case = (k - 6) // 2 if k >= 8 else 0
        t = slow.get(case, 1.05e-9)
        rail = VDD + 0.12 if k % 4 == 3 else VDD          # some samples under a step up: Q follows VDD
        lines.append(f"@bclk {k} {base}")
        lines.append(f"@bv {k} {rail}")
        tre, tw, td = (ends or {}).get(k, (2.0e-9, 2.5e-9, 2.45e-9))
        at = [base + x if x >= 0 else -1 for x in (tre, tw, td)]
        lines.append(f"@bend {k} {int(reads[k][0] == 14)} {base + 6e-9} {at[0]} {at[1]} {at[2]}")
        for b in range(16):
            if k >= 8:
                lines.append(f"@bqx {k} {b} {base + (t if b == 2 else 0.5e-9)}")
            lines.append(f"@bq {k} {b} {rail * m.bit(reads[k][1], b)}")
    return "\n".join(lines), lines


def test_bounce_sequence_is_the_access_pattern_then_the_cases():
    seq = stim.SEQUENCES["bounce"]()
    reads = m.expected_reads(seq)
    assert [(op, row) for op, row, _ in seq[3:8]] == [("R", 15), ("R", 15), ("R", 14), ("R", 14), ("R", 15)]
    for k in stim.BOUNCE_ACCESS_SWITCHES:                  # each switch follows a hold read of the other row
        assert seq[k - 1][1] == seq[k - 2][1] != seq[k][1]
    assert [stim.bounce_switch_cycles(c) for c in (1, 6)] == [(8, 9), (18, 19)]
    assert len(seq) == 20 and all(reads[k][1] != reads[k][2] for k in range(8, 20))


def test_bounce_growth_known_answer():
    text, lines = bounce_log()
    figs, notes = run("bounce", text)
    assert figs["growth_pct"] == pytest.approx(30.0)
    assert figs["bounced_clk_to_q_ns"] == pytest.approx(1.3)
    assert figs["clk_to_q_ns"] == pytest.approx(1.0)
    assert figs["clk_to_q_c5_ns"] == pytest.approx(1.0) and figs["clk_to_q_c7_ns"] == pytest.approx(0.9)
    assert figs["pair_from_rails_mv"] == pytest.approx(1.0)
    assert figs["read_errors"] == 0
    # the same samples judged against the nominal rail would be wrong: the supply record matters
    figs, _ = run("bounce", text.replace(f"@bv 7 {VDD + 0.12}", "@bv 7 1.0"))
    assert figs["read_errors"] > 0
    with pytest.raises(m.MeasureError):
        run("bounce", "\n".join(x for x in lines if not x.startswith("@bv 9 ")))
    assert sum("bounce case" in n for n in notes) == 6


def test_bounce_worst_of_both_orders():
    # the slower unbounced switch in either cycle, the slower case in either order
    assert run("bounce", bounce_log(unbounced=(0.9e-9, 1.0e-9))[0])[0]["clk_to_q_ns"] == pytest.approx(1.0)
    figs, _ = run("bounce", bounce_log(slow={3: 1.1e-9, 4: 1.3e-9})[0])
    assert figs["growth_pct"] == pytest.approx(30.0) and figs["bounced_clk_to_q_ns"] == pytest.approx(1.3)
    assert run("bounce", bounce_log(pair_low=0.004)[0])[0]["pair_from_rails_mv"] == pytest.approx(4.0)


def test_bounce_read_end_known_answer():
    figs, notes = run("bounce", bounce_log()[0])
    assert figs["read_end_ns"] == pytest.approx(2.0) and figs["bounced_read_end_ns"] == pytest.approx(2.0)
    assert figs["line_fall_slack_ns"] == pytest.approx(3.5)           # the clock falls at 6 ns, RWL at 2.5
    assert sum("RWL and RDL fall 3.500 ns before the clock's fall" in n for n in notes) == 7
    # an unbounced read's READ end counts in read_end_ns only
    figs, _ = run("bounce", bounce_log(ends={5: (2.6e-9, 2.5e-9, 2.45e-9)})[0])
    assert figs["read_end_ns"] == pytest.approx(2.6) and figs["bounced_read_end_ns"] == pytest.approx(2.0)


def test_bounce_read_end_worst_of_both_orders_and_the_later_line():
    # the later READ end and the smaller slack, whichever case's cycle holds them
    for a, b in ((9, 11), (11, 9)):
        figs, _ = run("bounce", bounce_log(ends={a: (3.1e-9, 5.2e-9, 5.0e-9), b: (2.9e-9, 5.9e-9, 5.6e-9)})[0])
        assert figs["bounced_read_end_ns"] == pytest.approx(3.1)
        assert figs["line_fall_slack_ns"] == pytest.approx(0.1)
    # RDL falling after RWL sets the slack; a fall after the clock's is negative
    figs, _ = run("bounce", bounce_log(ends={12: (4.0e-9, 5.0e-9, 5.5e-9)})[0])
    assert figs["line_fall_slack_ns"] == pytest.approx(0.5)
    figs, _ = run("bounce", bounce_log(ends={12: (4.0e-9, 6.3e-9, 6.2e-9)})[0])
    assert figs["line_fall_slack_ns"] == pytest.approx(-0.3)


def test_bounce_read_end_missing_garbled_or_never_fails():
    text, lines = bounce_log()
    with pytest.raises(m.MeasureError):
        run("bounce", "\n".join(x for x in lines if not x.startswith("@bend 10 ")))
    with pytest.raises(m.MeasureError):
        run("bounce", "\n".join(x.rsplit(" ", 1)[0] if x.startswith("@bend 4 ") else x for x in lines))
    with pytest.raises(m.MeasureError):
        run("bounce", text.replace("@bend 6 ", "@bend 6 x "))
    with pytest.raises(m.MeasureError):        # the deck probed the other row's RWL
        run("bounce", text.replace("@bend 9 0 ", "@bend 9 1 "))
    figs, notes = run("bounce", bounce_log(ends={13: (-1, -1, -1)})[0])
    assert figs["bounced_read_end_ns"] >= 1e3 and figs["line_fall_slack_ns"] <= -1e3
    assert any(n.startswith("miss: cycle 13") for n in notes)


def test_bounce_missing_pair_or_unbounced_edge_fails():
    text, lines = bounce_log()
    with pytest.raises(m.MeasureError):
        run("bounce", "\n".join(x for x in lines if not x.startswith("@upair 7 3 ")))
    with pytest.raises(m.MeasureError):
        run("bounce", "\n".join(x for x in lines if not x.startswith("@uclk 5 ")))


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


def longhigh_log(f2=(-1, -1), read_max=0.0, done_min=1.31, q_end=(1.32, 0.0), vdd=1.32):
    """Reads in cycles 3 (row 15: Q = 1) and 4 (row 14: Q = 0) of 50 us high phases; READ rises 0.3 ns after the
    clock and falls 1.5 ns after it; f2 is each read's second rise (-1: none)."""
    lines = [f"@vdd {vdd}"]
    for i, k in enumerate((3, 4)):
        ta = 6e-9 + k * 50.005e-6
        want = vdd if k == 3 else 0.0
        lines.append(f"@pulse {k} {ta + 0.3e-9} {f2[i]} {ta + 1.5e-9}")
        lines.append(f"@hold {k} {read_max if k == 4 else 0.0} {done_min} {min(want, q_end[i])} {max(want, q_end[i])}")
        lines.append(f"@q {k} {want}")
    return "\n".join(lines)


def test_longhigh_clean():
    figs, notes = run("longhigh", longhigh_log())
    assert figs["long_high_errors"] == 0 and not notes
    assert figs["read_pulses_min"] == 1 and figs["read_pulses_max"] == 1
    assert figs["read_max_pct"] == pytest.approx(0.0)
    assert figs["q_from_rail_mv"] == pytest.approx(0.0)


def test_longhigh_each_failure_counts_in_either_read():
    # a second READ pulse, in the first read or the second
    for f2 in ((6e-9 + 3 * 50.005e-6 + 20e-6, -1), (-1, 6e-9 + 4 * 50.005e-6 + 20e-6)):
        figs, notes = run("longhigh", longhigh_log(f2=f2))
        assert figs["long_high_errors"] == 1 and figs["read_pulses_max"] == 2
        assert any("READ rose 2 times" in n for n in notes)
    figs, _ = run("longhigh", longhigh_log(read_max=0.3))           # a runt above 0.1 VDD, no 50% crossing
    assert figs["long_high_errors"] == 1 and figs["read_max_pct"] == pytest.approx(0.3 / 1.32 * 100)
    figs, _ = run("longhigh", longhigh_log(read_max=0.1))           # 0.1 V is under 0.132 V: no error
    assert figs["long_high_errors"] == 0
    figs, _ = run("longhigh", longhigh_log(done_min=0.6))           # DONE decayed: both reads
    assert figs["long_high_errors"] == 2
    # Q drifting off its rail in either read: 0.2 V off is an error, 0.1 V is not (limit 0.132 V)
    figs, _ = run("longhigh", longhigh_log(q_end=(1.12, 0.0)))
    assert figs["long_high_errors"] == 1 and figs["q_from_rail_mv"] == pytest.approx(200.0)
    figs, _ = run("longhigh", longhigh_log(q_end=(1.32, 0.1)))
    assert figs["long_high_errors"] == 0 and figs["q_from_rail_mv"] == pytest.approx(100.0)


def test_longhigh_missing_or_garbled_record_fails():
    text = longhigh_log()
    for drop in ("@pulse 4 ", "@hold 3 ", "@q 4 ", "@vdd"):
        with pytest.raises(m.MeasureError):
            run("longhigh", "\n".join(x for x in text.splitlines() if not x.startswith(drop)))
    with pytest.raises(m.MeasureError):
        run("longhigh", text.replace("@hold 3 0.0 1.31", "@hold 3 0.0"))        # a short record
    with pytest.raises(m.MeasureError):
        run("longhigh", text + "\n@q 3 x")


OV = (0.2e-9, 0.5e-9, 4.0e-9, 4.6e-9)   # reset PMOS off, RWL up, RWL down, reset PMOS on: clear by 0.3 and 0.6 ns


def lowtime_log(runs, bad=(), vdd=1.08, ov=None):
    """runs: [(tlow, th)], numbered from 0 in this order; bad: {run: (cycle, field index, value)} spoils one value;
    ov: {(run, cycle): the four @ov times} in place of OV."""
    seq = stim.SEQUENCES["onecol"]()
    reads = m.expected_reads(seq)
    bad = dict(bad)
    lines = [f"@vdd {vdd}"]
    for i, (tl, th) in enumerate(runs):
        lines.append(f"@run {i} {tl} {th}")
        for k, (_, word, _) in sorted(reads.items()):
            v = [vdd, 0.001, 0.0, vdd * m.bit(word, 0), 0.0, 0.01]
            if i in bad and bad[i][0] == k:
                v[bad[i][1]] = bad[i][2]
            lines.append(f"@lt {i} {k} " + " ".join(str(x) for x in v))
            lines.append(f"@ov {i} {k} " + " ".join(str(x) for x in (ov or {}).get((i, k), OV)))
    return "\n".join(lines)


LOWS = [(5e-9, 1e-9), (2e-9, 1e-9), (1.6e-9, 1e-9), (1.3e-9, 1e-9), (5e-9, 4e-9), (5e-9, 4.6e-9), (5e-9, 4.9e-9)]


def test_lowtime_known_answer_in_both_orders():
    for runs in (LOWS, LOWS[::-1]):
        figs, notes = run("lowtime", lowtime_log(runs))
        assert figs["min_low_ns"] == pytest.approx(1.3)
        assert figs["min_setup_ns"] == pytest.approx(0.1)
        assert figs["reset_clear_ns"] == pytest.approx(0.3)
        assert len(notes) == len(runs) + 1
        assert any("shortest low phase swept (1.30 ns) passes" in n for n in notes)


def test_lowtime_reset_clear_is_the_smaller_gap_of_either_edge_in_either_order():
    late_off = (0.2e-9, 0.5e-9, 4.0e-9, 4.1e-9)      # the PMOS back on 0.1 ns after RWL fell
    late_on = (0.45e-9, 0.5e-9, 4.0e-9, 4.6e-9)      # the PMOS off 0.05 ns before RWL rose
    for runs in (LOWS, LOWS[::-1]):
        i = runs.index((2e-9, 1e-9))
        figs, _ = run("lowtime", lowtime_log(runs, ov={(i, 4): late_off}))
        assert figs["reset_clear_ns"] == pytest.approx(0.1)
        figs, _ = run("lowtime", lowtime_log(runs, ov={(i, 5): late_on, (i, 3): late_off}))
        assert figs["reset_clear_ns"] == pytest.approx(0.05)
        # a crowbar (the PMOS on before RWL fell) or a missing edge fails the run and stops the sweep there
        for bad, what in (((0.2e-9, 0.5e-9, 4.0e-9, 3.9e-9), "reset PMOS on while RWL is up"),
                          ((0.2e-9, -1, 4.0e-9, 4.6e-9), "never came")):
            figs, notes = run("lowtime", lowtime_log(runs, ov={(runs.index((1.6e-9, 1e-9)), 4): bad}))
            assert figs["min_low_ns"] == pytest.approx(2.0)
            assert figs["reset_clear_ns"] == pytest.approx(0.3)      # over the passing runs only
            assert any(what in n for n in notes)


def test_lowtime_a_failure_stops_the_sweep_and_each_check_counts():
    # the replica's RBLB not reset at 1.6 ns: the shortest passing low phase is 2 ns, though 1.3 ns passed
    for runs in (LOWS, LOWS[::-1]):
        i = runs.index((1.6e-9, 1e-9))
        figs, notes = run("lowtime", lowtime_log(runs, {i: (4, 1, 0.2)}))
        assert figs["min_low_ns"] == pytest.approx(2.0)
        assert any("replica not reset" in n for n in notes)
    # each kind of failure, at the 0.4 ns setup: the shortest passing setup is then 1 ns
    for field, value, what in ((0, 0.9, "replica not reset"), (2, 0.2, "DONE not cleared"), (3, 0.5, "Q wrong"),
                               (4, 0.2, "READ not ended"), (5, 0.3, "RWL of the other row rose")):
        figs, notes = run("lowtime", lowtime_log(LOWS, {5: (5, field, value)}))
        assert figs["min_setup_ns"] == pytest.approx(1.0), what
        assert figs["min_low_ns"] == pytest.approx(1.3)
        assert any(what in n for n in notes)
    figs, _ = run("lowtime", lowtime_log(LOWS, {0: (3, 2, 0.5)}))       # the longest fails: no figure
    assert figs["min_low_ns"] >= 1000 and figs["min_setup_ns"] >= 1000


def test_lowtime_missing_or_garbled_record_fails():
    text = lowtime_log(LOWS)
    for drop in ("@lt 2 4 ", "@ov 2 4 ", "@vdd"):
        with pytest.raises(m.MeasureError):
            run("lowtime", "\n".join(x for x in text.splitlines() if not x.startswith(drop)))
    with pytest.raises(m.MeasureError):
        run("lowtime", text + "\n@ov 9 3 1 1 1 1")                         # a run with no @run line
    with pytest.raises(m.MeasureError):
        run("lowtime", text.replace("@ov 1 4 2e-10 5e-10 4e-09 4.6e-09", "@ov 1 4 2e-10 5e-10 4e-09"))
    with pytest.raises(m.MeasureError):
        run("lowtime", "\n".join(x for x in text.splitlines() if not x.startswith("@run")))
    with pytest.raises(m.MeasureError):
        run("lowtime", text + "\n@lt 9 3 1 0 0 1 1 0")                  # a run with no @run line
    with pytest.raises(m.MeasureError):
        run("lowtime", text.replace("@run 1 2e-09 1e-09", "@run 1 2e-09"))


# ---- colread: the drawn column alone, RWL 50% to the RBL/RBLB crossing, both switch directions

def colread_log(fall_ns=0.4, rise_ns=0.7, pairs=None, drop=None):
    """A colread log: reads at 11, 16 and 21 ns (RWL 50% 0.1 ns later), read 2 switching RBL low after fall_ns and
    read 3 switching it back high after rise_ns; `pairs` overrides the lines' levels at the end of a read."""
    lv = {1: (VDD, 0.0), 2: (0.0, VDD), 3: (VDD, 0.0)}
    lv.update(pairs or {})
    lines = [f"@vdd {VDD}"]
    for k, t0 in ((1, 11.1e-9), (2, 16.1e-9), (3, 21.1e-9)):
        lines.append(f"@rwl {k} {t0}")
        if k == 2:
            lines.append(f"@cross 2 {t0 + fall_ns * 1e-9}")
        if k == 3:
            lines.append(f"@cross 3 {t0 + rise_ns * 1e-9}")
        lines.append(f"@pair {k} {lv[k][0]} {lv[k][1]}")
    return "\n".join(x for x in lines if not (drop and x.startswith(drop)))


def test_colread_known_answer_from_a_tt_run():
    # tests/cases/colread_tt.log: signoff sim signoff/column.toml colread --corner tt (extracted column)
    figs, notes = run("colread", (CASES / "colread_tt.log").read_text())
    assert figs["rwl_to_cross_fall_ns"] == pytest.approx(16.6138 - 16.1201, abs=1e-3)
    assert figs["rwl_to_cross_rise_ns"] == pytest.approx(21.6139 - 21.1202, abs=1e-3)
    assert figs["rwl_to_cross_ns"] == pytest.approx(0.4937, abs=1e-3)
    assert notes == []


def test_colread_worst_of_both_directions_in_both_orders():
    for fall, rise in ((0.4, 0.7), (0.7, 0.4)):
        figs, _ = run("colread", colread_log(fall, rise))
        assert figs["rwl_to_cross_ns"] == pytest.approx(0.7)
        assert figs["rwl_to_cross_fall_ns"] == pytest.approx(fall)
        assert figs["rwl_to_cross_rise_ns"] == pytest.approx(rise)


def test_colread_a_pair_left_wrong_or_short_of_its_rails_fails():
    # read 2 leaves RBL high (no switch), or read 3 ends at 0.85 VDD: the switch's figure is a failing one
    for k, lv in ((2, (VDD, 0.0)), (3, (0.85 * VDD, 0.0)), (1, (0.0, VDD))):
        figs, notes = run("colread", colread_log(pairs={k: lv}))
        assert figs["rwl_to_cross_ns"] >= 1000
        assert any(f"read {k}" in n for n in notes)
    figs, notes = run("colread", colread_log().replace(f"@cross 3 {21.1e-9 + 0.7e-9}", "@cross 3 -1"))
    assert figs["rwl_to_cross_ns"] >= 1000 and any("never crossed" in n for n in notes)


def test_colread_missing_or_garbled_record_fails(tmp_path):
    for drop in ("@cross 2", "@cross 3", "@pair 1", "@rwl 3", "@vdd"):
        with pytest.raises(m.MeasureError):
            run("colread", colread_log(drop=drop))
    for bad in ("@pair 2 0.0", "@rwl 2 1e-8 2e-8", "@cross 2 x"):
        text = "\n".join(bad if x.startswith(bad.split()[0] + " 2 ") else x for x in colread_log().splitlines())
        with pytest.raises(m.MeasureError):
            run("colread", text)
    with pytest.raises(m.MeasureError):
        run("colread", colread_log() + "\n@cross 2 1.7e-08")                # given twice
    assert m.main(["measure.py", "colread", str(tmp_path / "none.log")]) == 1
    assert m.main(["measure.py", "colread", str(CASES / "colread_tt.log")]) == 0


def segments_log(k4=(10e-9, 10.2e-9, 10.5e-9, 10.52e-9, 11.3e-9, 12.4e-9), k5=None):
    k5 = k5 or tuple(t + 10e-9 for t in (10e-9, 10.2e-9, 10.45e-9, 10.5e-9, 11.0e-9, 11.2e-9))
    return "\n".join(f"@seg {k} " + " ".join(str(t) for t in ts) for k, ts in ((4, k4), (5, k5)))


def test_segments_known_answer():
    figs, _ = run("segments", segments_log())
    assert figs["clk_to_read_qfall_ps"] == pytest.approx(200)
    assert figs["read_to_rwl_qfall_ps"] == pytest.approx(300)
    assert figs["read_to_rdl_qfall_ps"] == pytest.approx(320)
    assert figs["rwl_to_cross_qfall_ps"] == pytest.approx(800)
    assert figs["cross_to_q_qfall_ps"] == pytest.approx(1100)
    assert figs["clk_to_q_qfall_ps"] == pytest.approx(2400)
    assert figs["rwl_to_cross_qrise_ps"] == pytest.approx(550)
    assert figs["clk_to_q_qrise_ps"] == pytest.approx(1200)


def test_segments_missing_swapped_or_absent_edges_fail():
    with pytest.raises(m.MeasureError):        # the crossing never came
        run("segments", segments_log(k4=(10e-9, 10.2e-9, 10.5e-9, 10.52e-9, -1, 12.4e-9)))
    with pytest.raises(m.MeasureError):        # RWL before READ: swapped edges
        run("segments", segments_log(k4=(10e-9, 10.5e-9, 10.2e-9, 10.52e-9, 11.3e-9, 12.4e-9)))
    # Q ahead of the crossing is a real figure (Q following the falling line), not an error
    figs, _ = run("segments", segments_log(k4=(10e-9, 10.2e-9, 10.5e-9, 10.52e-9, 11.3e-9, 11.2e-9)))
    assert figs["cross_to_q_qfall_ps"] == pytest.approx(-100)
    with pytest.raises(m.MeasureError):        # one switch's record missing
        run("segments", segments_log().splitlines()[0])
    with pytest.raises(m.MeasureError):        # five edges, not six
        run("segments", "@seg 4 1 2 3 4 5\n" + segments_log().splitlines()[1])


def test_mismatch_read_margin_pct_known_answer_both_orders_and_missing():
    # cycle 4: RWL 50% at 44.6 ns, rising line's 0.9 VDD at 51.0, RDL's fall at 52.0: 1.0 ns over 6.4 ns
    # cycle 5: RWL at 54.6, 0.9 VDD at 57.0, RDL's fall at 58.0: 1.0 ns over 2.4 ns
    figs, _ = run("mismatch", mismatch_log())
    assert figs["read_margin_pct"] == pytest.approx(100.0 / 6.4)
    figs, _ = run("mismatch", mismatch_log(rise4=45.6e-9, rdl4=46.6e-9))    # now cycle 5 is the least
    assert figs["read_margin_pct"] == pytest.approx(100.0 / 2.4)
    figs, _ = run("mismatch", mismatch_log(rise4=51.0e-9, rdl4=51.32e-9))   # 0.32 ns over 6.4 ns: 5%
    assert figs["read_margin_pct"] == pytest.approx(5.0)
    figs, _ = run("mismatch", mismatch_log(rise4=-1))                        # the line never reached 0.9 VDD
    assert figs["read_margin_pct"] < -100
    with pytest.raises(m.MeasureError):
        run("mismatch", "\n".join(x for x in mismatch_log().splitlines() if not x.startswith("@rwl 3 ")))
