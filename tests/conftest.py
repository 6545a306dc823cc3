"""Puts the tests' own helpers (tests/) and the benches' scripts (benches/) on the path before the tests load."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
for folder in (HERE, HERE.parent / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
