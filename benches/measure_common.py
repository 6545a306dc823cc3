"""The shared parts of the benches' measurements (benches/measure.py): the raw-line reader and the checks that
several benches make: the expected reads of a sequence, bit errors, switch times, rail distances, idle records and
READ's pulse."""
import math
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


def read_pulse(k, times, out):
    """READ's rises in a read cycle, from its 50% crossings (rise1, rise2, fall1; -1 where none): the count, and
    whether it missed (anything but one rise and a fall after it), with a 'miss:' line then."""
    r1, r2, f1 = times
    n = int(r1 >= 0) + int(r2 >= 0)
    miss = n != 1 or f1 < 0 or f1 < r1
    if miss:
        out.append(f"miss: cycle {k}: READ rose {n} times" + ("" if f1 >= r1 >= 0 else ", never fell after"))
    return n, miss


def worst_signed(values):
    """The value of largest magnitude, with its sign; of equal magnitudes, the first."""
    worst = None
    for v in values:
        if worst is None or abs(v) > abs(worst):
            worst = v
    if worst is None:
        raise MeasureError("no values to pick a worst from")
    return worst
