#!/usr/bin/env python3
"""The datasheet's records too long for CI, from the real-number model (model/linebuffer.sv) at each characterised
corner: every address and data pattern, long idle, and the 64-row option's estimate.

    python3 model/records.py PARAMS_DIR RUN_LABEL OUT.txt

PARAMS_DIR holds one folder a corner, CORNER/model.params, with the characterisation's block logs beside it
(CORNER/periphery.log and CORNER/column.log: their idle currents split p_leak into the periphery's share and the
columns'), as a `signoff sim ... model` run leaves them under spec/model/. RUN_LABEL names the sign-off run the
parameters came from. The model runs in Icarus under model/replay_tb.sv with the benches' cycle (benches/cycle.inc).

1. Every address and data pattern: for each pattern, all 16 rows written (row 0 first), then an opening read and
   256 reads in a de Bruijn order of the rows, so that the 256 reads after the opening one take every (previous
   row, next row) pair once. Per pattern: worst and best access (clock to the read's last Q edge), hold reads (no
   bit switches: their Q must have no edge), switch bits, energy per read and per write.
   Every Q after the first read is checked against a reference memory kept here, and every Q edge against the
   read pairs' state: any mismatch, X, missing edge or edge of a holding bit exits 1.
2. Long idle: a line of the image sensor, 16 writes and 16 reads at the cycle, then the clock stopped to the end
   of the line time. The figure is the second of two lines (pairs and write bitlines left by a line, not by
   power-up): its energy is the model's sum over two lines less its sum over one.
3. The 64-row option (hierarchical read bitline): an estimate from the model's terms, its assumptions printed.

Exit 1 on a missing or garbled parameter file or log, a failed model run, a violation flagged by the model, or any
Q not as the reference says.
"""
import math
import random
import shlex
import subprocess
import sys
import tempfile
import textwrap
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterise as ch  # noqa: E402
import bench  # noqa: E402
from bench import read_params  # noqa: E402
from measure_common import MeasureError, one, parse, table  # noqa: E402

ROWS, BITS = 16, 16
SEED = 20261225                      # the random words' seed, fixed
LINE_TIMES_US = (10, 100, 1000)
CORNER_ORDER = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")

# ---- the 64-row estimate's figures taken from the project's own notes (doc/design_notes.md, 2026-12-25)
# Decoder: at ss_cold, 1.08 V (one column, the timing and decoder slice of the mismatch bench, static supply) the
# clock reaches READB in 203 ps and READB reaches RWL in 332 ps through the NOR3 (3-high PMOS stack) and two
# inverters. The 64-row decode takes a NOR4 there (three predecode lines and READB); its 4-high stack is taken as
# 4/3 the NOR3's pull-up resistance over the whole READB-to-RWL segment (an upper bound: the inverters do not slow),
# and that segment as the same share of t_clk_rwl at every corner.
CLK_READB_PS, READB_RWL_PS = 203.0, 332.0
DECODE_EXTRA = (4.0 / 3.0 - 1.0) * READB_RWL_PS / (CLK_READB_PS + READB_RWL_PS)
# Leakage of the periphery deck's blocks at ff_hot (the standby note's scratch decks): decoder about 220 nA,
# timing 53 nA, replica 58 nA: the decoder's share of the periphery's idle current, taken at every corner.
DEC_NA, TIMING_NA, REPLICA_NA = 220.0, 53.0, 58.0
DECODER_LEAK_SHARE = DEC_NA / (DEC_NA + TIMING_NA + REPLICA_NA)
BANKS = 4


class RecordError(Exception):
    pass


# ---- the sequences -------------------------------------------------------------------------------------------

def de_bruijn(k=ROWS, n=2):
    """The cyclic de Bruijn sequence B(k, n) (Lyndon words in order): every n-tuple of 0..k-1 once, cyclically."""
    a, seq = [0] * (k * n), []

    def db(t, p):
        if t > n:
            if n % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq


def read_order():
    """257 rows: the cyclic de Bruijn order and its first row again, so that reads 1..256 take every (previous row,
    next row) pair of the 16 rows once."""
    d = de_bruijn()
    return d + [d[0]]


def patterns():
    """{name: 16 words}: checkerboard (bit b of row r is (r + b) mod 2), its inverse, all 0, all 1, random."""
    rng = random.Random(SEED)
    cb = [sum(((r + b) % 2) << b for b in range(BITS)) for r in range(ROWS)]
    return {
        "checkerboard": cb,
        "inverse": [w ^ 0xFFFF for w in cb],
        "all 0": [0x0000] * ROWS,
        "all 1": [0xFFFF] * ROWS,
        f"random (seed {SEED})": [rng.getrandbits(BITS) for _ in range(ROWS)],
    }


def pattern_sequence(pats=None, order=None):
    """[(op, row, word, pattern name)] for the whole record: each pattern's 16 writes, then its reads (the 257 of
    read_order() unless another order is given)."""
    pats = patterns() if pats is None else pats
    order = read_order() if order is None else order
    seq = []
    for name, words in pats.items():
        seq += [("W", r, words[r], name) for r in range(ROWS)]
        seq += [("R", r, 0, name) for r in order]
    return seq


def line_words(line):
    rng = random.Random(SEED + line)
    return [rng.getrandbits(BITS) for _ in range(ROWS)]


def line_sequence(lines, idle_ns):
    """Text lines of `lines` sensor lines: 16 writes (a new random pixel row each line), 16 reads, then the idle."""
    out = []
    for n in range(lines):
        words = line_words(n)
        out += [f"W {r} {words[r]:04x}" for r in range(ROWS)]
        out += [f"R {r} 0000" for r in range(ROWS)]
        out.append(f"I 0 {idle_ns:.3f}")
    return out


def seq_text(rows, title):
    return "\n".join([f"# {title}, written by model/records.py", "# OP ROW WORDHEX"] + rows) + "\n"


# ---- the checks and figures of part 1 ------------------------------------------------------------------------

def pattern_figures(seq, raw, paired=ROWS * ROWS):
    """{pattern: figures} from the replay's raw lines; RecordError on any Q that is not the reference's. `paired`:
    the reads a pattern must count after its opening read."""
    if one(raw, "violations") != 0:
        raise RecordError(f"the model flagged {one(raw, 'violations'):.0f} violations")
    clk, qx, q, e = table(raw, "clk", 1), table(raw, "qx", 2), table(raw, "q", 1), table(raw, "e", 1)
    mem, pair, shown, wbl = {}, None, None, None      # pair: the word the read pairs hold (None: unknown)
    figs = {}
    index = {}                                          # read number within its pattern
    for k, (op, row, word, name) in enumerate(seq):
        for key, tab in (("clock", clk), ("Q", q), ("energy", e)):
            if k not in tab:
                raise RecordError(f"cycle {k}: no {key} record")
        f = figs.setdefault(name, {"reads": 0, "hold": 0, "switch": 0, "access": [], "bits": 0, "rises": 0,
                                   "falls": 0, "most_bits": 0, "e_read": [], "e_write": [], "toggled": 0,
                                   "hold_edges": 0})
        edges = {b: qx[(k, b)] for b in range(BITS) if (k, b) in qx and qx[(k, b)] >= 0}
        if any((k, b) not in qx for b in range(BITS)):
            raise RecordError(f"cycle {k}: a Q edge record is missing")
        if op == "W":
            mem[row] = word
            f["toggled"] += BITS if wbl is None else bin(wbl ^ word).count("1")
            wbl = word
            f["e_write"].append(e[k])
            if edges:
                raise RecordError(f"cycle {k}: a write moved Q{min(edges)}")
        else:
            if row not in mem:
                raise RecordError(f"cycle {k} reads row {row} before any write")
            word = mem[row]
            moving = (1 << BITS) - 1 if pair is None else pair ^ word
            for b in range(BITS):
                if (moving >> b) & 1 and b not in edges:
                    raise RecordError(f"cycle {k}: read of row {row}: Q{b} should switch and has no edge")
                if not (moving >> b) & 1 and b in edges:
                    raise RecordError(f"cycle {k}: read of row {row}: Q{b} holds and has an edge")
            for b, t in edges.items():
                if t <= clk[k]:
                    raise RecordError(f"cycle {k}: Q{b} moved before the clock")
            n = index.get(name, 0)
            index[name] = n + 1
            if n > 0:                                   # the opening read's pair state is the previous pattern's
                prev = seq[k - 1][1]
                f["reads"] += 1
                if edges:
                    b_last = max(edges, key=lambda b: edges[b])
                    # to the femtosecond, so that equal accesses compare equal (the first of them is named)
                    t_access = round((edges[b_last] - clk[k]) * 1e15) * 1e-15
                    f["access"].append((t_access, prev, row, "rises" if (word >> b_last) & 1 else "falls"))
                    f["switch"] += 1
                else:
                    f["hold"] += 1
                bits = bin(moving).count("1")
                f["bits"] += bits
                f["rises"] += bin(moving & word).count("1")
                f["falls"] += bits - bin(moving & word).count("1")
                f["most_bits"] = max(f["most_bits"], bits)
                f["e_read"].append(e[k])
            pair, shown = word, word
        if shown is not None:
            v, xm = (int(round(x)) for x in q[k])
            if xm:
                raise RecordError(f"cycle {k}: Q bits {xm:04x} are X or Z")
            if v != shown:
                raise RecordError(f"cycle {k}: Q = {v:04x}, the reference holds {shown:04x}")
    for name, f in figs.items():
        if f["reads"] != paired:
            raise RecordError(f"{name}: {f['reads']} reads after the opening one, not {paired}")
    return figs


def mean(values):
    return math.fsum(values) / len(values)       # exact sum: equal values give that value, never one above the largest


def pattern_rows(corner, figs):
    out = []
    for name, f in figs.items():
        if f["access"]:
            w = max(f["access"], key=lambda a: a[0])         # the first of equal worsts
            b = min(f["access"], key=lambda a: a[0])
            worst = f"{w[0] * 1e9:.4f} (row {w[2]} after {w[1]}, last Q {w[3]})"
            best = f"{b[0] * 1e9:.4f}"
        else:
            worst = best = "no switch read"
        out.append(f"| {corner} | {name} | {f['reads']} | {f['switch']} | {f['hold']} | {worst} | {best} | "
                   f"{f['bits']} ({f['rises']} up, {f['falls']} down) | {f['most_bits']} | "
                   f"{mean(f['e_read']):.4f} | {max(f['e_read']):.4f} | "
                   f"{mean(f['e_write']):.4f} | {max(f['e_write']):.4f} | {f['toggled']} | model |")
    return out


# ---- part 2: long idle -------------------------------------------------------------------------------------------

def line_figures(e_one, e_two, e_cycles, p_leak_uw, idle_ns):
    """Energy of the second line (pJ) and its idle part, from the model's sums over one and over two lines and its
    second line's cycle energies; the idle part must be E_idle = p_leak * t_idle (1 fJ + 1e-6 of the line)."""
    line = e_two - e_one
    idle = line - sum(e_cycles)
    want = p_leak_uw * idle_ns * 1e-3
    if abs(idle - want) > 1e-3 + 1e-6 * line:
        raise RecordError(f"the model's idle energy {idle:.6g} pJ is not p_leak * t_idle = {want:.6g} pJ")
    return line, idle


# ---- part 3: the 64-row estimate ---------------------------------------------------------------------------------

def leak_split(per_log, col_log, p):
    """(periphery uW, columns uW) of p_leak from the characterisation's idle currents (model/characterise.py: p_leak
    = vdd * (periphery + 16 columns)); they must give the file's p_leak to its 6 digits."""
    per, col = parse(Path(per_log).read_text()), parse(Path(col_log).read_text())
    i_per = one(per, "idle")
    rows = col.get("idle")
    if not rows or len(rows) != 1 or len(rows[0]) != 2:
        raise MeasureError(f"{col_log}: expected one '@idle deck branch' line")
    i_col = rows[0][1]
    if i_per <= 0 or i_col <= 0:
        raise MeasureError("an idle current is not positive")
    per_uw, col_uw = p["vdd_v"] * i_per * 1e6, p["vdd_v"] * ROWS * i_col * 1e6
    if abs(per_uw + col_uw - p["p_leak_uw"]) > 1e-5 * p["p_leak_uw"]:
        raise RecordError(f"the logs' idle currents give p_leak {per_uw + col_uw:.6g} uW, the file "
                          f"{p['p_leak_uw']:.6g} uW: not the same characterisation")
    return per_uw, col_uw


def estimate_64(p, per_uw, col_uw):
    """The 64-row option from the model's terms (ns, pJ, uW)."""
    t_clk_rwl = p["t_clk_rwl_ns"] * (1.0 + DECODE_EXTRA)
    dec_uw = DECODER_LEAK_SHARE * per_uw
    extra_leak_pj = (BANKS - 1) * dec_uw * p["t_cycle_ns"] * 1e-3      # 3x more decoder lines, over one cycle
    e_cb = 8 * p["e_switch_rise_pj"] + 8 * p["e_switch_fall_pj"]        # the checkerboard switch read's 16 bits
    return {
        "t_clk_rwl_ns": t_clk_rwl,
        "access_rise_ns": t_clk_rwl + 2 * p["t_rwl_q_rise_ns"],
        "access_fall_ns": t_clk_rwl + 2 * p["t_rwl_q_fall_ns"],
        "access_ns": t_clk_rwl + 2 * max(p["t_rwl_q_rise_ns"], p["t_rwl_q_fall_ns"]),
        "access16_ns": p["t_clk_rwl_ns"] + max(p["t_rwl_q_rise_ns"], p["t_rwl_q_fall_ns"]),
        "e_switch_read_pj": p["e_read_periphery_pj"] + 2 * e_cb + extra_leak_pj,
        "e_switch_read16_pj": p["e_read_periphery_pj"] + e_cb,
        "e_hold_read_pj": p["e_read_periphery_pj"] + extra_leak_pj,
        "e_extra_leak_pj": extra_leak_pj,
        "standby_uw": BANKS * col_uw + BANKS * dec_uw + (per_uw - dec_uw),
        "standby16_uw": per_uw + col_uw,
        "col_uw": col_uw, "dec_uw": dec_uw, "rest_uw": per_uw - dec_uw,
    }


ASSUMPTIONS_64 = [
    "Four banks of this 16-row column; each bank's local pair, keeper and output as now, so its RWL to Q is "
    "t_rwl_q of the direction, unchanged. The replica, its timing and READ's end for a two-stage read are not "
    "estimated.",
    "A global pair per bit, switched by the selected bank's output: taken as one more switch of the same kind, "
    "adding t_rwl_q of the same direction (the worst read switches both the local and the global pair).",
    f"Decode: the NOR3 of each line becomes a NOR4 (three 1-of-4 predecode lines and READB). Its 4-high PMOS stack "
    f"is taken as 4/3 the NOR3's pull-up resistance over the whole READB-to-RWL segment ({READB_RWL_PS:.0f} ps of "
    f"the {CLK_READB_PS + READB_RWL_PS:.0f} ps clock-to-RWL at ss_cold, 1.08 V, in doc/design_notes.md, "
    f"2026-12-25), an upper bound since the two inverters do not slow, with that share of t_clk_rwl at every "
    f"corner: t_clk_rwl x {1 + DECODE_EXTRA:.4f}. Not counted (unmeasured): READB and the predecode lines reach "
    f"4x the gates over 4x the wire; their drivers are taken as scaled so that their delay and their share of the "
    f"read energy stay.",
    "Read energy: the periphery term e_read_periphery as now; each switching bit charged twice (e_switch_rise or "
    "e_switch_fall of its direction: the local and the global pair); and the decoder's 4x line count leaking over "
    f"one cycle: 3 x the decoder's share of the periphery's idle power x t_cycle. The decoder's share, "
    f"{DECODER_LEAK_SHARE:.3f}, is its part of the periphery deck's blocks at ff_hot in doc/design_notes.md "
    f"(2026-12-25, standby: decoder about {DEC_NA:.0f} nA, timing {TIMING_NA:.0f}, replica {REPLICA_NA:.0f}), "
    f"taken at every corner. The switch read is the checkerboard's (8 bits rise, 8 fall).",
    "Standby: 4x the column share (the 16 columns' cells and write drivers in four banks), 4x the decoder's share "
    "(4x its lines), the timing and replica shares as now. The shares are the characterisation's idle currents "
    "(periphery.log and column.log beside each model.params).",
]


# ---- the model runs ----------------------------------------------------------------------------------------------

def build_model(workdir):
    return bench.build_replay(workdir)


def replay(vvp, params, seq_path, cycle):
    return parse(bench.replay(vvp, params, seq_path, cycle, Path(seq_path).with_suffix(".log")))


def corner_dirs(params_dir):
    d = Path(params_dir)
    if not d.is_dir():
        raise RecordError(f"{d} is not a folder")
    corners = sorted((c for c in d.iterdir() if c.is_dir()),
                     key=lambda c: (CORNER_ORDER.index(c.name) if c.name in CORNER_ORDER else len(CORNER_ORDER),
                                    c.name))
    if not corners:
        raise RecordError(f"{d} holds no corner folder")
    for c in corners:
        for f in ("model.params", "periphery.log", "column.log"):
            if not (c / f).is_file():
                raise RecordError(f"{c / f} is missing")
    return corners


def run_header(argv, label):
    def git(*args):
        r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return r.stdout.strip() if r.returncode == 0 else ""
    sha = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--", "model", "benches/cycle.inc")
    now = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    cmd = [f"python3 {Path(argv[0]).resolve().relative_to(ROOT)}" if Path(argv[0]).resolve().is_relative_to(ROOT)
           else argv[0]] + [shlex.quote(a) for a in argv[1:]]
    return [f"# command: {' '.join(cmd)}",
            f"# run {now} on commit {sha}{', with uncommitted changes in model or benches/cycle.inc' if dirty else ''}",
            f"# parameters: {label} ({argv[1]}/CORNER/model.params)",
            "# every figure below is from the real-number model (model/linebuffer.sv in Icarus, model/replay_tb.sv) "
            "with each corner's characterised parameters; no transistor run is made here"]


def record(params_dir, label, argv, workdir):
    cycle = ch.cycle_params()
    tper_ns = cycle["tper"] * 1e9
    corners = corner_dirs(params_dir)
    params = {}
    for c in corners:
        params[c.name] = read_params(c / "model.params")
        if abs(params[c.name]["t_cycle_ns"] - tper_ns) > 1e-6:
            raise RecordError(f"{c.name}: t_cycle_ns {params[c.name]['t_cycle_ns']:g} is not the benches' cycle "
                              f"{tper_ns:g} ns: the whole-cycle energies would not hold")
    vvp = build_model(workdir)
    seq = pattern_sequence()
    seq_path = Path(workdir) / "patterns.seq"
    seq_path.write_text(seq_text([f"{op} {row} {word:04x}" for op, row, word, _ in seq],
                                 "every address and data pattern"))

    out = run_header(argv, label)
    out += ["", f"Cycle (benches/cycle.inc): period {tper_ns:g} ns, high {cycle['thi'] * 1e9:g} ns, inputs change "
                f"{cycle['th'] * 1e9:g} ns after the fall. Corners: {', '.join(c.name for c in corners)}."]
    pat = ["", "## 1. Every address and data pattern (model)", "",
           "Each pattern: rows 0 to 15 written, then an opening read and 256 reads in a de Bruijn order of the 16 rows "
           f"({' '.join(str(r) for r in read_order()[:12])} ...): the 256 reads after the opening one take every "
           "(previous row, next row) pair once; the opening read, whose pairs hold the previous pattern's last read, "
           "is checked but not counted. Patterns in the order below, in one run from power-up. Access: clock 50% "
           "to the read's last Q edge (ns), on the model's 1 ps time grid (`timescale 1ns/1ps: the equation's "
           "t_clk_rwl + t_rwl_q rounded to the picosecond), with the first read that takes the worst; a hold read "
           "switches no bit and its Q has no edge (checked for every "
           "one). Switch bits: read pairs that switched (Q up or down). Energy per read and per write: the model's "
           "whole-cycle energy (pJ). Toggled: write bitlines that toggled over the 16 writes. Every Q after the "
           "first read was checked against a reference memory (no mismatch, no X), every switching bit had its "
           "edge and no holding bit one, and the model flagged no violation.", "",
           "| corner | pattern | reads | switch reads | hold reads | worst access ns | best access ns | "
           "switch bits | most bits in a read | read pJ mean | read pJ largest | write pJ mean | write pJ largest | "
           "toggled | from |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    idle = ["", "## 2. Long idle: a line of the image sensor (model)", "",
            f"A line: 16 writes (a new fixed-seed random pixel row) and 16 reads (rows 0 to 15) at {tper_ns:g} ns, "
            "then the clock stopped low to the end of the line time. Figures of the second of two lines (its pairs "
            "and write bitlines left by the first): the model's energy sum over two lines less its sum over one, "
            "and the share that is idle leakage (E_idle = p_leak x (line time - 32 cycles), checked against the "
            "model's own sum).", "",
            "| corner | line time | line energy pJ | cycles pJ | idle leakage pJ | idle share | mean power uW | from |",
            "|---|---|---|---|---|---|---|---|"]
    est = ["", "## 3. The 64-row option: estimate from the model's terms, no transistor run", "",
           "Assumptions:"] + [f"- {a}" for a in ASSUMPTIONS_64] + [
           "", "| corner | t_clk_rwl ns | worst access ns (16 rows by the same terms) | access, Q rises, ns | "
           "access, Q falls, ns | "
           "switch read pJ (16 rows) | hold read pJ | decoder leak in a cycle pJ | standby uW (16 rows) | "
           "standby uA | from |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]

    shares = []
    for c in corners:
        name, p = c.name, params[c.name]
        per_uw, col_uw = leak_split(c / "periphery.log", c / "column.log", p)
        raw = replay(vvp, c / "model.params", seq_path, cycle)
        pat += pattern_rows(name, pattern_figures(seq, raw))

        for t_us in LINE_TIMES_US:
            idle_ns = t_us * 1e3 - 2 * ROWS * tper_ns
            sums = []
            for lines in (1, 2):
                path = Path(workdir) / f"line_{t_us}us_{lines}.seq"
                path.write_text(seq_text(line_sequence(lines, idle_ns), f"{lines} sensor lines of {t_us} us"))
                r = replay(vvp, c / "model.params", path, cycle)
                if one(r, "violations") != 0:
                    raise RecordError(f"{name}: the model flagged a violation on the {t_us} us line")
                sums.append((one(r, "etotal"), table(r, "e", 1)))
            e_cycles = [sums[1][1][k] for k in range(2 * ROWS, 4 * ROWS)]
            line, leak = line_figures(sums[0][0], sums[1][0], e_cycles, p["p_leak_uw"], idle_ns)
            idle.append(f"| {name} | {t_us:g} us | {line:.4f} | {sum(e_cycles):.4f} | {leak:.4f} | "
                        f"{100 * leak / line:.2f}% | {line / (t_us * 1e3) * 1e3:.4f} | model |")

        x = estimate_64(p, per_uw, col_uw)
        shares.append(f"| {name} | {x['col_uw']:.4g} | {x['dec_uw']:.4g} | {x['rest_uw']:.4g} | "
                      f"{x['standby_uw']:.4g} | estimate from the model's terms ({name}), no transistor run |")
        est.append(f"| {name} | {x['t_clk_rwl_ns']:.4f} | {x['access_ns']:.4f} ({x['access16_ns']:.4f}) | "
                   f"{x['access_rise_ns']:.4f} | {x['access_fall_ns']:.4f} | "
                   f"{x['e_switch_read_pj']:.4f} ({x['e_switch_read16_pj']:.4f}) | {x['e_hold_read_pj']:.4f} | "
                   f"{x['e_extra_leak_pj']:.3g} | {x['standby_uw']:.4g} ({x['standby16_uw']:.4g}) | "
                   f"{x['standby_uw'] / p['vdd_v']:.4g} | estimate from the model's terms ({name}), "
                   "no transistor run |")
    est += ["", "Standby by share (uW): the columns' and the decoder's taken 4x, the timing and replica's as now.", "",
            "| corner | columns | decoder | timing and replica | 64 rows | from |",
            "|---|---|---|---|---|---|"] + shares
    return "\n".join(wrap(line) for line in out + pat + idle + est) + "\n"


def wrap(line, width=118):
    """Prose wrapped to the width; table rows and header comments as they are."""
    if line.startswith(("|", "#")) or len(line) <= width:
        return line
    indent = "  " if line.startswith("- ") else ""
    return textwrap.fill(line, width, subsequent_indent=indent, break_on_hyphens=False)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with tempfile.TemporaryDirectory(prefix="records_") as work:
            text = record(argv[1], argv[2], argv, work)
        Path(argv[3]).write_text(text)
    except (RecordError, MeasureError, ch.CharError, OSError) as err:
        print(f"records: {err}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
