"""Short tests of the shared raw-line reader and the command line of benches/measure.py (benches/measure_common.py): known answers, worst-picking in both orders,
missing and garbled input."""
import subprocess
import sys

import pytest

import measure_common
from measure_helpers import CASES, ROOT, run


def test_rail_distance_either_order():
    assert measure_common.rail_distance((1.1, 0.05), 1.2) == pytest.approx(0.1)
    assert measure_common.rail_distance((0.05, 1.1), 1.2) == pytest.approx(0.1)
    assert measure_common.rail_distance((1.19, 0.2), 1.2) == pytest.approx(0.2)
    assert measure_common.rail_distance((1.20001, -0.00001), 1.2) == 0.0          # microvolts outside the rails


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
