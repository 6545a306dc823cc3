"""Figures of the whole-macro benches (benches/macro.sp, access.sp, bounce.sp, energy.sp), from their raw lines;
run through benches/measure.py."""
from measure_common import (BITS, MISSING, MeasureError, count_bit_errors, expected_reads, one, rail_distance,
                            stim, switch_times, table)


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
