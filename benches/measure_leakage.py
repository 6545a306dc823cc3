"""Figures of the standby benches (benches/leakage.sp, and the standby states of benches/standby_STATE.sp), from
their raw lines; run through benches/measure.py."""
from measure_common import MeasureError, idle_record, one, read_pulse, stray_records, stim, table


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


def standby_cycle(seq):
    """The cycle whose end state the standby idle holds: the last clocked one, before the sequence's one 'high' or
    'stop' cycle, which ends it."""
    ks = [k for k, (op, _, _) in enumerate(seq) if op in ("high", "stop")]
    if len(ks) != 1 or ks[0] != len(seq) - 1 or seq[ks[0] - 1][0] not in "RWN":
        raise MeasureError("a standby sequence must end with one clocked cycle and a 'high' or 'stop' cycle")
    return ks[0] - 1


def bench_standby(state, raw, out):
    """Standby current in one end state (R19, R25): '@idd K amps', the five '@split K B amps' (block B's share, as the
    leakage bench's, which must sum to the total), the 17 '@pair K C rbl rblb' and '@pulse K rise1 rise2 fall1'
    (READ's 50% crossings from cycle K's clock rise, -1 where none), K the state's cycle.
    read_pulse_errors: 1 where a read's READ did not rise exactly once and fall after it (DONE ends the one pulse),
    or where READ rose at all after a cycle that reads nothing; read_pulses: its rises."""
    vdd = one(raw, "vdd")
    idd, pairs, pulse = table(raw, "idd", 1), table(raw, "pair", 2), table(raw, "pulse", 1)
    split = table(raw, "split", 2)
    seq = stim.SEQUENCES[f"standby_{state}"]()
    k = standby_cycle(seq)
    stray_records(idd, pairs, (k,))
    if any(kk != k for (kk, _) in split):
        raise MeasureError(f"a @split record for a cycle other than the state's ({k})")
    i, dist = idle_record(k, f"standby {state}", idd, pairs, vdd)
    parts = leakage_split(split, k, i, f"standby {state}")
    if k not in pulse or not isinstance(pulse[k], tuple) or len(pulse[k]) != 3:
        raise MeasureError(f"no @pulse record of 3 values for cycle {k}")
    if seq[k][0] == "R":
        n, miss = read_pulse(k, pulse[k], out)
    else:
        n = int(pulse[k][0] >= 0) + int(pulse[k][1] >= 0)
        miss = n > 0
        if miss:
            out.append(f"miss: cycle {k}: READ rose {n} times in a cycle that reads nothing")
    out.append(f"standby split, {state}: " + ", ".join(f"{b} {v * 1e6:.4f} uA" for b, v in parts.items())
               + f"; sum {sum(parts.values()) * 1e6:.4f} uA of {i * 1e6:.4f} uA")
    figs = {"standby_ua": i * 1e6}
    figs.update({f"standby_{b}_ua": v * 1e6 for b, v in parts.items()})
    figs.update({"idle_pair_from_rails_mv": dist * 1e3, "read_pulses": n, "read_pulse_errors": int(miss)})
    return figs
