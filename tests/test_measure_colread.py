"""Short tests of the drawn column's bench's measurement (colread) (benches/measure_colread.py): known answers, worst-picking in both orders,
missing and garbled input."""
import pytest

import measure
import measure_common
from measure_helpers import CASES, VDD, run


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
        with pytest.raises(measure_common.MeasureError):
            run("colread", colread_log(drop=drop))
    for bad in ("@pair 2 0.0", "@rwl 2 1e-8 2e-8", "@cross 2 x"):
        text = "\n".join(bad if x.startswith(bad.split()[0] + " 2 ") else x for x in colread_log().splitlines())
        with pytest.raises(measure_common.MeasureError):
            run("colread", text)
    with pytest.raises(measure_common.MeasureError):
        run("colread", colread_log() + "\n@cross 2 1.7e-08")                # given twice
    assert measure.main(["measure.py", "colread", str(tmp_path / "none.log")]) == 1
    assert measure.main(["measure.py", "colread", str(CASES / "colread_tt.log")]) == 0
