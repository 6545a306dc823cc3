"""Short tests of the standby benches' measurements (leakage, the standby states) (benches/measure_leakage.py): known answers, worst-picking in both orders,
missing and garbled input."""
import pytest

import measure_common
import measure_leakage
from measure_helpers import ROOT, VDD, run, stim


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
    idle = measure_leakage.leakage_idle_cycles(stim.SEQUENCES["leakage"]())
    assert idle == {"checkerboard": 19, "adverse": 29}
    deck = (ROOT / "benches" / "leakage.sp").read_text()
    assert "foreach k 19 29" in deck and "t0 + 29*tper + thi + 2*tidle" in deck


def test_leakage_adverse_sequence_leaves_row_15_opposite_the_other_15():
    seq = stim.SEQUENCES["leakage"]()
    mem = {}
    for op, row, word in seq:
        if op == "W":
            mem[row] = word
    reads = measure_common.expected_reads(seq)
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
    parts = [figs[f"standby_adverse_{b}_ua"] for b in measure_leakage.LEAKAGE_BLOCKS]
    assert sum(parts) == pytest.approx(figs["standby_adverse_ua"])
    assert sum("standby split" in n for n in notes) == 2


def test_leakage_split_that_does_not_add_up_or_is_missing_fails():
    text = leakage_log()
    # the decoder's current halved: the split sums to 90% of the total
    with pytest.raises(measure_common.MeasureError):
        run("leakage", text.replace("@split 29 2 1.4e-07", "@split 29 2 7e-08"))
    # a block's current doubled, in the other pattern
    with pytest.raises(measure_common.MeasureError):
        run("leakage", text.replace("@split 19 0 3e-07", "@split 19 0 6e-07"))
    for drop in ("@split 19 4 ", "@split 29 0 "):
        with pytest.raises(measure_common.MeasureError):
            run("leakage", "\n".join(x for x in text.splitlines() if not x.startswith(drop)))
    with pytest.raises(measure_common.MeasureError):
        run("leakage", text + "\n@split 19 5 1e-9")                      # a sixth block
    with pytest.raises(measure_common.MeasureError):
        run("leakage", text.replace("@split 29 1 3.5e-08", "@split 29 1 -1"))   # a failed measure's -1


def test_leakage_missing_pattern_pair_or_stray_record_fails():
    text = leakage_log()
    for drop in ("@idd 29 ", "@idd 19 ", "@pair 19 16 "):
        with pytest.raises(measure_common.MeasureError):
            run("leakage", "\n".join(x for x in text.splitlines() if not x.startswith(drop)))
    with pytest.raises(measure_common.MeasureError):
        run("leakage", text + "\n@idd 18 1e-6")
    with pytest.raises(measure_common.MeasureError):
        run("leakage", text + "\n@idd 19 x")
    with pytest.raises(measure_common.MeasureError):
        run("leakage", text.replace("@idd 19 5e-07", "@idd 19 nan"))


def standby_log(k=18, i=0.9e-6, low=0.0, pulse=(0.25e-9, -1, 2.1e-9)):
    """A standby idle at cycle k: column 7's low line sits `low` above VSS; READ's crossings `pulse`."""
    lines = [f"@vdd {VDD}", f"@idd {k} {i}", f"@pulse {k} " + " ".join(str(x) for x in pulse)]
    lines += [f"@split {k} {b} {i * share:.4g}" for b, share in enumerate((0.6, 0.05, 0.2, 0.1, 0.05))]
    lines += [f"@pair {k} {c} {0.0 if c == 16 else VDD} {low if c == 7 else (VDD if c == 16 else 0.0)}"
              for c in range(17)]
    return "\n".join(lines)


STANDBY_CYCLES = {"read": (18, "R"), "desel": (19, "N"), "write": (19, "W"), "low": (18, "R")}


def test_standby_sequences_and_decks_agree():
    for state, (k, op) in STANDBY_CYCLES.items():
        seq = stim.SEQUENCES[f"standby_{state}"]()
        assert measure_leakage.standby_cycle(seq) == k and seq[k][0] == op
        assert seq[18][:2] == ("R", 15)
        reads = measure_common.expected_reads(seq)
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
    assert figs["standby_columns_ua"] == pytest.approx(0.54) and figs["standby_timing_ua"] == pytest.approx(0.045)
    assert sum(figs[f"standby_{b}_ua"] for b in measure_leakage.LEAKAGE_BLOCKS) == pytest.approx(0.9)
    assert sum("standby split, read" in n for n in notes) == 1
    notes = [n for n in notes if not n.startswith("standby split")]
    assert figs["idle_pair_from_rails_mv"] == pytest.approx(3.0)       # the replica's pair the other way round: 0
    assert figs["read_pulses"] == 1 and figs["read_pulse_errors"] == 0 and not notes
    figs, notes = run("standby_desel", standby_log(19, 2.5e-6, pulse=(-1, -1, -1)))
    assert figs["standby_ua"] == pytest.approx(2.5) and figs["read_pulses"] == 0
    assert figs["standby_decoder_ua"] == pytest.approx(0.5)
    assert figs["read_pulse_errors"] == 0 and not [n for n in notes if not n.startswith("standby split")]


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
        with pytest.raises(measure_common.MeasureError):
            run("standby_read", "\n".join(x for x in text.splitlines() if not x.startswith(drop)))
    with pytest.raises(measure_common.MeasureError):
        run("standby_read", text + "\n@idd 17 1e-6")
    with pytest.raises(measure_common.MeasureError):
        run("standby_read", text.replace("@pulse 18 2.5e-10 -1 2.1e-09", "@pulse 18 2.5e-10 -1"))
    with pytest.raises(measure_common.MeasureError):
        run("standby_read", text.replace("@idd 18 9e-07", "@idd 18 x"))
    with pytest.raises(measure_common.MeasureError):
        run("standby_desel", text)                                    # cycle 18's records, where 19 is the state's
    for bad in ("@split 18 4 ", "@split 18 2 "):                      # a block missing, or the split not the total
        lines = text.splitlines()
        drop = [x for x in lines if not x.startswith(bad)]
        with pytest.raises(measure_common.MeasureError):
            run("standby_read", "\n".join(drop))
    with pytest.raises(measure_common.MeasureError):
        run("standby_read", text.replace("@split 18 0 5.4e-07", "@split 18 0 7.4e-07"))
    with pytest.raises(measure_common.MeasureError):
        run("standby_read", text + "\n@split 19 0 1e-7")
