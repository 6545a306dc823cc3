"""Short tests of the one-column benches' measurements (mismatch, write, segments,
longhigh, lowtime) (benches/measure_onecol.py): known answers, worst-picking in both orders,
missing and garbled input."""
import pytest

import measure_common
from measure_helpers import VDD, run, stim


def test_write_worst_of_both_values_in_both_orders():
    base = "@wwl 2 10e-9\n@wwl 3 20e-9\n"
    a = base + "@flip 2 10.3e-9\n@flip 3 20.1e-9"
    b = base + "@flip 2 10.1e-9\n@flip 3 20.3e-9"
    assert run("write", a)[0]["wwl_to_flip_ns"] == pytest.approx(0.3)
    assert run("write", b)[0]["wwl_to_flip_ns"] == pytest.approx(0.3)
    figs, notes = run("write", base + "@flip 2 -1\n@flip 3 20.1e-9")
    assert figs["wwl_to_flip_ns"] >= 1000
    with pytest.raises(measure_common.MeasureError):
        run("write", base + "@flip 2 10.3e-9")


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
    with pytest.raises(measure_common.MeasureError):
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
    with pytest.raises(measure_common.MeasureError):
        run("mismatch", "\n".join(x for x in text.splitlines() if not x.startswith("@lines 4 ")))
    short = "\n".join(" ".join(x.split()[:-1]) if x.startswith("@lines 3 ") else x for x in text.splitlines())
    with pytest.raises(measure_common.MeasureError):
        run("mismatch", short)
    with pytest.raises(measure_common.MeasureError):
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
        with pytest.raises(measure_common.MeasureError):
            run("longhigh", "\n".join(x for x in text.splitlines() if not x.startswith(drop)))
    with pytest.raises(measure_common.MeasureError):
        run("longhigh", text.replace("@hold 3 0.0 1.31", "@hold 3 0.0"))        # a short record
    with pytest.raises(measure_common.MeasureError):
        run("longhigh", text + "\n@q 3 x")


OV = (0.2e-9, 0.5e-9, 4.0e-9, 4.6e-9)   # reset PMOS off, RWL up, RWL down, reset PMOS on: clear by 0.3 and 0.6 ns


def lowtime_log(runs, bad=(), vdd=1.08, ov=None):
    """runs: [(tlow, th)], numbered from 0 in this order; bad: {run: (cycle, field index, value)} spoils one value;
    ov: {(run, cycle): the four @ov times} in place of OV."""
    seq = stim.SEQUENCES["onecol"]()
    reads = measure_common.expected_reads(seq)
    bad = dict(bad)
    lines = [f"@vdd {vdd}"]
    for i, (tl, th) in enumerate(runs):
        lines.append(f"@run {i} {tl} {th}")
        for k, (_, word, _) in sorted(reads.items()):
            v = [vdd, 0.001, 0.0, vdd * measure_common.bit(word, 0), 0.0, 0.01]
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
        with pytest.raises(measure_common.MeasureError):
            run("lowtime", "\n".join(x for x in text.splitlines() if not x.startswith(drop)))
    with pytest.raises(measure_common.MeasureError):
        run("lowtime", text + "\n@ov 9 3 1 1 1 1")                         # a run with no @run line
    with pytest.raises(measure_common.MeasureError):
        run("lowtime", text.replace("@ov 1 4 2e-10 5e-10 4e-09 4.6e-09", "@ov 1 4 2e-10 5e-10 4e-09"))
    with pytest.raises(measure_common.MeasureError):
        run("lowtime", "\n".join(x for x in text.splitlines() if not x.startswith("@run")))
    with pytest.raises(measure_common.MeasureError):
        run("lowtime", text + "\n@lt 9 3 1 0 0 1 1 0")                  # a run with no @run line
    with pytest.raises(measure_common.MeasureError):
        run("lowtime", text.replace("@run 1 2e-09 1e-09", "@run 1 2e-09"))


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
    with pytest.raises(measure_common.MeasureError):        # the crossing never came
        run("segments", segments_log(k4=(10e-9, 10.2e-9, 10.5e-9, 10.52e-9, -1, 12.4e-9)))
    with pytest.raises(measure_common.MeasureError):        # RWL before READ: swapped edges
        run("segments", segments_log(k4=(10e-9, 10.5e-9, 10.2e-9, 10.52e-9, 11.3e-9, 12.4e-9)))
    # Q ahead of the crossing is a real figure (Q following the falling line), not an error
    figs, _ = run("segments", segments_log(k4=(10e-9, 10.2e-9, 10.5e-9, 10.52e-9, 11.3e-9, 11.2e-9)))
    assert figs["cross_to_q_qfall_ps"] == pytest.approx(-100)
    with pytest.raises(measure_common.MeasureError):        # one switch's record missing
        run("segments", segments_log().splitlines()[0])
    with pytest.raises(measure_common.MeasureError):        # five edges, not six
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
    with pytest.raises(measure_common.MeasureError):
        run("mismatch", "\n".join(x for x in mismatch_log().splitlines() if not x.startswith("@rwl 3 ")))
