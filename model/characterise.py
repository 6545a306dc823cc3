#!/usr/bin/env python3
"""The real-number model's parameters at one corner, from two block runs (model/linebuffer.sv reads the file).

    python3 model/characterise.py OUT.params                      # in a signoff command bench ($SIGNOFF_* set)
    python3 model/characterise.py --logs PER.log COL.log OUT.params   # from two run logs already made

The block decks, run through $SIGNOFF_HEADER (models, corner, options, parameters) and $SIGNOFF_NETLIST (the column
as extracted from its drawing, the bitcell and ccpc schematics), with the kit's standard cells:
- model/decks/periphery.sp: timing, the whole decoder and the replica, the 16 columns stood in for by their gate
  and wire loads. It gives t_clk_rwl (clock 50% to the selected read wordline's 50%, worst of four reads), the
  periphery's whole-cycle energy of a read, a write and a cycle with RE and WE low, and its idle current.
- model/decks/column.sp: one loaded extracted column (benches/onecol.inc), with the column and its write driver on
  their own supply branch. It gives t_rwl_q for a switch in each direction (RWL 50% to Q 50%), Q's excursion in a
  hold read, and the branch's whole-cycle energy in each kind of cycle and its idle current.

The parameters are the architecture's equations' terms (a switching bit's energy is its cycle's energy less a
holding bit's; the periphery terms hold the 16 columns' hold-read, unchanged-write or no-op energy):

    t_access = t_clk_rwl + (switch ? t_rwl_q_rise | t_rwl_q_fall : t_rwl_q_hold)
    E_read   = rises * e_switch_rise + falls * e_switch_fall + e_read_periphery
    E_write  = toggled_bits * e_write_bit + e_write_periphery
    E_nop    = e_nop;   E_idle = p_leak * t_idle (clock stopped beyond t_cycle)

t_rwl_q_hold is 0: a hold read's Q has no edge and must stay within 10% of its rail from the read wordline's rise
on, or characterisation fails. The cycle's limits (t_cycle, high and low minimum, setup, hold) are the datasheet's
cycle (benches/cycle.inc; setup from `make lowtime`, doc/runs/lowtime.txt), written beside them for the model's
checks. Any failed simulation, missing or garbled raw line, or figure of the wrong sign or edge exits 1.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_stimulus as stim  # noqa: E402
from measure_common import MeasureError, one, parse, table  # noqa: E402

COLUMNS = 16
SETUP_NS = 0.2          # the shortest input setup that passed at every corner of `make lowtime` (doc/runs/lowtime.txt)
PER_READS = (1, 2, 3, 4)                # periphery deck: reads of rows 15, 15, 14, 0
PER_READ_E, PER_WRITE_E, PER_NOP_E = (2, 3, 4), (5, 6), 7
COL_FALL, COL_RISE, COL_HOLDS = 5, 6, (4, 9)   # column deck: R14 switch (Q falls), R15 switch (Q rises), holds
COL_WTOGGLE, COL_WSAME, COL_NOP = 7, 8, 10
COL_READS = (3, 4, 5, 6, 9)
# the sequences these cycle numbers index (benches/gen_stimulus.py): a change there must be made here too
PER_SEQ = "N R15 R15 R14 R0 W15 W0 N stop"
COL_SEQ = "N W15 W14 R15 R15 R14 R15 W14 W15 R14 N stop"
PARAM_ORDER = ("vdd_v", "t_cycle_ns", "t_clk_rwl_ns", "t_rwl_q_rise_ns", "t_rwl_q_fall_ns", "t_rwl_q_hold_ns",
               "e_switch_rise_pj", "e_switch_fall_pj", "e_read_periphery_pj", "e_write_bit_pj",
               "e_write_periphery_pj", "e_nop_pj", "p_leak_uw", "t_high_min_ns", "t_low_min_ns", "t_setup_ns",
               "t_hold_ns")


class CharError(Exception):
    pass


def seq_text(name):
    return " ".join(f"{op}{row}" if op in "WR" else op for op, row, _ in stim.SEQUENCES[name]())


def cycle_params(path=ROOT / "benches" / "cycle.inc"):
    """tper, thi, th (seconds) from benches/cycle.inc's .param line."""
    text = Path(path).read_text()
    m = re.search(r"^\.param\s+(.*)$", text, re.M)
    if not m:
        raise CharError(f"{path}: no .param line")
    vals = {}
    for name, num, unit in re.findall(r"(\w+)=([0-9.]+)([pnu]?)\b", m.group(1)):
        vals[name] = float(num) * {"": 1, "p": 1e-12, "n": 1e-9, "u": 1e-6}[unit]
    for key in ("tper", "thi", "th", "t0"):
        if key not in vals:
            raise CharError(f"{path}: no {key} in the .param line")
    return vals


# ---- decks: assembled as signoff assembles a plain deck, and run with one thread

def inline(path, seen=None):
    """The deck's text with every .include of a project file inlined (paths relative to the including file)."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        raise CharError(f"{path} is included twice")
    seen.add(path)
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if m:
            inc = (path.parent / m.group(1)).resolve()
            if not inc.exists():
                raise CharError(f"{path}: included file {inc} is missing")
            out.append(f"* ---- {inc.relative_to(ROOT)}")
            out.extend(inline(inc, seen))
            continue
        out.append(line)
    return out


def kit_stdcells(header):
    """The kit's standard-cell netlist, under the same kit root as the header's device models."""
    m = re.search(r"^\.lib\s+(\S+?)/libs\.tech/", Path(header).read_text(), re.M)
    if not m:
        raise CharError(f"{header}: no .lib line under a kit's libs.tech")
    path = Path(m.group(1)) / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.exists():
        raise CharError(f"the kit's standard cells are missing: {path}")
    return path


def netlist_cells(netlist):
    """The subcircuits that $SIGNOFF_NETLIST defines: the configuration's cells, drawn ones extracted."""
    try:
        text = Path(netlist).read_text()
    except OSError as err:
        raise CharError(f"cannot read the cells' netlist {netlist}: {err}")
    return {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def drop_subckts(lines, names):
    """The lines without the .subckt blocks of `names` (the netlist's, which ngspice would otherwise meet twice)."""
    out, skip = [], None
    for line in lines:
        m = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if skip is None and m and m.group(1).lower() in names:
            skip = m.group(1)
            out.append(f"* .subckt {skip}: from $SIGNOFF_NETLIST")
            continue
        if skip is not None:
            if re.match(r"^\.ends\b", line, re.I):
                skip = None
            continue
        out.append(line)
    if skip is not None:
        raise CharError(f".subckt {skip} has no .ends")
    return out


def assemble(deck, header, netlist, edit=None):
    """Title, the corner's header, the cells, the kit's standard cells, then the deck with its includes inlined and
    the cells' own copies (those that $SIGNOFF_NETLIST defines, as the configuration lists them) left out."""
    body = drop_subckts(inline(deck), netlist_cells(netlist))
    if edit is not None:
        body = edit(body)
    out = [f"* {Path(deck).name} assembled by model/characterise.py",
           f".include {header}", f".include {netlist}", f".include {kit_stdcells(header)}"]
    for line in body:
        out.append(line)
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
    return "\n".join(out) + "\n"


def column_branch(lines):
    """The column deck's edit: the column and its write driver take their supply from VDDC, which a 0 V source
    joins to VDD: the ammeter of the column's terms. Exactly one of each instance must be found."""
    out, found = [], {"Xcol": 0, "Xwd": 0}
    for line in lines:
        for inst, cell in (("Xcol", "column"), ("Xwd", "wdriver")):
            if line.startswith(inst + " ") and line.endswith(f" VDD 0 {cell}"):
                line = line[: -len(f" VDD 0 {cell}")] + f" VDDC 0 {cell}"
                found[inst] += 1
        out.append(line)
    if found != {"Xcol": 1, "Xwd": 1}:
        raise CharError(f"column deck: expected one Xcol and one Xwd on VDD, found {found}")
    at = [n for n, line in enumerate(out) if line.strip().lower() == ".control"]
    if len(at) != 1:
        raise CharError("column deck: expected one .control line")
    out[at[0]:at[0]] = ["* the column's supply branch: 0 V, it measures the current of the column and its write driver",
                        "Vcolm VDD VDDC 0"]
    return out


def run_deck(text, workdir, name):
    """Writes NAME.sp in workdir, runs ngspice in batch (one thread) and returns the log's text; exit 1 on a failed run."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck, log = workdir / f"{name}.sp", workdir / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as f:
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=f, stderr=subprocess.STDOUT)
    out = log.read_text(errors="replace")
    check_log(out, f"{name}.log", proc.returncode)
    return out


def check_log(text, name, returncode=0):
    if returncode != 0:
        raise CharError(f"{name}: ngspice exited with {returncode}")
    # a failed meas prints 'Error: measure ...' and leaves the value the deck set before it (-1): the raw lines say it
    for pat in (r"timestep too small", r"simulation\(s\) aborted", r"^\s*error(?!: measure)"):
        m = re.search(pat, text, re.I | re.M)
        if m:
            line = text[text.rfind("\n", 0, m.start()) + 1: text.find("\n", m.end())]
            raise CharError(f"{name}: {line.strip()}")


# ---- the parameters from the raw lines

def periphery_terms(raw):
    """{t_clk_rwl, e_read, e_write, e_nop (J), i_idle (A)} from the periphery deck's raw lines."""
    e = table(raw, "e", 1)
    reads = table(raw, "read", 1)
    t = []
    for k in PER_READS:
        if k not in reads or len(reads[k]) != 2:
            raise MeasureError(f"periphery: no @read record for cycle {k}")
        tc, tw = reads[k]
        if tc < 0 or tw < 0:
            raise MeasureError(f"periphery: cycle {k}: the clock or the read wordline never rose")
        if tw <= tc:
            raise MeasureError(f"periphery: cycle {k}: the read wordline rose before the clock")
        t.append(tw - tc)
    for k in PER_READ_E + PER_WRITE_E + (PER_NOP_E,):
        if k not in e:
            raise MeasureError(f"periphery: no @e record for cycle {k}")
        if e[k] <= 0:
            raise MeasureError(f"periphery: cycle {k}'s energy is not positive")
    idle = one(raw, "idle")
    if idle <= 0:
        raise MeasureError("periphery: the idle current is not positive")
    return {"t_clk_rwl": max(t), "e_read": sum(e[k] for k in PER_READ_E) / len(PER_READ_E),
            "e_write": sum(e[k] for k in PER_WRITE_E) / len(PER_WRITE_E), "e_nop": e[PER_NOP_E], "i_idle": idle}


def column_terms(raw, vdd):
    """{t_fall, t_rise, hold excursion, branch energies (J) by cycle kind, i_idle (A)} from the column deck."""
    e = table(raw, "e", 1)       # k -> (deck's whole-cycle energy, column branch's)
    reads = table(raw, "read", 1)  # k -> (clock 50%, RWL 50%, Q 50% crossing or -1, Q min, Q max after RWL)
    for k in COL_READS:
        if k not in reads or len(reads[k]) != 5:
            raise MeasureError(f"column: no @read record for cycle {k}")
    terms = {}
    for k, key, want in ((COL_FALL, "t_fall", 0), (COL_RISE, "t_rise", 1)):
        tc, tw, tq, qmin, qmax = reads[k]
        if tc < 0 or tw < 0 or tq < 0:
            raise MeasureError(f"column: cycle {k}: the clock, RWL or Q never crossed 50%")
        # the known edge: Q must end at the rail that this read writes onto it
        if want == 0 and qmin > 0.1 * vdd or want == 1 and qmax < 0.9 * vdd:
            raise MeasureError(f"column: cycle {k}: Q did not {'fall' if want == 0 else 'rise'} to its rail")
        if tq <= tw:
            raise MeasureError(f"column: cycle {k}: Q crossed 50% before the read wordline")
        terms[key] = tq - tw
    worst = 0.0
    for k in COL_HOLDS:
        tc, tw, tq, qmin, qmax = reads[k]
        if tq >= 0:
            raise MeasureError(f"column: hold read in cycle {k}: Q crossed 50%")
        worst = max(worst, vdd - qmin)     # both hold reads return 1: Q's dip below VDD
    if worst > 0.1 * vdd:
        raise MeasureError(f"column: a hold read moved Q {worst * 1e3:.0f} mV from its rail (more than 10% of VDD)")
    terms["hold_excursion"] = worst
    for k in (COL_FALL, COL_RISE, COL_WTOGGLE, COL_WSAME, COL_NOP) + COL_HOLDS:
        if k not in e or len(e[k]) != 2:
            raise MeasureError(f"column: no @e record for cycle {k}")
    branch = {k: e[k][1] for k in e}
    terms["e_hold"] = sum(branch[k] for k in COL_HOLDS) / len(COL_HOLDS)
    for key, k in (("e_fall", COL_FALL), ("e_rise", COL_RISE), ("e_wtoggle", COL_WTOGGLE), ("e_wsame", COL_WSAME),
                   ("e_nop", COL_NOP)):
        terms[key] = branch[k]
    idle = raw.get("idle")
    if not idle or len(idle) != 1 or len(idle[0]) != 2:
        raise MeasureError("column: expected one '@idle deck branch' line")
    terms["i_idle"] = idle[0][1]
    if terms["i_idle"] <= 0:
        raise MeasureError("column: the column branch's idle current is not positive")
    return terms


def parameters(per_raw, col_raw, cycle=None):
    """The parameter set (PARAM_ORDER) from the two decks' raw lines."""
    cycle = cycle_params() if cycle is None else cycle
    vdd = one(col_raw, "vdd")
    if abs(one(per_raw, "vdd") - vdd) > 1e-9:
        raise MeasureError("the two decks ran at different supplies")
    per, col = periphery_terms(per_raw), column_terms(col_raw, vdd)
    p = {
        "vdd_v": vdd,
        "t_cycle_ns": cycle["tper"] * 1e9,
        "t_clk_rwl_ns": per["t_clk_rwl"] * 1e9,
        "t_rwl_q_rise_ns": col["t_rise"] * 1e9,
        "t_rwl_q_fall_ns": col["t_fall"] * 1e9,
        "t_rwl_q_hold_ns": 0.0,
        "e_switch_rise_pj": (col["e_rise"] - col["e_hold"]) * 1e12,
        "e_switch_fall_pj": (col["e_fall"] - col["e_hold"]) * 1e12,
        "e_read_periphery_pj": (per["e_read"] + COLUMNS * col["e_hold"]) * 1e12,
        "e_write_bit_pj": (col["e_wtoggle"] - col["e_wsame"]) * 1e12,
        "e_write_periphery_pj": (per["e_write"] + COLUMNS * col["e_wsame"]) * 1e12,
        "e_nop_pj": (per["e_nop"] + COLUMNS * col["e_nop"]) * 1e12,
        "p_leak_uw": vdd * (per["i_idle"] + COLUMNS * col["i_idle"]) * 1e6,
        "t_high_min_ns": cycle["thi"] * 1e9,
        "t_low_min_ns": (cycle["tper"] - cycle["thi"]) * 1e9,
        "t_setup_ns": SETUP_NS,
        "t_hold_ns": cycle["th"] * 1e9,
    }
    for key in ("e_switch_rise_pj", "e_switch_fall_pj", "e_write_bit_pj"):
        if p[key] <= 0:
            raise MeasureError(f"{key} = {p[key]:.4g}: a switching bit cost no more than a holding one")
    return p, per, col


def params_text(p, corner, note=""):
    lines = [f"# solidread-linebuffer model parameters, corner {corner}: written by model/characterise.py from the",
             "# block decks model/decks/periphery.sp and model/decks/column.sp (extracted column); do not edit by hand."]
    if note:
        lines += [f"# {n}" for n in note.splitlines()]
    lines += [f"{k} {p[k]:.6g}" for k in PARAM_ORDER]
    return "\n".join(lines) + "\n"


def characterise(workdir, header, netlist):
    """Runs both decks in workdir; returns (parameters, periphery terms, column terms)."""
    for name, want in (("modelper", PER_SEQ), ("modelcol", COL_SEQ)):
        if seq_text(name) != want:
            raise CharError(f"benches/gen_stimulus.py's {name} sequence is not the one these cycle numbers index")
    per_log = run_deck(assemble(ROOT / "model/decks/periphery.sp", header, netlist), workdir, "periphery")
    col_log = run_deck(assemble(ROOT / "model/decks/column.sp", header, netlist, column_branch), workdir, "column")
    return parameters(parse(per_log), parse(col_log))


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "--logs":
            texts = []
            for path in argv[2:4]:
                text = Path(path).read_text()
                check_log(text, path)
                texts.append(parse(text))
            p, _, _ = parameters(*texts)
            Path(argv[4]).write_text(params_text(p, os.environ.get("SIGNOFF_CORNER", "unknown")))
            return 0
        if len(argv) != 2:
            print(__doc__, file=sys.stderr)
            return 2
        env = {k: os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")}
        missing = [k for k, v in env.items() if not v]
        if missing:
            raise CharError(f"not in a signoff command bench: {', '.join(missing)} not set")
        p, _, _ = characterise(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        Path(argv[1]).write_text(params_text(p, env["SIGNOFF_CORNER"]))
        return 0
    except (CharError, MeasureError, OSError) as err:
        print(f"characterise: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
