"""Figures of the one-column benches (benches/mismatch.sp, write.sp, segments.sp, longhigh.sp, lowtime.sp: one loaded
column with its read and write paths, benches/onecol.inc), from their raw lines; run through benches/measure.py."""
from measure_common import MISSING, MeasureError, bit, expected_reads, one, read_pulse, stim, table, worst_signed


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


MISMATCH_SWITCHES = (3, 4)   # mismatch sequence: R15 sets the pair, R14 switches (Q falls), R15 switches back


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
