"""Short tests of the whole-macro benches' measurements (macro, access, bounce, energy) (benches/measure_macro.py): known answers, worst-picking in both orders,
missing and garbled input."""
import pytest

import measure_common
from measure_helpers import VDD, run, stim


def macro_log(flip=None, wwl_selected=1.2, wwl_other=0.01, worst_other=None):
    """A macro log where every read returns the right word, but for `flip` = (cycle, bit)."""
    seq = stim.SEQUENCES["macro"]()
    reads = measure_common.expected_reads(seq)
    lines = [f"@vdd {VDD}"]
    for k, (op, row, _) in enumerate(seq):
        for b in range(16):
            v = 0.0
            if k in reads:
                v = VDD * measure_common.bit(reads[k][1], b)
                if flip == (k, b):
                    v = VDD - v
            lines.append(f"@q {k} {b} {v}")
            w = wwl_selected if (op == "W" and row == b) else wwl_other
            if worst_other and worst_other[:2] == (k, b):
                w = worst_other[2]
            lines.append(f"@wwl {k} {b} {w}")
    return "\n".join(lines)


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
    with pytest.raises(measure_common.MeasureError):
        run("access", text)
    with pytest.raises(measure_common.MeasureError):
        run("access", access_log() + "\n@qx 6 x 1e-9")
    with pytest.raises(measure_common.MeasureError):
        run("access", access_log() + "\n@clk 6 64e-9")   # the same record twice


def energy_log(sw=2.0e-12, hold=0.8e-12):
    seq = stim.SEQUENCES["energy"]()
    reads = measure_common.expected_reads(seq)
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
    reads = measure_common.expected_reads(seq)
    kinds = [("hold" if w == p else "switch") for _, w, p in reads.values() if p is not None]
    assert kinds.count("switch") == 8 and kinds.count("hold") == 8


def bounce_log(slow=None, unbounced=(1.0e-9, 0.9e-9), pair_low=0.001, ends=None):
    """Clock edges every 10 ns; the unbounced switches (cycles 5 and 7) take `unbounced` on bit 2 and 0.5 ns on the
    rest, with every pair `pair_low` V from its rails; case c's two switches take slow.get(c, 1.05 ns) on bit 2.
    Every read's clock falls 6 ns after its rise; READ falls 2.0 ns after the rise, the read row's RWL 2.5 ns and RDL
    2.45 ns, but where ends = {k: (READ, RWL, RDL)} gives them (s after the rise; -1: never)."""
    slow = {3: 1.3e-9, 4: 1.1e-9} if slow is None else slow
    seq = stim.SEQUENCES["bounce"]()
    reads = measure_common.expected_reads(seq)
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
            lines.append(f"@bq {k} {b} {rail * measure_common.bit(reads[k][1], b)}")
    return "\n".join(lines), lines


def test_bounce_sequence_is_the_access_pattern_then_the_cases():
    seq = stim.SEQUENCES["bounce"]()
    reads = measure_common.expected_reads(seq)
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
    with pytest.raises(measure_common.MeasureError):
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
    with pytest.raises(measure_common.MeasureError):
        run("bounce", "\n".join(x for x in lines if not x.startswith("@bend 10 ")))
    with pytest.raises(measure_common.MeasureError):
        run("bounce", "\n".join(x.rsplit(" ", 1)[0] if x.startswith("@bend 4 ") else x for x in lines))
    with pytest.raises(measure_common.MeasureError):
        run("bounce", text.replace("@bend 6 ", "@bend 6 x "))
    with pytest.raises(measure_common.MeasureError):        # the deck probed the other row's RWL
        run("bounce", text.replace("@bend 9 0 ", "@bend 9 1 "))
    figs, notes = run("bounce", bounce_log(ends={13: (-1, -1, -1)})[0])
    assert figs["bounced_read_end_ns"] >= 1e3 and figs["line_fall_slack_ns"] <= -1e3
    assert any(n.startswith("miss: cycle 13") for n in notes)


def test_bounce_missing_pair_or_unbounced_edge_fails():
    text, lines = bounce_log()
    with pytest.raises(measure_common.MeasureError):
        run("bounce", "\n".join(x for x in lines if not x.startswith("@upair 7 3 ")))
    with pytest.raises(measure_common.MeasureError):
        run("bounce", "\n".join(x for x in lines if not x.startswith("@uclk 5 ")))
