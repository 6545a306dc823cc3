"""What the tests of the benches' measurements share: the project's folders, the supply they type, and one bench's
figures from a raw log's text (tests/conftest.py puts benches/ on the path)."""
from pathlib import Path

import gen_stimulus as stim  # noqa: F401 (the benches' sequences, for the tests)
import measure
from measure_common import parse

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2


def run(bench, text):
    """A bench's figures and its note lines, from a raw log's text."""
    notes = []
    return measure.BENCHES[bench](parse(text), notes), notes
