"""Tests of the model's characterisation (model/characterise.py) and of the model bench's figures (model/bench.py):
known answers from hand-written run logs, the worst of unequal values in both orders, and garbled or missing input."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import characterise as ch  # noqa: E402
import gen_stimulus as stim  # noqa: E402
from measure_common import MeasureError, one, parse  # noqa: E402

CASES = ROOT / "tests" / "cases"
CYCLE = {"tper": 9.5e-9, "thi": 6e-9, "th": 1e-9, "t0": 6e-9}


def logs():
    return (CASES / "char_periphery.log").read_text(), (CASES / "char_column.log").read_text()


def params_of(per_text, col_text):
    p, _, _ = ch.parameters(parse(per_text), parse(col_text), CYCLE)
    return p


def test_known_answer():
    p = params_of(*logs())
    assert p["t_clk_rwl_ns"] == pytest.approx(0.45)          # the worst of 0.40, 0.45, 0.42, 0.41
    assert p["t_rwl_q_fall_ns"] == pytest.approx(1.20)       # cycle 5: R14, Q falls
    assert p["t_rwl_q_rise_ns"] == pytest.approx(0.47)       # cycle 6: R15, Q rises
    assert p["t_rwl_q_hold_ns"] == 0.0
    assert p["e_switch_rise_pj"] == pytest.approx(0.100 - 0.011)
    assert p["e_switch_fall_pj"] == pytest.approx(0.080 - 0.011)
    assert p["e_read_periphery_pj"] == pytest.approx(1.0 + 16 * 0.011)
    assert p["e_write_bit_pj"] == pytest.approx(0.070 - 0.020)
    assert p["e_write_periphery_pj"] == pytest.approx(0.6 + 16 * 0.020)
    assert p["e_nop_pj"] == pytest.approx(0.1 + 16 * 0.001)
    assert p["p_leak_uw"] == pytest.approx(1.2 * (8e-9 + 16 * 0.75e-9) * 1e6)
    assert (p["t_cycle_ns"], p["t_high_min_ns"], p["t_low_min_ns"], p["t_hold_ns"]) == pytest.approx((9.5, 6, 3.5, 1))
    text = ch.params_text(p, "tt")
    assert [line.split()[0] for line in text.splitlines() if not line.startswith("#")] == list(ch.PARAM_ORDER)


def test_worst_read_in_both_orders():
    per, col = logs()
    swapped = per.replace("@read 2 2.0e-08 2.045e-08", "@read 2 2.0e-08 2.040e-08") \
                 .replace("@read 1 1.0e-08 1.040e-08", "@read 1 1.0e-08 1.045e-08")
    assert params_of(swapped, col)["t_clk_rwl_ns"] == pytest.approx(0.45)
    assert params_of(per, col)["t_clk_rwl_ns"] == pytest.approx(0.45)


def test_swapped_edges_fail():
    per, col = logs()
    # the falling read's Q ends high: the edge is not the one the sequence writes
    bad = col.replace("@read 5 5.0e-08 5.04e-08 5.16e-08 0.0 1.21", "@read 5 5.0e-08 5.04e-08 5.16e-08 0.5 1.21")
    with pytest.raises(MeasureError, match="did not fall"):
        params_of(per, bad)
    bad = col.replace("@read 6 6.0e-08 6.04e-08 6.087e-08 0.0 1.2", "@read 6 6.0e-08 6.04e-08 6.087e-08 0.0 0.7")
    with pytest.raises(MeasureError, match="did not rise"):
        params_of(per, bad)


def test_hold_read_that_moves_q_fails():
    per, col = logs()
    with pytest.raises(MeasureError, match="hold read"):
        params_of(per, col.replace("@read 9 9.0e-08 9.04e-08 -1 1.18", "@read 9 9.0e-08 9.04e-08 -1 0.9"))
    with pytest.raises(MeasureError, match="crossed 50%"):
        params_of(per, col.replace("@read 4 4.0e-08 4.04e-08 -1", "@read 4 4.0e-08 4.04e-08 4.1e-08"))


@pytest.mark.parametrize("which, old, new", [
    ("per", "@read 3 3.0e-08 3.042e-08\n", ""),
    ("per", "@idle 8e-09", "@idle eight"),
    ("col", "@e 8 0.6e-12 0.020e-12\n", ""),
    ("col", "@idle 5e-09 0.75e-09", "@idle 5e-09"),
    ("col", "@read 6 6.0e-08 6.04e-08 6.087e-08 0.0 1.2", "@read 6 6.0e-08 -1 6.087e-08 0.0 1.2"),
    ("col", "@e 7 0.6e-12 0.070e-12", "@e 7 0.6e-12 0.010e-12"),     # a toggled write costing less than none
])
def test_garbled_or_missing_fails(which, old, new):
    per, col = logs()
    if which == "per":
        assert old in per
        per = per.replace(old, new)
    else:
        assert old in col
        col = col.replace(old, new)
    with pytest.raises(MeasureError):
        params_of(per, col)


def test_failed_run_logs_fail():
    for text in ("doAnalyses: TRAN:  Timestep too small", "Error: unknown subckt: column", ""):
        with pytest.raises((ch.CharError, MeasureError)):
            ch.check_log(text, "run.log")
            one(parse(text), "vdd")
    ch.check_log("Error: measure  tq  when(WHEN) : out of interval", "run.log")   # a failed meas alone is a raw -1
    with pytest.raises(ch.CharError):
        ch.check_log("", "run.log", returncode=1)


def test_from_logs_command(tmp_path):
    out = tmp_path / "tt.params"
    assert ch.main(["characterise.py", "--logs", str(CASES / "char_periphery.log"),
                    str(CASES / "char_column.log"), str(out)]) == 0
    assert "t_clk_rwl_ns 0.45" in out.read_text()
    assert ch.main(["characterise.py", "--logs", str(CASES / "missing.log"),
                    str(CASES / "char_column.log"), str(out)]) == 1


def test_column_branch_edit():
    lines = ["Xtim CLK RE WE DET READ RSUPB WRITE WRITEB RSTR VDD 0 timing",
             "Xcol 0 0 WWL14 WWL15 RWL14 RWL15 WBL WBLB RDL Q VDD 0 column", "Xwd D0 WRITE WBL WBLB VDD 0 wdriver",
             ".control", "tran 100p 10n", ".endc", ".end"]
    out = ch.column_branch(lines)
    assert out[0].endswith(" VDD 0 timing")
    assert out[1].endswith(" VDDC 0 column") and out[2].endswith(" VDDC 0 wdriver")
    assert out.index("Vcolm VDD VDDC 0") < out.index(".control")      # in the netlist, not after .end
    with pytest.raises(ch.CharError):
        ch.column_branch(lines[:2] + lines[3:])
    with pytest.raises(ch.CharError):
        ch.column_branch(lines[:3])


def test_deck_assembly_drops_the_netlists_cells_and_inlines(tmp_path):
    header = tmp_path / "header.spice"     # only its .lib line is read: the kit's root
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    header.write_text(f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
    cells = tmp_path / "cells.spice"       # as $SIGNOFF_NETLIST: the configuration's cells, drawn ones extracted
    cells.write_text(".subckt column a\n.ends column\n.SUBCKT Decoder_rline a\n.ends\n.subckt replica a\n.ends\n")
    text = ch.assemble(ROOT / "benches" / "access.sp", header, cells)
    assert ".subckt linebuffer" in text and ".subckt decoder_wline" in text and ".subckt timing" in text
    for name in ("column", "decoder_rline", "replica"):             # from $SIGNOFF_NETLIST, never the schematic
        assert f".subckt {name} " not in text and f"* .subckt {name}: from $SIGNOFF_NETLIST" in text
    assert "sg13g2_stdcell.spice" in text and "set num_threads=1" in text
    with pytest.raises(ch.CharError):
        ch.assemble(ROOT / "benches" / "access.sp", header, tmp_path / "no_such_cells.spice")


def test_dropping_a_subckt_without_its_end_fails():
    with pytest.raises(ch.CharError):
        ch.drop_subckts([".subckt column a", "XM1 a b c d nmos"], {"column"})
    assert ch.drop_subckts([".subckt keep a", ".ends", ".subckt column a", ".ends column"], {"column"}) == [
        ".subckt keep a", ".ends", "* .subckt column: from $SIGNOFF_NETLIST"]


def test_sequences_match_the_cycle_numbers():
    assert ch.seq_text("modelper") == ch.PER_SEQ
    assert ch.seq_text("modelcol") == ch.COL_SEQ


# ---- the model bench's figures

def access_log(fall_ns, rise_ns, extra=""):
    """Raw lines of the access sequence: every bit switches in cycles 6 and 8; in cycle 6 the even bits fall (row
    15's word has them at 1), in cycle 8 they rise; each bit's Q crosses at the clock plus its direction's time,
    and bit 3 is 10 ps later than the others in both cycles (the worst)."""
    lines = ["@vdd 1.2", "@violations 0", "@e 3 1.0", "@e 5 1.1", "@e 6 2.4"]
    for k in (6, 8):
        tc = (6 + 9.5 * k) * 1e-9
        lines.append(f"@clk {k} {tc:.6e}")
        for b in range(16):
            falls = (b % 2 == 0) == (k == 6)
            d = (fall_ns if falls else rise_ns) + (0.01 if b == 3 else 0.0)
            lines.append(f"@qx {k} {b} {tc + d * 1e-9:.6e}")
    return parse("\n".join(lines) + extra)


def test_by_direction_known_answer():
    seq = stim.SEQUENCES["access"]()
    w = bench.by_direction(seq, access_log(1.6, 0.9))
    assert w["fall"] == pytest.approx(1.61e-9) and w["rise"] == pytest.approx(0.91e-9)


def test_error_is_worst_of_both_directions_in_both_orders():
    t = {"rise": 1.0e-9, "fall": 2.0e-9}
    assert bench.error_pct({"rise": 1.05e-9, "fall": 2.4e-9}, t) == pytest.approx(20.0)   # fall the worse
    assert bench.error_pct({"rise": 1.3e-9, "fall": 2.1e-9}, t) == pytest.approx(30.0)    # rise the worse
    assert bench.error_pct({"rise": 0.8e-9, "fall": 2.0e-9}, t) == pytest.approx(20.0)    # below counts too


def test_model_figures_and_failures():
    seq = stim.SEQUENCES["access"]()
    p = ch.parameters(*(parse(t) for t in logs()), CYCLE)[0]
    figs = bench.model_figures(seq, access_log(1.6, 0.9), access_log(1.5, 1.0), p)
    # fall: |1.61 - 1.51| / 1.51; rise: |0.91 - 1.01| / 1.01 (the worse)
    assert figs["access_error_pct"] == pytest.approx(0.10 / 1.01 * 100)
    assert figs["model_clk_to_q_ns"] == pytest.approx(1.61)
    assert figs["model_switch_read_pj"] == pytest.approx(2.4) and figs["model_hold_read_pj"] == pytest.approx(1.1)
    assert figs["param_t_clk_rwl_ns"] == pytest.approx(0.45)
    # a transistor Q that never switched is a miss of 1000 ns, not a crash
    never = access_log(1.5, 1.0)
    never["qx"] = [r if r[:2] != (6.0, 4.0) else (6.0, 4.0, -1.0) for r in never["qx"]]
    assert bench.model_figures(seq, access_log(1.6, 0.9), never, p)["access_error_pct"] > 90
    flagged = access_log(1.6, 0.9)
    flagged["violations"] = [(1.0,)]
    with pytest.raises(MeasureError, match="violations"):
        bench.model_figures(seq, flagged, access_log(1.5, 1.0), p)
    short = access_log(1.5, 1.0)
    short["qx"] = [r for r in short["qx"] if r[:2] != (8.0, 2.0)]
    with pytest.raises(MeasureError, match="no crossing"):
        bench.model_figures(seq, access_log(1.6, 0.9), short, p)


def test_read_params_garbled(tmp_path):
    p = params_of(*logs())
    good = tmp_path / "good.params"
    good.write_text(ch.params_text(p, "tt"))
    assert bench.read_params(good)["t_rwl_q_fall_ns"] == pytest.approx(1.2)
    bad = tmp_path / "bad.params"
    bad.write_text(ch.params_text(p, "tt").replace("t_rwl_q_fall_ns 1.2", "t_rwl_q_fall_ns 1.2x"))
    with pytest.raises(MeasureError):
        bench.read_params(bad)
    bad.write_text("\n".join(l for l in ch.params_text(p, "tt").splitlines() if not l.startswith("e_nop_pj")))
    with pytest.raises(MeasureError, match="e_nop_pj"):
        bench.read_params(bad)
