#!/usr/bin/env python3
"""RBL's and RBLB's load by part on the drawn column's extraction: a signoff command bench (no row; make segments).

    python3 benches/rblload.py                  # in a signoff command bench ($SIGNOFF_HEADER, _NETLIST, _DIR, _VDD)
    python3 benches/rblload.py --parts NETLIST  # only the parts the extracted column puts on each line (no simulation)

From the extracted `column` subcircuit in $SIGNOFF_NETLIST each read bitline's load is split into:
- wiring: every extracted capacitor with a terminal on the line (each coupling counted as to ground, as the
  extraction gives it);
- drains: the read stacks' RWL-gated devices whose drain or source is on the line (stack_devices counts them; two
  mirrored rows may share one drain diffusion, which the extraction gives as each device's share of it);
- ccpc: the pull-up pair and the keeper's cross-coupled NMOS (every other device on the line except the inverter);
- inverter: the gates of the output inverter on the line (the device's drain on DOUT or DOUTB).
Each device group is copied into a small AC deck at the corner: the line's node biased at VDD/2 with a 1 V AC source
at 1 MHz, every other terminal held at its level in the read (wordlines and the stacks' inner nodes at 0 V, the
other line, DOUT and DOUTB at VDD/2, VV at VDD, the keeper's footer node at 0 V); C = -Im(I)/(2 pi f). Prints
'name = number' in fF. A netlist without the column, a line with no part, or a failed simulation exits 1.
"""
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import characterise as ch  # noqa: E402

LINES = ("rbl", "rblb")
GROUPS = ("drains", "ccpc", "inverter")
FREQ = 1e6


class LoadError(Exception):
    pass


def column_body(text):
    """The lines of the `column` subcircuit (continuations joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(r"^\.subckt\s+column\b.*?$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not m:
        raise LoadError("no .subckt column in the netlist")
    return [ln.strip() for ln in m.group(1).splitlines() if ln.strip() and not ln.startswith("*")]


def parse_value(v):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise LoadError(f"not a value: {v!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    unit = m.group(2).lower()
    if unit not in scale:
        raise LoadError(f"unknown scale in {v!r}")
    return float(m.group(1)) * scale[unit]


def parts(body, line):
    """{'wiring': farads, 'drains': [device lines], 'ccpc': [...], 'inverter': [...]} of one line (net name
    compared without case)."""
    out = {"wiring": 0.0, "drains": [], "ccpc": [], "inverter": []}
    for ln in body:
        f = ln.split()
        if f[0][0] in "Cc" and len(f) >= 4:
            if line in (f[1].lower(), f[2].lower()):
                out["wiring"] += parse_value(f[3])
        elif f[0][0] in "Xx" and len(f) >= 6:
            d, g, s = (n.lower() for n in f[1:4])
            if line not in (d, g, s):
                continue
            if g.startswith("rwl") and line in (d, s):
                out["drains"].append(ln)
            elif g == line and (d in ("dout", "doutb") or s in ("dout", "doutb")):
                out["inverter"].append(ln)
            else:
                out["ccpc"].append(ln)
    for name in GROUPS:
        if not out[name]:
            raise LoadError(f"{line}: no {name} device found")
    if out["wiring"] <= 0:
        raise LoadError(f"{line}: no wiring capacitor found")
    return out


def bias(net, line):
    """The read's level of a terminal that is not the line: 'vdd', 'mid' or '0'."""
    n = net.lower()
    if n == line:
        return None
    if n in ("vdd", "xpu_vv") or n.endswith("vv"):
        return "vdd"
    if n in LINES or n in ("dout", "doutb"):
        return "mid"
    return "0"


def ac_deck(groups, header):
    """One AC deck: each (line, group) on its own node 'n_<line>_<group>' driven by its own source."""
    out = ["* rblload: the read bitlines' device load by part, AC at the line's mid level", f".include {header}",
           "Vbvdd bvdd 0 {vdd}", "Vbmid bmid 0 {vdd/2}"]
    node = {"vdd": "bvdd", "mid": "bmid", "0": "0"}
    names = []
    for (line, group), devs in groups.items():
        n = f"n_{line}_{group}"
        names.append(n)
        out.append(f"V{n} {n} 0 dc {{vdd/2}} ac 1")
        for i, ln in enumerate(devs):
            f = ln.split()
            nets = [n if x.lower() == line else node[bias(x, line)] for x in f[1:5]]
            out.append(" ".join([f"X{n}_{i}", *nets, *f[5:]]))
    out += [".control", "set num_threads=1", f"ac lin 1 {FREQ:g} {FREQ:g}"]
    for n in names:
        out.append(f"let c_{n} = -imag(i(v{n}))/(2*pi*{FREQ:g})")
        out.append(f'echo "@c {n} $&c_{n}"')
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def read_caps(log):
    caps = {}
    for m in re.finditer(r"^@c (\S+) (\S+)$", log, re.M):
        try:
            caps[m.group(1)] = float(m.group(2))
        except ValueError:
            raise LoadError(f"not a number in {m.group(0)!r}")
    return caps


def figures(found, caps):
    """'name = value' figures in fF from the parts and the AC deck's capacitances."""
    figs = {}
    totals = {}
    for line in LINES:
        total = found[line]["wiring"]
        figs[f"{line}_wiring_ff"] = found[line]["wiring"] * 1e15
        figs[f"{line}_stack_devices"] = len(found[line]["drains"])
        for group in GROUPS:
            key = f"n_{line}_{group}"
            if key not in caps:
                raise LoadError(f"no AC result for {key}")
            if not 0 < caps[key] < 1e-12:
                raise LoadError(f"{key}: {caps[key]} F is not a device load")
            figs[f"{line}_{group}_ff"] = caps[key] * 1e15
            total += caps[key]
        figs[f"{line}_total_ff"] = total * 1e15
        totals[line] = total
    figs["rbl_rblb_difference_pct"] = abs(totals["rbl"] - totals["rblb"]) / totals["rbl"] * 100
    return figs


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--parts":
            body = column_body(Path(argv[2]).read_text())
            for line in LINES:
                p = parts(body, line)
                print(f"{line}: wiring {p['wiring'] * 1e15:.3f} fF, "
                      + ", ".join(f"{g} {len(p[g])}" for g in GROUPS))
            return 0
        if len(argv) != 1:
            print(__doc__, file=sys.stderr)
            return 2
        env = {k: os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
        missing = [k for k, v in env.items() if not v]
        if missing:
            raise LoadError(f"not in a signoff command bench: {', '.join(missing)} not set")
        body = column_body(Path(env["SIGNOFF_NETLIST"]).read_text())
        found = {line: parts(body, line) for line in LINES}
        groups = {(line, g): found[line][g] for line in LINES for g in GROUPS}
        log = ch.run_deck(ac_deck(groups, env["SIGNOFF_HEADER"]), env["SIGNOFF_DIR"], "rblload")
        figs = figures(found, read_caps(log))
    except (LoadError, ch.CharError, OSError) as err:
        print(f"rblload: {err}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
