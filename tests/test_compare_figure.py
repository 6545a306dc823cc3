"""Short tests of scripts/compare_figure.py: a known answer with its sign, the limit both ways, missing or garbled logs."""
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "compare_figure.py"


def post(folder, bench, corner, text):
    p = folder / "spec" / bench / corner
    p.mkdir(parents=True)
    (p / "post.log").write_text(text)


def run(tmp_path, *corners, limit="1"):
    return subprocess.run([sys.executable, SCRIPT, "clk_to_q_ns", limit, f"{tmp_path}/a:access_ff",
                           f"{tmp_path}/b:access", *corners], capture_output=True, text=True)


def test_known_answer_sign_and_limit(tmp_path):
    post(tmp_path / "a", "access_ff", "tt", "x = 1\nclk_to_q_ns = 2.0\n")
    post(tmp_path / "b", "access", "tt", "clk_to_q_ns = 1.98\n")
    post(tmp_path / "a", "access_ff", "ss", "clk_to_q_ns = 1.0\n")
    post(tmp_path / "b", "access", "ss", "clk_to_q_ns = 1.005\n")
    res = run(tmp_path, "tt", "ss", limit="1.5")
    assert res.returncode == 0, res.stderr
    assert "tt: clk_to_q_ns access_ff 2, access 1.98, difference -1.000%" in res.stdout
    assert "ss: clk_to_q_ns access_ff 1, access 1.005, difference +0.500%" in res.stdout
    assert "largest difference 1.000%: within 1.5%" in res.stdout
    # the worst is taken whichever corner holds it, and a factor of 2 is far over
    res = run(tmp_path, "ss", "tt", limit="0.9")
    assert res.returncode == 1 and "largest difference 1.000%: over 0.9%" in res.stdout


def test_factor_of_two_fails(tmp_path):
    post(tmp_path / "a", "access_ff", "tt", "clk_to_q_ns = 2.0\n")
    post(tmp_path / "b", "access", "tt", "clk_to_q_ns = 1.0\n")
    res = run(tmp_path, "tt")
    assert res.returncode == 1 and "difference -50.000%" in res.stdout


def test_missing_garbled_or_doubled_fails(tmp_path):
    post(tmp_path / "a", "access_ff", "tt", "clk_to_q_ns = 2.0\n")
    assert run(tmp_path, "tt").returncode == 1                   # no log of the other run
    post(tmp_path / "b", "access", "tt", "clk_to_q_ns = abc\n")
    assert run(tmp_path, "tt").returncode == 1                   # garbled
    (tmp_path / "b" / "spec" / "access" / "tt" / "post.log").write_text("clk_to_q_ns = 1\nclk_to_q_ns = 1\n")
    assert run(tmp_path, "tt").returncode == 1                   # given twice
