#!/usr/bin/env python3
"""Figures of the benches, from the raw lines a deck printed.

A deck gathers raw numbers with ngspice's meas (samples, crossing times, window extremes, integrals) and echoes
them as '@TAG field ...' lines; this script, run by signoff as the bench's post script, reads them from
$SIGNOFF_DIR/run.log (or a file named on the command line), decides which cycles and bits count from the
bench's stimulus sequence (benches/gen_stimulus.py), and prints the figures as 'name = number'.

    python3 benches/measure.py BENCH [RUN_LOG]

A raw line that is missing, garbled or not a number stops it with exit 1: a figure it can't decide is never
printed. A read that should switch a bit and doesn't gives a failing figure with a line saying which bit.
"""
import functools
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_stimulus as stim  # noqa: E402

BITS = stim.BITS
MISSING = 1e3   # a time figure for an edge that never came: fails every row it meets


class MeasureError(Exception):
    pass


def parse(text):
    """Raw lines '@TAG f1 f2 ...' -> {TAG: [tuple of floats, ...]}; anything unparsed after '@' fails."""
    raw = {}
    for n, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("@"):
            continue
        parts = line[1:].split()
        if not parts:
            raise MeasureError(f"line {n}: empty raw line")
        tag = parts[0]
        try:
            vals = tuple(float(p) for p in parts[1:])
        except ValueError:
            raise MeasureError(f"line {n}: not a number in {line!r}")
        if any(math.isnan(v) for v in vals):
            raise MeasureError(f"line {n}: nan in {line!r}")
        raw.setdefault(tag, []).append(vals)
    return raw


def one(raw, tag):
    rows = raw.get(tag)
    if not rows or len(rows) != 1 or len(rows[0]) != 1:
        raise MeasureError(f"expected one '@{tag} value' line")
    return rows[0][0]


def table(raw, tag, nkeys):
    """Rows '@TAG k1 .. kn v...' -> {(k1..kn) or k1: value or (values...)}; duplicated keys fail."""
    out = {}
    for row in raw.get(tag, []):
        if len(row) <= nkeys:
            raise MeasureError(f"@{tag}: short line {row}")
        key = tuple(int(round(x)) for x in row[:nkeys])
        if nkeys == 1:
            key = key[0]
        if key in out:
            raise MeasureError(f"@{tag}: {key} given twice")
        out[key] = row[nkeys:] if len(row) - nkeys > 1 else row[nkeys]
    return out


def expected_reads(seq):
    """For each read cycle k: (row, word it should return, word the previous read left on the pairs or None)."""
    mem = {}
    reads = {}
    last = None
    for k, (op, row, word) in enumerate(seq):
        if op == "W":
            mem[row] = word
        elif op == "R":
            if row not in mem:
                raise MeasureError(f"cycle {k} reads row {row} before any write")
            reads[k] = (row, mem[row], last)
            last = mem[row]
    return reads


def bit(word, b):
    return (word >> b) & 1


def count_bit_errors(seq, samples, vdd, tol=0.1, out=None, rails=None):
    """Bits read wrong: a sample not within tol*vdd of the expected rail. samples: {(k, b): v}; rails, where
    given, is the supply at each cycle's sample time {k: v} (a bounced supply), else the rail is vdd."""
    errors = 0
    for k, (row, word, _) in sorted(expected_reads(seq).items()):
        for b in range(BITS):
            if (k, b) not in samples:
                raise MeasureError(f"no sample of Q{b} in cycle {k}")
            v = samples[(k, b)]
            if rails is not None and k not in rails:
                raise MeasureError(f"no supply sample in cycle {k}")
            want = bit(word, b) * (rails[k] if rails is not None else vdd)
            if abs(v - want) > tol * vdd:
                errors += 1
                if out is not None:
                    out.append(f"miss: cycle {k} row {row} bit {b}: {v:.3f} V, expected {want:.3f} V")
    return errors


def unselected_wwl_peak(seq, peaks):
    """Highest write wordline outside its own write cycles. peaks: {(k, r): max of WWLr in cycle k}."""
    worst = None
    for k, (op, row, _) in enumerate(seq):
        if op == "stop":
            break
        for r in range(stim.ROWS):
            if op == "W" and r == row:
                continue
            if (k, r) not in peaks:
                raise MeasureError(f"no peak of WWL{r} in cycle {k}")
            if worst is None or peaks[(k, r)] > worst:
                worst = peaks[(k, r)]
    if worst is None:
        raise MeasureError("no write wordline peaks")
    return worst


def switch_times(seq, clk, crossings, cycles, out=None):
    """Clock 50% to Q 50% for every bit that a read in `cycles` switches; the worst, and each cycle's worst.
    clk: {k: rise time}; crossings: {(k, b): first Q crossing after that rise, or a negative number if none}."""
    reads = expected_reads(seq)
    worst = None
    per_cycle = {}
    for k in cycles:
        if k not in reads:
            raise MeasureError(f"cycle {k} is not a read")
        _, word, prev = reads[k]
        if prev is None:
            raise MeasureError(f"cycle {k} is the first read: it switches from an unknown state")
        if k not in clk:
            raise MeasureError(f"no clock edge for cycle {k}")
        for b in range(BITS):
            if bit(word, b) == bit(prev, b):
                continue
            if (k, b) not in crossings:
                raise MeasureError(f"no crossing record of Q{b} in cycle {k}")
            t = crossings[(k, b)]
            d = (t - clk[k]) if t >= 0 else MISSING * 1e-9
            if t < 0 and out is not None:
                out.append(f"miss: Q{b} never switched in cycle {k}")
            per_cycle[k] = max(per_cycle.get(k, d), d)
            if worst is None or d > worst:
                worst = d
        if k not in per_cycle:
            raise MeasureError(f"cycle {k} switches no bit")
    return worst, per_cycle


def rail_distance(lines, vdd):
    """How far a bitline pair is from full rails: the larger of (vdd - high line) and (low line), and 0 where
    both lines sit at or a few microvolts outside their rails."""
    a, b = lines
    hi, lo = max(a, b), min(a, b)
    return max(vdd - hi, lo, 0.0)


def bench_macro(raw, out):
    seq = stim.SEQUENCES["macro"]()
    vdd = one(raw, "vdd")
    samples = table(raw, "q", 2)
    peaks = table(raw, "wwl", 2)
    errs = count_bit_errors(seq, samples, vdd, out=out)
    nread = sum(1 for op, _, _ in seq if op == "R") * BITS
    return {"bits_read": nread, "bit_errors": errs, "wwl_peak_v": unselected_wwl_peak(seq, peaks)}


ACCESS_SWITCHES = (6, 8)   # cycles of the access sequence: B after A held (6), A after B held (8)


def bench_access(raw, out, name="access"):
    seq = stim.SEQUENCES["access"]()
    vdd = one(raw, "vdd")
    clk = table(raw, "clk", 1)
    cross = table(raw, "qx", 2)
    worst, per = switch_times(seq, clk, cross, ACCESS_SWITCHES, out=out)
    figs = {"clk_to_q_ns": worst * 1e9,
            "pair_from_rails_mv": pair_distance_mv(table(raw, "pair", 2), ACCESS_SWITCHES, vdd)}
    for k in ACCESS_SWITCHES:
        figs[f"clk_to_q_c{k}_ns"] = per[k] * 1e9
    return figs


def pair_distance_mv(pairs, cycles, vdd):
    """The worst distance from the rails, in mV, of every column's read bitline pair at the clock edges of `cycles`
    (R5: a measured switch must start from full rails). pairs: {(k, column): (rbl, rblb)}."""
    dist = []
    for k in cycles:
        for c in range(BITS):
            if (k, c) not in pairs:
                raise MeasureError(f"no pair record of column {c} before cycle {k}")
            dist.append(rail_distance(pairs[(k, c)], vdd))
    return max(dist) * 1e3


def read_ends(seq, clk, ends, cycles, out=None):
    """R35: the read's end against the clock's fall, over the reads in `cycles`. clk: {k: the clock's 50% rise};
    ends: {k: (1 where the deck took row 14 as the read row, else 0; the clock's 50% fall; READ's, the read row's
    RWL's and RDL's 50% falls after the rise, -1 where none)}. Returns the latest READ end after the rise and the
    least slack from the later of the RWL and RDL falls to the clock's fall (negative: the read outlasted the high
    phase). A line that never fell gives a failing figure and a miss line; a missing record, a deck's row that is
    not the sequence's, or no clock fall fails."""
    reads = expected_reads(seq)
    latest = slack = None
    for k in cycles:
        if k not in reads or k not in clk or k not in ends:
            raise MeasureError(f"no read, clock or @bend record for cycle {k}")
        rec = ends[k]
        if not isinstance(rec, tuple) or len(rec) != 5:
            raise MeasureError(f"@bend {k}: expected the row flag and four times")
        r14, tcf, tre, tw, tdf = rec
        row = reads[k][0]
        if row not in (14, 15) or (row == 14) != (r14 == 1) or r14 not in (0, 1):
            raise MeasureError(f"cycle {k} reads row {row}, but the deck probed RWL{14 if r14 == 1 else 15}")
        if tcf < 0:
            raise MeasureError(f"no clock fall in cycle {k}")
        end = tre - clk[k] if tre >= 0 else MISSING * 1e-9
        gap = tcf - max(tw, tdf) if tw >= 0 and tdf >= 0 else -MISSING * 1e-9
        if out is not None and (tre < 0 or tw < 0 or tdf < 0):
            out.append(f"miss: cycle {k}: READ, RWL{row} or RDL did not fall before the next rise")
        latest = end if latest is None else max(latest, end)
        slack = gap if slack is None else min(slack, gap)
    if latest is None:
        raise MeasureError("no read to measure the read's end on")
    return latest, slack


def bench_bounce(raw, out):
    """The unbounced part (prefix 'u': the access pattern, whose switches in BOUNCE_ACCESS_SWITCHES give read_access's
    clk_to_q_ns, each after a hold read) and every read from cycle 3 on (prefix 'b'), where case c steps the supply
    in its two switch reads; growth is each case's worst switch over the unbounced worst. R35: read_end_ns and
    bounced_read_end_ns, READ's latest end after the clock's rise without and with the steps; line_fall_slack_ns,
    the least time from the read row's RWL and RDL fall to the clock's fall over every read."""
    seq = stim.SEQUENCES["bounce"]()
    vdd = one(raw, "vdd")
    base, per = switch_times(seq, table(raw, "uclk", 1), table(raw, "uqx", 2), stim.BOUNCE_ACCESS_SWITCHES)
    pairs = pair_distance_mv(table(raw, "upair", 2), stim.BOUNCE_ACCESS_SWITCHES, vdd)
    clk, cross = table(raw, "bclk", 1), table(raw, "bqx", 2)
    ends = table(raw, "bend", 1)
    access = [k for k in range(stim.BOUNCE_ACCESS_SWITCHES[-1] + 1) if k in expected_reads(seq)]
    end_u, slack_u = read_ends(seq, clk, ends, access, out=out)
    out.append(f"bounce unbounced: READ ends {end_u * 1e9:.3f} ns after the clock's rise at the latest; RWL and RDL"
               f" fall {slack_u * 1e9:.3f} ns before the clock's fall at the least")
    worst_growth, worst_bounced = None, None
    end_b = slack_b = None
    for case, (pos, pol) in enumerate(stim.BOUNCE_CASES, 1):
        t, _ = switch_times(seq, clk, cross, stim.bounce_switch_cycles(case), out=out)
        growth = (t - base) / base * 100.0
        where = {1: "clock edge", 2: "RWL 50%", 3: "mid-fight"}[pos]
        end, slack = read_ends(seq, clk, ends, stim.bounce_switch_cycles(case), out=out)
        out.append(f"bounce case {case} ({where}, {'down' if pol < 0 else 'up'}): clock to Q {t * 1e9:.3f} ns,"
                   f" growth {growth:.1f}%; READ ends {end * 1e9:.3f} ns after the clock's rise, RWL and RDL fall"
                   f" {slack * 1e9:.3f} ns before the clock's fall")
        if worst_growth is None or growth > worst_growth:
            worst_growth, worst_bounced = growth, t
        end_b = end if end_b is None else max(end_b, end)
        slack_b = slack if slack_b is None else min(slack_b, slack)
    errors = count_bit_errors(seq, table(raw, "bq", 2), vdd, out=out, rails=table(raw, "bv", 1))
    figs = {"clk_to_q_ns": base * 1e9}
    for k in stim.BOUNCE_ACCESS_SWITCHES:
        figs[f"clk_to_q_c{k}_ns"] = per[k] * 1e9
    figs.update({"pair_from_rails_mv": pairs, "read_errors": errors, "growth_pct": worst_growth,
                 "bounced_clk_to_q_ns": worst_bounced * 1e9, "read_end_ns": end_u * 1e9,
                 "bounced_read_end_ns": end_b * 1e9, "line_fall_slack_ns": min(slack_u, slack_b) * 1e9})
    return figs


def bench_energy(raw, out):
    """Whole-cycle energy from the macro's VDD pin; switch reads and hold reads of the energy sequence."""
    seq = stim.SEQUENCES["energy"]()
    cyc = table(raw, "e", 1)     # k -> (whole cycle J, high phase J)
    reads = expected_reads(seq)
    sw, hold = [], []
    for k, (_, word, prev) in sorted(reads.items()):
        if prev is None:
            continue
        if k not in cyc:
            raise MeasureError(f"no energy record for cycle {k}")
        whole, high = cyc[k]
        if word == prev:
            hold.append((whole, high))
        elif word == (~prev) & ((1 << BITS) - 1):
            sw.append((whole, high))
    if not sw or not hold:
        raise MeasureError("the sequence gives no switch reads or no hold reads")
    e_sw = sum(w for w, _ in sw) / len(sw)
    e_hold = sum(w for w, _ in hold) / len(hold)
    e_sw_high = sum(h for _, h in sw) / len(sw)
    if e_sw <= 0:
        raise MeasureError("switch-read energy not positive")
    return {"switch_read_pj": e_sw * 1e12, "hold_read_pj": e_hold * 1e12, "hold_to_switch": e_hold / e_sw,
            "switch_high_phase_pj": e_sw_high * 1e12, "switch_low_phase_pj": (e_sw - e_sw_high) * 1e12}


LEAKAGE_PATTERNS = ("checkerboard", "adverse")   # the leakage sequence's idle periods, in order
# the blocks of the split, by the number of their ammeter in benches/leakage.sp (Vam0 .. Vam4)
LEAKAGE_BLOCKS = ("columns", "replica", "decoder", "wdrivers", "timing")
SPLIT_TOLERANCE = 0.005   # the blocks' currents must sum to the total within this fraction (one node, one window)


def leakage_idle_cycles(seq):
    """Cycles that end an idle period of the leakage sequence ('idle', then the final 'stop'), by pattern."""
    ks = [k for k, (op, _, _) in enumerate(seq) if op in ("idle", "stop")]
    if len(ks) != len(LEAKAGE_PATTERNS):
        raise MeasureError(f"the leakage sequence has {len(ks)} idle periods, not {len(LEAKAGE_PATTERNS)}")
    return dict(zip(LEAKAGE_PATTERNS, ks))


def leakage_split(split, k, total, name):
    """One idle's split {block: amps} from '@split K B amps' records, checked to sum to the total."""
    got = {b: split[(kk, b)] for (kk, b) in split if kk == k}
    if sorted(got) != list(range(len(LEAKAGE_BLOCKS))):
        raise MeasureError(f"expected {len(LEAKAGE_BLOCKS)} @split records (blocks 0..{len(LEAKAGE_BLOCKS) - 1}) after the"
                           f" {name} idle, got blocks {sorted(got)}")
    if any(not isinstance(v, float) for v in got.values()):
        raise MeasureError(f"@split records after the {name} idle need one current each")
    if any(v < -1e-9 for v in got.values()):
        raise MeasureError(f"a negative block current after the {name} idle (a failed measure?): {got}")
    parts = sum(got.values())
    if abs(parts - total) > SPLIT_TOLERANCE * abs(total):
        raise MeasureError(f"the split after the {name} idle sums to {parts:.6g} A, the total is {total:.6g} A")
    return {LEAKAGE_BLOCKS[b]: v for b, v in got.items()}


def idle_record(k, name, idd, pairs, vdd):
    """The mean idle current after cycle k and the pairs' farthest distance from their rails: '@idd K amps' and the
    17 '@pair K C rbl rblb' records (columns 0..15, the replica 16) must be there."""
    if k not in idd:
        raise MeasureError(f"no @idd record for the {name} idle (cycle {k})")
    got = [c for (kk, c) in pairs if kk == k]
    if sorted(got) != list(range(BITS + 1)):
        raise MeasureError(f"expected {BITS + 1} pair records (16 columns and the replica) after the {name}"
                           f" idle, got {len(got)}")
    return idd[k], max(rail_distance(pairs[(k, c)], vdd) for c in got)


def stray_records(idd, pairs, cycles):
    for k in set(idd) | {key[0] for key in pairs}:
        if k not in cycles:
            raise MeasureError(f"a record for cycle {k}, which ends no idle period")


def bench_leakage(raw, out):
    """Standby current after each idle pattern: the worse of the two is the standby figure, and each pattern's split
    by block. Raw lines: '@idd K amps' (mean over the idle's last 10 us), '@split K B amps' (block B's mean current
    over the same window: 0 columns, 1 replica, 2 decoder, 3 write drivers, 4 timing) and '@pair K C rbl rblb'
    (columns 0..15, replica 16)."""
    vdd = one(raw, "vdd")
    idd = table(raw, "idd", 1)
    pairs = table(raw, "pair", 2)
    split = table(raw, "split", 2)
    idle = leakage_idle_cycles(stim.SEQUENCES["leakage"]())
    stray_records(idd, pairs, idle.values())
    for k in {key[0] for key in split}:
        if k not in idle.values():
            raise MeasureError(f"a record for cycle {k}, which ends no idle period")
    figs, worst_i, worst_d = {}, None, None
    for name, k in idle.items():
        i, dist = idle_record(k, name, idd, pairs, vdd)
        parts = leakage_split(split, k, i, name)
        figs[f"standby_{name}_ua"] = i * 1e6
        for block, amps in parts.items():
            figs[f"standby_{name}_{block}_ua"] = amps * 1e6
        out.append(f"standby split, {name}: " + ", ".join(f"{b} {a * 1e6:.4f} uA" for b, a in parts.items())
                   + f"; sum {sum(parts.values()) * 1e6:.4f} uA of {i * 1e6:.4f} uA")
        figs[f"idle_pair_{name}_mv"] = dist * 1e3
        if worst_i is None or i > worst_i[1]:
            worst_i = (name, i)
        worst_d = dist if worst_d is None else max(worst_d, dist)
    out.append(f"standby: the worse pattern is {worst_i[0]}")
    return {"standby_ua": worst_i[1] * 1e6, "idle_pair_from_rails_mv": worst_d * 1e3, **figs}


SEGMENT_NAMES = ("clk_to_read", "read_to_rwl", "read_to_rdl", "rwl_to_cross", "cross_to_q", "clk_to_q")
SEGMENT_SWITCHES = {4: "qfall", 5: "qrise"}   # the segments bench (mismatch sequence): R14 makes Q fall, R15 rise


def segments(tclk, tread, trwl, trdl, tcross, tq):
    """The read cut into segments, in ps, from one switch's edges: the clock's 50% rise, the strobe's 50% edge, RWL's
    and RDL's 50% rises, the pair's crossing and Q's 50% crossing. cross_to_q may be negative: where Q follows the
    falling, stack-driven line (Q rises as RBLB falls), its output inverter trips before the slow rising line meets
    the falling one. An edge that never came (negative), or any other segment out of order (an edge before the one
    it is measured from), fails."""
    edges = (("clock", tclk), ("READ", tread), ("RWL", trwl), ("RDL", trdl), ("crossing", tcross), ("Q", tq))
    for name, t in edges:
        if t < 0:
            raise MeasureError(f"no {name} edge")
    spans = (tread - tclk, trwl - tread, trdl - tread, tcross - trwl, tq - tcross, tq - tclk)
    for name, d in zip(SEGMENT_NAMES, spans):
        if d < 0 and name != "cross_to_q":
            raise MeasureError(f"{name} is negative: an edge came before the one it is measured from")
    return {name: d * 1e12 for name, d in zip(SEGMENT_NAMES, spans)}


def bench_segments(raw, out):
    """Each switch of the segments bench cut into segments (ps), named by Q's direction."""
    seg = table(raw, "seg", 1)
    figs = {}
    for k, tag in SEGMENT_SWITCHES.items():
        if k not in seg or len(seg[k]) != 6:
            raise MeasureError(f"no @seg record of six edges for cycle {k}")
        for name, v in segments(*seg[k]).items():
            figs[f"{name}_{tag}_ps"] = v
    return figs


def standby_cycle(seq):
    """The cycle whose end state the standby idle holds: the last clocked one, before the sequence's one 'high' or
    'stop' cycle, which ends it."""
    ks = [k for k, (op, _, _) in enumerate(seq) if op in ("high", "stop")]
    if len(ks) != 1 or ks[0] != len(seq) - 1 or seq[ks[0] - 1][0] not in "RWN":
        raise MeasureError("a standby sequence must end with one clocked cycle and a 'high' or 'stop' cycle")
    return ks[0] - 1


def bench_standby(state, raw, out):
    """Standby current in one end state (R19, R25): '@idd K amps', the 17 '@pair K C rbl rblb' and '@pulse K rise1
    rise2 fall1' (READ's 50% crossings from cycle K's clock rise, -1 where none), K the state's cycle.
    read_pulse_errors: 1 where a read's READ did not rise exactly once and fall after it (DONE ends the one pulse),
    or where READ rose at all after a cycle that reads nothing; read_pulses: its rises."""
    vdd = one(raw, "vdd")
    idd, pairs, pulse = table(raw, "idd", 1), table(raw, "pair", 2), table(raw, "pulse", 1)
    seq = stim.SEQUENCES[f"standby_{state}"]()
    k = standby_cycle(seq)
    stray_records(idd, pairs, (k,))
    i, dist = idle_record(k, f"standby {state}", idd, pairs, vdd)
    if k not in pulse or not isinstance(pulse[k], tuple) or len(pulse[k]) != 3:
        raise MeasureError(f"no @pulse record of 3 values for cycle {k}")
    if seq[k][0] == "R":
        n, miss = read_pulse(k, pulse[k], out)
    else:
        n = int(pulse[k][0] >= 0) + int(pulse[k][1] >= 0)
        miss = n > 0
        if miss:
            out.append(f"miss: cycle {k}: READ rose {n} times in a cycle that reads nothing")
    return {"standby_ua": i * 1e6, "idle_pair_from_rails_mv": dist * 1e3, "read_pulses": n,
            "read_pulse_errors": int(miss)}


MISMATCH_SWITCHES = (3, 4)   # mismatch sequence: R15 sets the pair, R14 switches (Q falls), R15 switches back


def worst_signed(values):
    """The value of largest magnitude, with its sign; of equal magnitudes, the first."""
    worst = None
    for v in values:
        if worst is None or abs(v) > abs(worst):
            worst = v
    if worst is None:
        raise MeasureError("no values to pick a worst from")
    return worst


def bench_mismatch(raw, out):
    """One column with the replica, timing and decoder, every device with mismatch.
    read_errors counts, per read: Q not within 10% of its rail 3.5 ns after the clock; RDL falling before the
    column's rising line reached 0.9 VDD; READ not back low (not ended by DONE) before the clock's fall.
    read_end_ns: the latest READ end (READ's 50% fall) after the clock's 50% rise, over the reads.
    read_margin_ns: the least time from the rising line's 0.9 VDD to RDL's 50% fall over the switch reads, and
    read_margin_pct that time over the switch's own (RWL 50% to the rising line's 0.9 VDD), the least in percent.
    The decoder's path, over the reads: clk_to_read_ps (the clock's 50% rise to READ's 50% rise) and read_to_rwl_ps
    and read_to_rdl_ps (READ's 50% rise to the accessed RWL's and RDL's), the latest of each; rdl_rwl_skew_rise_ps
    and rdl_rwl_skew_fall_ps (RDL's 50% crossing minus RWL's, rising and falling), the largest in magnitude with its
    sign (negative: RDL first). Raw line '@lines K read_rise rwl_rise rdl_rise rwl_fall rdl_fall'."""
    seq = stim.SEQUENCES["mismatch"]()
    vdd = one(raw, "vdd")
    reads = expected_reads(seq)
    q = table(raw, "q", 1)
    rwl = table(raw, "rwl", 1)
    cross = table(raw, "cross", 1)
    rdlfall = table(raw, "rdlfall", 1)
    rise90 = table(raw, "rise90", 1)
    readlv = table(raw, "read", 1)     # READ's level just before the clock's fall
    rlrdl = table(raw, "rlrdl", 1)     # the rising line's level at RDL's fall
    readend = table(raw, "readend", 1)  # k -> (clock 50% rise, READ 50% fall after it)
    lines = table(raw, "lines", 1)      # k -> (READ rise, RWL rise, RDL rise, RWL fall, RDL fall), 50% each
    errors = 0
    margin = margin_pct = None
    level = None
    read_end = None
    path = {"clk_to_read": [], "read_to_rwl": [], "read_to_rdl": [], "rise": [], "fall": []}
    for k, (_, word, prev) in sorted(reads.items()):
        for name, tab in (("q", q), ("rdlfall", rdlfall), ("rise90", rise90), ("read", readlv)):
            if k not in tab:
                raise MeasureError(f"no @{name} record for cycle {k}")
        want = bit(word, 0) * vdd
        if abs(q[k] - want) > 0.1 * vdd:
            errors += 1
            out.append(f"miss: cycle {k}: Q {q[k]:.3f} V, expected {want:.3f} V")
        if prev is not None and bit(prev, 0) != bit(word, 0):
            if rise90[k] < 0 or rdlfall[k] < rise90[k]:
                errors += 1
                out.append(f"miss: cycle {k}: RDL fell before the rising line reached 0.9 VDD")
            m = (rdlfall[k] - rise90[k]) if rise90[k] >= 0 else -MISSING * 1e-9
            margin = m if margin is None else min(margin, m)
            # the margin as a share of the switch's own time, RWL 50% to the rising line's 0.9 VDD
            if k not in rwl:
                raise MeasureError(f"no @rwl record for cycle {k}")
            span = rise90[k] - rwl[k]
            pct = m / span * 100.0 if rise90[k] >= 0 and rwl[k] >= 0 and span > 0 else -MISSING
            margin_pct = pct if margin_pct is None else min(margin_pct, pct)
            if k not in rlrdl:
                raise MeasureError(f"no @rlrdl record for cycle {k}")
            level = rlrdl[k] if level is None else min(level, rlrdl[k])
        if readlv[k] > 0.1 * vdd:
            errors += 1
            out.append(f"miss: cycle {k}: READ not ended before the clock fell (READ {readlv[k]:.3f} V)")
        if k not in readend:
            raise MeasureError(f"no @readend record for cycle {k}")
        tck, tre = readend[k]
        if tck < 0:
            raise MeasureError(f"no clock edge in cycle {k}")
        end = (tre - tck) if tre >= 0 else MISSING * 1e-9
        read_end = end if read_end is None else max(read_end, end)
        if k not in lines or not isinstance(lines[k], tuple) or len(lines[k]) != 5:
            raise MeasureError(f"no @lines record of 5 times for cycle {k}")
        t_read, t_wr, t_dr, t_wf, t_df = lines[k]
        if min(lines[k]) < 0:
            out.append(f"miss: cycle {k}: READ, RWL or RDL made no 50% crossing")
            for key in path:
                path[key].append(MISSING * 1e-9)
            continue
        path["clk_to_read"].append(t_read - tck)
        path["read_to_rwl"].append(t_wr - t_read)
        path["read_to_rdl"].append(t_dr - t_read)
        path["rise"].append(t_dr - t_wr)
        path["fall"].append(t_df - t_wf)
    worst = None
    for k in MISMATCH_SWITCHES:
        if k not in rwl or k not in cross:
            raise MeasureError(f"no @rwl or @cross record for cycle {k}")
        d = (cross[k] - rwl[k]) if cross[k] >= 0 else MISSING * 1e-9
        worst = d if worst is None else max(worst, d)
    cells = table(raw, "cell", 1)       # row -> (Q before the reads, Q after)
    if len(cells) != stim.ROWS:
        raise MeasureError(f"expected {stim.ROWS} cell records, got {len(cells)}")
    flips = sum(1 for before, after in cells.values() if (before > vdd / 2) != (after > vdd / 2))
    rep = table(raw, "rep", 1)          # k -> (replica RBL, RBLB, DONE) just before the clock's rise
    rep_worst = 0.0
    for k in sorted(reads):
        if k not in rep:
            raise MeasureError(f"no @rep record for cycle {k}")
        rbl, rblb, done = rep[k]
        # reset state: RBL at VDD, RBLB at 0; DONE low
        rep_worst = max(rep_worst, vdd - rbl, rblb, done)
    if margin is None:
        raise MeasureError("the sequence has no switch read")
    return {"read_errors": errors, "flips": flips, "rwl_to_cross_ns": worst * 1e9,
            "read_margin_ns": margin * 1e9, "read_margin_pct": margin_pct,
            "rising_at_rdl_fall_pct": level / vdd * 100.0,
            "replica_reset_worst_pct": rep_worst / vdd * 100.0, "read_end_ns": read_end * 1e9,
            "clk_to_read_ps": max(path["clk_to_read"]) * 1e12, "read_to_rwl_ps": max(path["read_to_rwl"]) * 1e12,
            "read_to_rdl_ps": max(path["read_to_rdl"]) * 1e12,
            "rdl_rwl_skew_rise_ps": worst_signed(path["rise"]) * 1e12,
            "rdl_rwl_skew_fall_ps": worst_signed(path["fall"]) * 1e12}


WRITE_CYCLES = (2, 3)   # write sequence: 0 over 1 (cycle 2), 1 over 0 (cycle 3)


def bench_write(raw, out):
    """Write wordline 50% to the crossing of the written cell's storage nodes, worst of both values."""
    wwl = table(raw, "wwl", 1)
    flip = table(raw, "flip", 1)
    worst = None
    for k in WRITE_CYCLES:
        if k not in wwl or k not in flip:
            raise MeasureError(f"no @wwl or @flip record for cycle {k}")
        if wwl[k] < 0:
            raise MeasureError(f"the write wordline never rose in cycle {k}")
        d = (flip[k] - wwl[k]) if flip[k] >= 0 else MISSING * 1e-9
        if flip[k] < 0:
            out.append(f"miss: the cell never flipped in cycle {k}")
        worst = d if worst is None else max(worst, d)
    return {"wwl_to_flip_ns": worst * 1e9}


def read_pulse(k, times, out):
    """READ's rises in a read cycle, from its 50% crossings (rise1, rise2, fall1; -1 where none): the count, and
    whether it missed (anything but one rise and a fall after it), with a 'miss:' line then."""
    r1, r2, f1 = times
    n = int(r1 >= 0) + int(r2 >= 0)
    miss = n != 1 or f1 < 0 or f1 < r1
    if miss:
        out.append(f"miss: cycle {k}: READ rose {n} times" + ("" if f1 >= r1 >= 0 else ", never fell after"))
    return n, miss


def bench_longhigh(raw, out):
    """R4: each read of the longhigh sequence in a 50 us high phase. An error is a read whose READ did not rise
    exactly once and fall after it; READ above 0.1 VDD, DONE below 0.9 VDD, or Q off its rail by more than 10% of
    VDD, from 1 ns after READ's fall to the clock's fall; or Q wrong 3.5 ns after the clock. Raw lines: '@pulse K
    rise1 rise2 fall1' (READ's 50% crossings after the clock, -1 where none), '@hold K read_max done_min q_min
    q_max', '@q K v'."""
    seq = stim.SEQUENCES["longhigh"]()
    vdd = one(raw, "vdd")
    pulse, hold, q = table(raw, "pulse", 1), table(raw, "hold", 1), table(raw, "q", 1)
    reads = expected_reads(seq)
    errors, counts, rd_high, done_low, q_off = 0, [], None, None, 0.0
    for k, (row, word, _) in sorted(reads.items()):
        for name, tab, size in (("pulse", pulse, 3), ("hold", hold, 4), ("q", q, 1)):
            if k not in tab or len(tab[k] if isinstance(tab[k], tuple) else (tab[k],)) != size:
                raise MeasureError(f"no @{name} record of {size} values for cycle {k}")
        n, miss = read_pulse(k, pulse[k], out)
        counts.append(n)
        errors += int(miss)
        rdmax, dnmin, qmin, qmax = hold[k]
        want = bit(word, 0) * vdd
        off = max(abs(qmin - want), abs(qmax - want), abs(q[k] - want))
        for bad, what in ((rdmax > 0.1 * vdd, f"READ rose to {rdmax:.3f} V"),
                          (dnmin < 0.9 * vdd, f"DONE fell to {dnmin:.3f} V"),
                          (off > 0.1 * vdd, f"Q {off:.3f} V off its rail")):
            if bad:
                errors += 1
                out.append(f"miss: cycle {k} (row {row}): {what} in the long high phase")
        rd_high = rdmax if rd_high is None else max(rd_high, rdmax)
        done_low = dnmin if done_low is None else min(done_low, dnmin)
        q_off = max(q_off, off)
    if not counts:
        raise MeasureError("the longhigh sequence has no read")
    return {"long_high_errors": errors, "read_pulses_min": min(counts), "read_pulses_max": max(counts),
            "read_max_pct": rd_high / vdd * 100.0, "done_min_pct": done_low / vdd * 100.0, "q_from_rail_mv": q_off * 1e3}


LOWTIME_HOLD = 1e-9    # the benches' input change after the clock's fall: the low-phase sweep's th


def bench_lowtime(raw, out):
    """R4: the mismatch sequence at each low phase (th = 1 ns) and each setup (the longest low phase, later inputs).
    A run passes where, in every read, the replica's RBL is within 10% of VDD, its RBLB and DONE within 10% of 0
    before the rise; Q is within 10% of its rail 3.5 ns after it; READ is back below 0.1 VDD before the fall; the
    other row's read wordline stays under 10% of VDD; and the replica's reset PMOS is off (its gate RSTRB above
    0.9 VDD) before the read row's RWL passes 10% of VDD, and stays off until RWL is back under 10%.
    min_low_ns: the shortest low phase at which that run and every longer one pass; min_setup_ns likewise for
    setup = low phase - th; reset_clear_ns: the smallest of those two gaps over the passing runs. Raw lines:
    '@run I tlow th', '@lt I K rbl rblb done q read rwl_other' and '@ov I K rstrb_off rwl_on rwl_off rstrb_on'
    (times after the clock's rise, -1 where an edge never came)."""
    seq = stim.SEQUENCES["onecol"]()
    vdd = one(raw, "vdd")
    runs, rec, ov = table(raw, "run", 1), table(raw, "lt", 2), table(raw, "ov", 2)
    reads = expected_reads(seq)
    if not runs:
        raise MeasureError("no @run records")
    ok, rep, clear = {}, {}, {}
    for i, vals in sorted(runs.items()):
        if not isinstance(vals, tuple) or len(vals) != 2:
            raise MeasureError(f"@run {i}: expected a low phase and a hold time")
        tlow, th = vals
        fails, worst, gap = [], 0.0, None
        for k, (row, word, _) in sorted(reads.items()):
            v = rec.get((i, k))
            if not isinstance(v, tuple) or len(v) != 6:
                raise MeasureError(f"no @lt record of 6 values for run {i}, cycle {k}")
            e = ov.get((i, k))
            if not isinstance(e, tuple) or len(e) != 4:
                raise MeasureError(f"no @ov record of 4 times for run {i}, cycle {k}")
            if min(e) < 0:
                fails.append(f"cycle {k}: an edge of RSTRB or RWL never came")
            else:
                rstrb_off, rwl_on, rwl_off, rstrb_on = e
                g = min(rwl_on - rstrb_off, rstrb_on - rwl_off)
                gap = g if gap is None else min(gap, g)
                if g <= 0:
                    fails.append(f"cycle {k}: reset PMOS on while RWL is up")
            rbl, rblb, done, q, read, other = v
            worst = max(worst, vdd - rbl, rblb, done)
            want = bit(word, 0) * vdd
            for bad, what in ((max(vdd - rbl, rblb) > 0.1 * vdd, "replica not reset"),
                              (done > 0.1 * vdd, "DONE not cleared"), (abs(q - want) > 0.1 * vdd, "Q wrong"),
                              (read > 0.1 * vdd, "READ not ended"), (other > 0.1 * vdd, f"RWL of the other row rose")):
                if bad:
                    fails.append(f"cycle {k}: {what}")
        ok[i], rep[i], clear[i] = not fails, worst / vdd * 100.0, gap
        out.append(f"low phase {tlow * 1e9:.2f} ns, inputs {th * 1e9:.2f} ns after the fall (setup"
                   f" {(tlow - th) * 1e9:.2f} ns): {'pass' if not fails else 'FAIL: ' + '; '.join(fails)};"
                   f" replica and DONE within {rep[i]:.3g}% of their rails")
    for i, k in list(rec) + list(ov):
        if i not in runs:
            raise MeasureError(f"@lt or @ov record of run {i}, which has no @run line")
    longest = max(tl for tl, _ in runs.values())

    def shortest(sweep):
        """The smallest key down to which every run of the sweep (key -> run) passes, from the largest key."""
        best = None
        for key in sorted(sweep, reverse=True):
            if not ok[sweep[key]]:
                break
            best = key
        return best

    low = shortest({tl: i for i, (tl, th) in runs.items() if abs(th - LOWTIME_HOLD) < 1e-12})
    setup = shortest({tl - th: i for i, (tl, th) in runs.items() if abs(tl - longest) < 1e-12})
    if low is None or setup is None:
        out.append("miss: the longest low phase or the largest setup already fails")
    lows = [tl for tl, th in runs.values() if abs(th - LOWTIME_HOLD) < 1e-12]
    if low is not None and lows and low == min(lows):
        out.append(f"the shortest low phase swept ({low * 1e9:.2f} ns) passes: min_low_ns is an upper bound")
    passed = [clear[i] for i in runs if ok[i]]
    figs = {"min_low_ns": low * 1e9 if low is not None else MISSING,
            "min_setup_ns": setup * 1e9 if setup is not None else MISSING,
            "reset_clear_ns": min(passed) * 1e9 if passed else MISSING}
    if low is not None:
        figs["replica_reset_at_min_low_pct"] = rep[{tl: i for i, (tl, th) in runs.items()
                                                    if abs(th - LOWTIME_HOLD) < 1e-12}[low]]
    return figs


COLREAD_WANT = {1: True, 2: False, 3: True}     # colread: RBL high after reads 1 and 3 (row 15 holds 1), low after 2
COLREAD_SWITCHES = {2: "fall", 3: "rise"}       # read 2 switches RBL low, read 3 switches it back high


def bench_colread(raw, out):
    """The drawn column alone (benches/colread.sp): RWL 50% to the RBL/RBLB crossing in both switch directions, the
    worse of the two. Read 1 sets the pair. A switch whose pair ends the wrong way round or more than 10% of VDD from
    its rails, or that never crosses, gives a failing figure and a line saying which."""
    vdd = one(raw, "vdd")
    rwl = table(raw, "rwl", 1)
    cross = table(raw, "cross", 1)
    pair = table(raw, "pair", 1)
    ok = {}
    for k, high in COLREAD_WANT.items():
        if k not in pair or k not in rwl:
            raise MeasureError(f"no @pair or @rwl record for read {k}")
        if not isinstance(pair[k], tuple) or len(pair[k]) != 2:
            raise MeasureError(f"@pair {k} needs two levels, RBL and RBLB")
        if not isinstance(rwl[k], float):
            raise MeasureError(f"@rwl {k} needs one time")
        if rwl[k] < 0:
            raise MeasureError(f"RWL never rose in read {k}")
        rbl, rblb = pair[k]
        up, down = (rbl, rblb) if high else (rblb, rbl)
        ok[k] = up > 0.9 * vdd and down < 0.1 * vdd
        if not ok[k]:
            out.append(f"miss: read {k} left RBL {rbl:.3f} V, RBLB {rblb:.3f} V")
    figs = {}
    for k, name in COLREAD_SWITCHES.items():
        if k not in cross or not isinstance(cross[k], float):
            raise MeasureError(f"no @cross record of one time for read {k}")
        if cross[k] < 0:
            out.append(f"miss: RBL and RBLB never crossed in read {k}")
        good = ok[k - 1] and ok[k] and cross[k] >= rwl[k]
        figs[f"rwl_to_cross_{name}_ns"] = (cross[k] - rwl[k]) * 1e9 if good else MISSING
    figs["rwl_to_cross_ns"] = max(figs.values())
    return figs


BENCHES = {"write": bench_write, "macro": bench_macro, "access": bench_access, "bounce": bench_bounce, "energy": bench_energy,
           "leakage": bench_leakage, "mismatch": bench_mismatch,
           **{f"standby_{st}": functools.partial(bench_standby, st) for st in stim.STANDBY_STATES},
           "longhigh": bench_longhigh, "lowtime": bench_lowtime, "colread": bench_colread,
           "segments": bench_segments}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    if len(argv) == 3:
        path = Path(argv[2])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("measure: SIGNOFF_DIR is not set and no log was named", file=sys.stderr)
            return 1
        path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except OSError as err:
        print(f"measure: cannot read {path}: {err}", file=sys.stderr)
        return 1
    notes = []
    try:
        figs = BENCHES[argv[1]](parse(text), notes)
    except MeasureError as err:
        print(f"measure {argv[1]}: {err}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
