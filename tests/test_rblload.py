"""Short tests of benches/rblload.py: the parts found on each line (known answer), the AC deck's capacitance on a
device of known capacitance (sign and scale), and a missing or garbled netlist, which fails."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rblload as rl  # noqa: E402

CASE = ROOT / "tests" / "cases" / "rblload" / "column_small.spice"


def test_parts_known_answer():
    body = rl.column_body(CASE.read_text())
    rbl, rblb = rl.parts(body, "rbl"), rl.parts(body, "rblb")
    assert rbl["wiring"] == pytest.approx(3.5e-15) and rblb["wiring"] == pytest.approx(3.5e-15)
    assert [len(rbl[g]) for g in rl.GROUPS] == [2, 2, 1]      # drains X1 X2; ccpc X5 X6; inverter X7
    assert [len(rblb[g]) for g in rl.GROUPS] == [2, 2, 1]     # drains X3 X4 (source side); ccpc X5 X6; X8
    assert rbl["inverter"][0].startswith("X7 ") and rblb["inverter"][0].startswith("X8 ")


def test_bias_of_other_terminals():
    assert rl.bias("rbl", "rbl") is None
    assert rl.bias("RWL3", "rbl") == "0" and rl.bias("xc3_nr", "rbl") == "0" and rl.bias("xpu_nf", "rbl") == "0"
    assert rl.bias("xpu_vv", "rbl") == "vdd" and rl.bias("VDD", "rbl") == "vdd"
    assert rl.bias("rblb", "rbl") == "mid" and rl.bias("doutb", "rbl") == "mid"


def test_ac_deck_gives_a_known_capacitance(tmp_path):
    """A 'device' whose drain-gate is 10 fF and drain-bulk 5 fF: 15 fF on the line with gate and bulk held."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.subckt capdev d g s b w=1u\nC1 d g 10f\nC2 d b 5f\nR1 s 0 1g\n.ends\n")
    groups = {("rbl", "drains"): ["X1 rbl RWL0 xc0_nr VSS capdev w=0.6u"],
              ("rbl", "inverter"): ["X7 doutb rbl VDD VDD capdev w=0.6u"]}     # the line on its gate: 10 fF
    deck = tmp_path / "ac.sp"
    deck.write_text(rl.ac_deck(groups, header))
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
    caps = rl.read_caps(log)
    assert caps["n_rbl_drains"] == pytest.approx(15e-15, rel=1e-3)
    assert caps["n_rbl_inverter"] == pytest.approx(10e-15, rel=1e-3)


def test_figures_and_bad_results():
    found = {line: {"wiring": 10e-15, "drains": ["a"] * 9, "ccpc": ["b"], "inverter": ["c"]} for line in rl.LINES}
    caps = {f"n_{line}_{g}": v for line in rl.LINES for g, v in zip(rl.GROUPS, (5e-15, 0.5e-15, 1.5e-15))}
    figs = rl.figures(found, caps)
    assert figs["rbl_total_ff"] == pytest.approx(17.0) and figs["rbl_stack_devices"] == 9
    assert figs["rbl_rblb_difference_pct"] == pytest.approx(0.0)
    caps["n_rblb_drains"] = 5.17e-15                            # 1% more on RBLB
    assert rl.figures(found, caps)["rbl_rblb_difference_pct"] == pytest.approx(1.0)
    with pytest.raises(rl.LoadError):
        rl.figures(found, {k: v for k, v in caps.items() if k != "n_rbl_ccpc"})
    with pytest.raises(rl.LoadError):
        rl.figures(found, {**caps, "n_rbl_ccpc": -1e-16})       # a negative load: a sign slip


def test_missing_or_garbled_netlist_fails():
    with pytest.raises(rl.LoadError):
        rl.column_body("* no column here\n.subckt other a b\n.ends\n")
    body = rl.column_body(CASE.read_text().replace("2.5f", "2.5zz"))
    with pytest.raises(rl.LoadError):
        rl.parts(body, "rbl")
    body = [ln for ln in rl.column_body(CASE.read_text()) if not ln.startswith("X7 ")]
    with pytest.raises(rl.LoadError):                         # no inverter on RBL
        rl.parts(body, "rbl")
    res = subprocess.run([sys.executable, ROOT / "benches" / "rblload.py"], capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin"})
    assert res.returncode == 1 and "not in a signoff command bench" in res.stderr
