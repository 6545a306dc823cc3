"""The product netlists hold devices only (design review R27): signoff's LVS refuses a schematic with ideal elements,
so a typed wire belongs in the benches' wired tops (cells/linebuffer_wired.spice, cells/linebuffer_split.spice),
never in a block's netlist. The generator's files are current."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the benches' netlists, which may type wires; every other cells/*.spice is product
BENCH_SIDE = {"linebuffer_wired.spice", "linebuffer_split.spice"}
IDEAL = "CRLVIEFGHBK"


def ideal_elements(path):
    """The lines of a SPICE file that instantiate an ideal element (first letter of the line, continuation and
    comment lines aside)."""
    found = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        s = line.strip()
        if not s or s[0] in "*+." or s[0].upper() not in IDEAL:
            continue
        found.append(f"{Path(path).name}:{n}: {s}")
    return found


def product_netlists():
    files = sorted(p for p in (ROOT / "cells").glob("*.spice") if p.name not in BENCH_SIDE)
    assert files, "no product netlists found in cells/"
    return files


@pytest.mark.parametrize("path", product_netlists(), ids=lambda p: p.name)
def test_product_netlist_holds_devices_only(path):
    assert ideal_elements(path) == []


def test_a_typed_wire_is_found():
    assert ideal_elements(ROOT / "tests" / "cases" / "netlist_with_wire.spice") == [
        "netlist_with_wire.spice:5: Cw_y Y VSS 5f"]


def test_a_missing_netlist_fails():
    with pytest.raises(OSError):
        ideal_elements(ROOT / "tests" / "cases" / "no_such_netlist.spice")


def test_wired_tops_are_the_generators():
    run = subprocess.run([sys.executable, str(ROOT / "cells" / "gen_linebuffer.py"), "--check"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_wired_top_wraps_the_product_top_with_the_same_blocks():
    sys.path.insert(0, str(ROOT / "cells"))
    import gen_linebuffer as gen
    product = [x for x in gen.top("product") if x.startswith(("X", "+"))]
    wired = [x for x in gen.top("wired") if x.startswith(("X", "+"))]
    assert wired == [x.replace(" decoder", " decoder_wired") if x.startswith("+") and x.endswith(" decoder")
                     else x for x in product]
    assert sum(x.startswith("Cw_") for x in gen.top("wired")) == len(gen.STROBE_WIRES)
    assert not any(x.startswith("C") for x in gen.decoder(False) + gen.top("product"))
