#!/usr/bin/env python3
"""Types out the input stimulus of the whole-macro benches: benches/stim/NAME.inc, one file a bench.

    python3 benches/gen_stimulus.py            # write every benches/stim/*.inc
    python3 benches/gen_stimulus.py --check    # exit 1 if a committed file differs from what this types

Each file holds PWL sources for CLK, RE, WE, A0..A3 and D0..D15 on the bench's logic supply, each through a kit
sg13g2_buf_2 on VLOGIC (100 ps source edges), and the bench's timing parameters come from the deck:
tper (clock period), thi (high time), th (hold after the clock's fall, when inputs change), tedge (source edge),
t0 (first rising edge). Inputs for cycle k change at the fall of cycle k-1 plus th, as the datasheet's cycle
says; the clock of a cycle marked 'stop' stays low from then on, a cycle marked 'idle' holds it low for
tidle more (a deck parameter), after which the cycles go on, tidle later, and a cycle marked 'high' keeps the
clock high from the previous cycle's rise on and changes no input.

A sequence is a list of cycles (op, row, word): op 'W' writes word to row, 'R' reads row, 'N' is a cycle with
RE and WE low. The checkerboard word of row r has bit b = (r + b) mod 2, so adjacent rows hold opposite words.
"""
import sys
from pathlib import Path

ROWS, BITS = 16, 16
HERE = Path(__file__).resolve().parent


def checkerboard(row, inverse=False):
    word = 0
    for b in range(BITS):
        if (row + b + (1 if inverse else 0)) % 2:
            word |= 1 << b
    return word


def seq_macro():
    """Checkerboard into all rows (row 15 last), read all (row 0 first), then the inverse, written and read. The first
    write comes in the first cycle: the power-up's flat stretch before it resets the replica, as a low phase does."""
    seq = [("W", r, checkerboard(r)) for r in range(ROWS)]
    seq += [("R", r, 0) for r in range(ROWS)]
    seq += [("W", r, checkerboard(r, True)) for r in range(ROWS)]
    seq += [("R", r, 0) for r in range(ROWS)]
    return seq


def seq_access():
    """Farthest row A = 15 and far row B = 14 hold opposite words; read A, A, B, B, A.
    The first A read sets the pairs, the second holds them at full rails, B switches every bit (for bits where A
    holds 1, Q falls), B holds, A switches every bit back (Q rises where A holds 1)."""
    a, b = 15, 14
    return [("N", 0, 0), ("N", 0, 0), ("W", a, checkerboard(a)), ("W", b, checkerboard(b)),
            ("R", a, 0), ("R", a, 0), ("R", b, 0), ("R", b, 0), ("R", a, 0)]


def seq_energy():
    """Rows 0..3 written with the checkerboard; row 3 read to set the pairs; 8 switch reads (rows 0, 1, 2, 3, twice:
    every bit switches each read, and the address changes); then 8 hold reads at stride 2 (rows 1, 3, 1, 3, ..:
    after row 3, the same data at a new address each read)."""
    seq = [("N", 0, 0)]
    seq += [("W", r, checkerboard(r)) for r in range(4)]
    seq += [("R", 3, 0)]
    seq += [("R", r % 4, 0) for r in range(8)]
    seq += [("R", 1 + 2 * (k % 2), 0) for k in range(8)]
    return seq


def seq_leakage():
    """Two idle periods, the clock stopped low in each (benches/leakage.sp, measure.py LEAKAGE_PATTERNS).
    Checkerboard: all 16 rows written, rows 0 and 15 read (the second read switches every pair); each column's
    pair then holds row 15's bit, which 8 of its other 15 cells hold the opposite of. Adverse (R2): rows 1, 3, ..,
    13 rewritten with row 0's word, so rows 0..14 hold one word and row 15 its inverse; rows 0 and 15 read, row 15
    last: each high read bitline has 15 cells whose storage-gated read device is on below an off RWL device."""
    seq = [("N", 0, 0)]
    seq += [("W", r, checkerboard(r)) for r in range(ROWS)]
    seq += [("R", 0, 0), ("R", 15, 0), ("idle", 0, 0)]
    seq += [("W", r, checkerboard(0)) for r in range(1, 15, 2)]
    seq += [("R", 0, 0), ("R", 15, 0), ("stop", 0, 0)]
    return seq


STANDBY_STATES = ("read", "desel", "write", "low")


def seq_standby(state):
    """The standby states (R19, R25; benches/standby_STATE.sp): rows 0..14 hold one word and row 15 its inverse (the
    leakage sequence's adverse pattern), row 0 read, then row 15 read. Then the state: 'read' leaves the clock high
    from that read's rise, RE high and WE low held (one READ pulse); 'desel' clocks one cycle with RE and WE low and
    leaves the clock high; 'write' writes row 15 its word again and leaves the clock high, WE held; 'low' stops the
    clock low after the read."""
    seq = [("N", 0, 0)]
    seq += [("W", r, checkerboard(0 if r < ROWS - 1 else ROWS - 1)) for r in range(ROWS)]
    seq += [("R", 0, 0), ("R", 15, 0)]
    seq += {"read": [("high", 15, 0)], "desel": [("N", 0, 0), ("high", 0, 0)],
            "write": [("W", 15, checkerboard(ROWS - 1)), ("high", 15, 0)], "low": [("stop", 0, 0)]}[state]
    return seq


def seq_mismatch():
    """One column (bit 0): row 15 gets 1 and row 14 gets 0 in the first two cycles, then read 15 (sets the pair),
    14 (switch, Q falls), 15 (switch, Q rises). No idle cycle: the power-up's flat stretch before the first rise
    already resets the replica, and each of the 250 samples would pay for one (doc/design_notes.md)."""
    return [("W", 15, checkerboard(15)), ("W", 14, checkerboard(14)),
            ("R", 15, 0), ("R", 14, 0), ("R", 15, 0)]


def seq_onecol():
    """The one-column sequence of the records outside CI (lowtime, segments, wave): an idle cycle, then the mismatch
    bench's writes and reads (row 15 holds 1, row 14 holds 0; read 15, 14, 15)."""
    return [("N", 0, 0)] + seq_mismatch()


BOUNCE_CASES = [(pos, pol) for pos in (1, 2, 3) for pol in (-1, 1)]   # step at clock, RWL 50%, mid-fight


def seq_bounce():
    """The access pattern on rows 15 and 14, which hold opposite words (R5): write both, read 15, 15 (the hold read
    leaves every pair at full rails), 14 (a switch: the bits where row 15 holds 1 fall), 14 (hold), 15 (a switch:
    they rise back); then two switch reads for each bounce case, 14 and 15. The access pattern runs unbounced
    (BOUNCE_ACCESS_SWITCHES are its measured switches, read_access's figure); case c (from 1) switches in cycles
    6 + 2c and 7 + 2c, each read leaving the pairs at full rails, held by the keepers. The steps are added to VDD's
    source by benches/bounce.sp once the access pattern has placed them (see bounce_supply)."""
    seq = [("N", 0, 0), ("W", 15, checkerboard(15)), ("W", 14, checkerboard(14)),
           ("R", 15, 0), ("R", 15, 0), ("R", 14, 0), ("R", 14, 0), ("R", 15, 0)]
    for _ in BOUNCE_CASES:
        seq += [("R", 14, 0), ("R", 15, 0)]
    return seq


BOUNCE_ACCESS_SWITCHES = (5, 7)   # the unbounced access pattern's switches: Q falls in 5, rises in 7


def bounce_switch_cycles(case):
    return (6 + 2 * case, 7 + 2 * case)


RAMP_START_NS, RAMP_NS = 0.2, 3.0


def ramp_points(level):
    """PWL points of the power-up ramp of a supply to {level}: 0 V until 0.2 ns, then a straight 3 ns ramp. Every
    source of a bench is 0 V at t = 0, so the decks start their transient from that zero state (tran ... uic)
    instead of solving the operating point at VDD = 0, which crawled at ss_cold with every node floating.
    With trapezoidal integration and ngspice's 100 ps largest step, the bitcells' snap out of balance near 1 V
    needs no breakpoints of its own; the earlier ramp of 150 pieces and flat points every 20 ps took half of a
    mismatch run's time points (doc/design_notes.md)."""
    return ["0 0", f"{RAMP_START_NS:.2f}n 0", f"{RAMP_START_NS + RAMP_NS:.2f}n {{{level}}}"]


def supply():
    """The benches' supplies: VDD's ideal source (through rsupply and lsupply, benches/supply.inc) and VLOGIC's."""
    return ("* the bench supplies, ramped at power-up from 0 V, the zero state the transient starts from (see ramp_points)\n"
            "Vsrc vsrc 0 pwl(" + " ".join(ramp_points("vdd")) + ")\n"
            "Vlogic VLOGIC 0 pwl(" + " ".join(ramp_points("vlogic")) + ")\n")


BOUNCE_SEED_CYCLE = 8   # the first case's cycle: VDD's source keeps a flat corner at its start (bounce_supply)


def bounce_supply():
    """The bounce bench's supplies: the benches' ramps, and on VDD's source one flat corner more at the start of the
    first case's cycle. benches/bounce.sp stops the run before that corner and gives the source its steps from the
    unbounced part; ngspice sets a source's next breakpoint when it reaches the one pending, so the corner that is
    pending at the stop hands the steps' corners their breakpoints (doc/design_notes.md)."""
    pts = ramp_points("vdd") + [f"{{t0+{BOUNCE_SEED_CYCLE}*tper}} {{vdd}}"]
    return ("* the bench supplies, ramped at power-up from 0 V, the zero state the transient starts from (see ramp_points),\n"
            "* VDD's with the flat corner that benches/bounce.sp's steps start from (see bounce_supply)\n"
            "Vsrc vsrc 0 pwl(" + " ".join(pts) + ")\n"
            "Vlogic VLOGIC 0 pwl(" + " ".join(ramp_points("vlogic")) + ")\n")


def seq_write():
    """One column (bit 0), row 15: write 1 (from the power-up state), 0 over 1, then 1 over 0."""
    return [("N", 0, 0), ("W", 15, checkerboard(15)), ("W", 15, checkerboard(14)), ("W", 15, checkerboard(15)),
            ("N", 0, 0)]


def seq_longhigh():
    """One column (bit 0), every high phase 50 us long (benches/longhigh.sp): row 15 holds 1, row 14 holds 0; read 15
    (sets the pair), then 14 (switch, Q falls): each read must make one READ pulse and keep Q through its high phase."""
    return [("N", 0, 0), ("W", 15, checkerboard(15)), ("W", 14, checkerboard(14)), ("R", 15, 0), ("R", 14, 0)]


def seq_modelcol():
    """The model's column characterisation (model/decks/column.sp), one column (bit 0): row 15 gets 1 and row 14 gets
    0; read 15 (sets the pair from the power-up state), 15 (hold), 14 (switch, Q falls), 15 (switch, Q rises); write 1
    into row 14 (the write bitlines toggle and the cell flips), 1 into row 15 (neither); read 14 (hold, new address);
    a cycle with RE and WE low; then the clock stops for the idle current."""
    one, zero = checkerboard(15), checkerboard(14)
    return [("N", 0, 0), ("W", 15, one), ("W", 14, zero), ("R", 15, 0), ("R", 15, 0), ("R", 14, 0), ("R", 15, 0),
            ("W", 14, one), ("W", 15, one), ("R", 14, 0), ("N", 0, 0), ("stop", 0, 0)]


def seq_modelper():
    """The model's periphery characterisation (model/decks/periphery.sp): timing, decoder and replica with the 16
    columns stood in for by their loads. Reads of rows 15, 15, 14 and 0, writes of rows 15 and 0, a cycle with RE and
    WE low, then the clock stops for the idle current. No data pins: the write drivers are the column deck's."""
    return [("N", 0, 0), ("R", 15, 0), ("R", 15, 0), ("R", 14, 0), ("R", 0, 0), ("W", 15, 0), ("W", 0, 0),
            ("N", 0, 0), ("stop", 0, 0)]


SEQUENCES = {"bounce": seq_bounce, "write": seq_write, "macro": seq_macro, "access": seq_access, "energy": seq_energy, "leakage": seq_leakage,
             **{f"standby_{st}": (lambda st=st: seq_standby(st)) for st in STANDBY_STATES},
             "mismatch": seq_mismatch, "onecol": seq_onecol, "longhigh": seq_longhigh, "modelcol": seq_modelcol, "modelper": seq_modelper}


def levels(seq):
    """Per cycle, the logic level of every input pin (before buffering)."""
    out = []
    for op, row, word in seq:
        if op == "high":
            out.append(dict(out[-1]))
            continue
        pins = {"RE": int(op == "R"), "WE": int(op == "W")}
        for i in range(4):
            pins[f"A{i}"] = (row >> i) & 1
        for b in range(BITS):
            # data only matters in a write; outside writes it keeps the last written value (no toggling)
            pins[f"D{b}"] = (word >> b) & 1 if op == "W" else None
        out.append(pins)
    last = {f"D{b}": 0 for b in range(BITS)}
    for pins in out:
        for b in range(BITS):
            key = f"D{b}"
            if pins[key] is None:
                pins[key] = last[key]
            last[key] = pins[key]
    return out


def pwl_points(values, change_time):
    """PWL text for a pin whose value in cycle k is values[k]; it changes at change_time(k)."""
    pts = [f"0 {{{values[0]}*vlogic}}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = change_time(k)
            pts.append(f"{{{t}}} {{{values[k - 1]}*vlogic}}")
            pts.append(f"{{{t}+tedge}} {{{values[k]}*vlogic}}")
    return " ".join(pts)


def idle_shift(seq, k):
    """Time added to cycle k by the 'idle' cycles before it: each holds the clock low for tidle more (a deck
    parameter of the benches whose sequence has one). Empty where there is none, so other files are unchanged."""
    n = sum(1 for op, _, _ in seq[:k] if op == "idle")
    return f"+{n}*tidle" if n else ""


def clock_points(seq):
    pts = ["0 0"]
    for k, (op, _, _) in enumerate(seq):
        if op == "stop":
            break
        if op == "high":
            del pts[-2:]         # the previous cycle's fall: the clock stays high
            break
        if op == "idle":
            continue
        rise = f"t0+{k}*tper{idle_shift(seq, k)}"
        fall = f"{rise}+thi"
        pts += [f"{{{rise}}} 0", f"{{{rise}+tedge}} {{vlogic}}", f"{{{fall}}} {{vlogic}}", f"{{{fall}+tedge}} 0"]
    return " ".join(pts)


# pins each bench drives: the one-column benches leave out the address and data pins they don't use
PINS = {"write": ["RE", "WE", "A0", "D0"], "mismatch": ["RE", "WE", "A0", "D0"], "onecol": ["RE", "WE", "A0", "D0"],
        "longhigh": ["RE", "WE", "A0", "D0"],
        "modelcol": ["RE", "WE", "A0", "D0"], "modelper": ["RE", "WE", "A0", "A1", "A2", "A3"]}


def stimulus(name):
    seq = SEQUENCES[name]()
    lv = levels(seq)
    # inputs of cycle k change th after the fall of cycle k-1
    def change(k):
        return f"t0+{k - 1}*tper+thi+th{idle_shift(seq, k)}"
    lines = [
        f"* stimulus '{name}': generated by benches/gen_stimulus.py (committed beside it); do not edit by hand.",
        f"* {len(seq)} cycles: " + " ".join(f"{op}{row}" if op in 'WR' else op for op, row, _ in seq),
        f".csparam ncycles={len(seq)}",
        "* kit buffers on the bench's logic supply VLOGIC drive every input pin from a 100 ps PWL source",
        f"Vs_clk s_clk 0 pwl({clock_points(seq)})",
        "Xb_clk CLK s_clk VLOGIC 0 sg13g2_buf_2",
    ]
    pins = PINS.get(name, ["RE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{b}" for b in range(BITS)])
    for pin in pins:
        vals = [p[pin] for p in lv]
        lines.append(f"Vs_{pin.lower()} s_{pin.lower()} 0 pwl({pwl_points(vals, change)})")
        lines.append(f"Xb_{pin.lower()} {pin} s_{pin.lower()} VLOGIC 0 sg13g2_buf_2")
    lines.append((bounce_supply() if name == "bounce" else supply()).rstrip("\n"))
    return "\n".join(lines) + "\n"


def main(argv):
    check = argv[1:] == ["--check"]
    if argv[1:] not in ([], ["--check"]):
        print(__doc__, file=sys.stderr)
        return 2
    bad = 0
    for name in SEQUENCES:
        path = HERE / "stim" / f"{name}.inc"
        text = stimulus(name)
        if check:
            if not path.exists() or path.read_text() != text:
                print(f"gen_stimulus: {path} is missing or not what the script types out", file=sys.stderr)
                bad = 1
        else:
            path.parent.mkdir(exist_ok=True)
            path.write_text(text)
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv))
