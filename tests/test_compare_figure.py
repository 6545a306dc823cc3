"""Short tests of scripts/compare_figure.py: a known answer with its sign, the limit both ways, several figures,
missing or garbled logs."""
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "compare_figure.py"


def post(folder, bench, corner, text):
    p = folder / "spec" / bench / corner
    p.mkdir(parents=True, exist_ok=True)
    (p / "post.log").write_text(text)


def run(tmp_path, figures="clk_to_q_ns", limit="1", ref="a:access_ff:tt", other="b:access:tt"):
    return subprocess.run([sys.executable, SCRIPT, figures, limit, f"{tmp_path}/{ref}", f"{tmp_path}/{other}"],
                          capture_output=True, text=True)


def test_known_answer_sign_and_limit(tmp_path):
    post(tmp_path / "a", "access_ff", "tt", "x = 1\nclk_to_q_ns = 2.0\n")
    post(tmp_path / "b", "access", "tt", "clk_to_q_ns = 1.98\n")
    res = run(tmp_path, limit="1.5")
    assert res.returncode == 0, res.stderr
    assert "clk_to_q_ns | 2 | 1.98 | -1.000%" in res.stdout
    assert "largest difference 1.000%: within 1.5%" in res.stdout
    res = run(tmp_path, limit="0.9")
    assert res.returncode == 1 and "over 0.9%" in res.stdout
    # the other way round, the sign turns
    res = run(tmp_path, limit="-", ref="b:access:tt", other="a:access_ff:tt")
    assert res.returncode == 0 and "clk_to_q_ns | 1.98 | 2 | +1.010%" in res.stdout


def test_several_figures_worst_in_either_order(tmp_path):
    post(tmp_path / "s", "segments", "ss_cold", "a_ps = 100\nb_ps = 200\n")
    post(tmp_path / "s", "segments", "lv", "a_ps = 150\nb_ps = 210\n")
    res = run(tmp_path, "a_ps,b_ps", "-", "s:segments:ss_cold", "s:segments:lv")
    assert res.returncode == 0
    assert "a_ps | 100 | 150 | +50.000%" in res.stdout and "b_ps | 200 | 210 | +5.000%" in res.stdout
    assert "largest difference 50.000%" in res.stdout
    res = run(tmp_path, "b_ps,a_ps", "10", "s:segments:ss_cold", "s:segments:lv")
    assert res.returncode == 1 and "largest difference 50.000%: over 10%" in res.stdout


def test_factor_of_two_fails(tmp_path):
    post(tmp_path / "a", "access_ff", "tt", "clk_to_q_ns = 2.0\n")
    post(tmp_path / "b", "access", "tt", "clk_to_q_ns = 1.0\n")
    res = run(tmp_path)
    assert res.returncode == 1 and "-50.000%" in res.stdout


def test_missing_garbled_or_doubled_fails(tmp_path):
    post(tmp_path / "a", "access_ff", "tt", "clk_to_q_ns = 2.0\n")
    assert run(tmp_path).returncode == 1                              # no log of the other run
    post(tmp_path / "b", "access", "tt", "clk_to_q_ns = abc\n")
    assert run(tmp_path).returncode == 1                              # garbled
    post(tmp_path / "b", "access", "tt", "clk_to_q_ns = 1\nclk_to_q_ns = 1\n")
    assert run(tmp_path).returncode == 1                              # given twice
    post(tmp_path / "b", "access", "tt", "clk_to_q_ns = 2\n")
    assert run(tmp_path, "clk_to_q_ns,other_ns").returncode == 1      # one figure of several missing
    assert run(tmp_path, other="b:access").returncode == 1            # not FOLDER:BENCH:CORNER
