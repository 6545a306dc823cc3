#!/usr/bin/env python3
"""Types out the input stimulus of the whole-macro benches: benches/stim/NAME.inc, one file a bench.

    python3 benches/gen_stimulus.py            # write every benches/stim/*.inc
    python3 benches/gen_stimulus.py --check    # exit 1 if a committed file differs from what this types

Each file holds PWL sources for CLK, RE, WE, A0..A3 and D0..D15 on the bench's logic supply, each through a kit
sg13g2_buf_2 on VLOGIC (100 ps source edges), and the bench's timing parameters come from the deck:
tper (clock period), thi (high time), th (hold after the clock's fall, when inputs change), tedge (source edge),
t0 (first rising edge). Inputs for cycle k change at the fall of cycle k-1 plus th, as the datasheet's cycle
says; the clock of a cycle marked 'stop' stays low from then on.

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
    """Checkerboard into all rows (row 15 last), read all (row 0 first), then the inverse, written and read."""
    seq = [("N", 0, 0)]
    seq += [("W", r, checkerboard(r)) for r in range(ROWS)]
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
    """Writes and reads (checkerboard, every pair left switched), then the clock stops low."""
    seq = [("N", 0, 0)]
    seq += [("W", r, checkerboard(r)) for r in range(4)]
    seq += [("R", r, 0) for r in range(4)]
    seq += [("stop", 0, 0)]
    return seq


def seq_mismatch():
    """One column (bit 0): row 15 holds 1, row 14 holds 0; read 15 (sets the pair), 14 (switch, Q falls),
    15 (switch, Q rises)."""
    return [("N", 0, 0), ("W", 15, checkerboard(15)), ("W", 14, checkerboard(14)),
            ("R", 15, 0), ("R", 14, 0), ("R", 15, 0)]


BOUNCE_CASES = [(pos, pol) for pos in (1, 2, 3) for pol in (-1, 1)]   # step at clock, RWL 50%, mid-fight


def seq_bounce():
    """The access pattern on rows 15 and 14, then one block of four reads for each bounce case: 14 (switch, the
    bits where row 15 holds 1 fall), 14 (hold), 15 (switch back), 15 (hold). Cycles 5 and 7 are the access
    sequence's two measured switches; case c (from 1) switches in cycles 5 + 4(c-1) and 7 + 4(c-1)."""
    seq = [("N", 0, 0), ("W", 15, checkerboard(15)), ("W", 14, checkerboard(14)), ("R", 15, 0), ("R", 15, 0)]
    for _ in BOUNCE_CASES:
        seq += [("R", 14, 0), ("R", 14, 0), ("R", 15, 0), ("R", 15, 0)]
    return seq


def bounce_switch_cycles(case):
    return (5 + 4 * (case - 1), 7 + 4 * (case - 1))


RAMP_START_NS, RAMP_NS, RAMP_STEPS, SETTLE_NS = 0.2, 3.0, 150, 5.0


def ramp_points(level):
    """PWL points of the power-up ramp of a supply to {level}: a straight 3 ns ramp typed as 150 pieces, then
    flat to 5 ns. Each point is a breakpoint, which keeps ngspice's step at 20 ps or less through power-up: at
    the nominal corners the bitcells power up balanced (Q = QB), and with 100 ps steps their snap out of
    balance stopped a run with 'timestep too small'. Every source of a bench is 0 V at t = 0, so the decks start
    their transient from that zero state (tran ... uic) instead of solving the operating point at VDD = 0, which
    crawled at ss_cold with every node floating."""
    pts = ["0 0"]
    for i in range(RAMP_STEPS + 1):
        t = RAMP_START_NS + RAMP_NS * i / RAMP_STEPS
        pts.append(f"{t:.2f}n {{{level}*{i / RAMP_STEPS:.4f}}}")
    t = RAMP_START_NS + RAMP_NS
    step = RAMP_NS / RAMP_STEPS
    while t + step <= SETTLE_NS + 1e-9:
        t += step
        pts.append(f"{t:.2f}n {{{level}}}")
    return pts


def supply():
    """The benches' supplies: VDD's ideal source (through rsupply and lsupply, benches/supply.inc) and VLOGIC's."""
    return ("* the bench supplies, ramped at power-up from 0 V, the zero state the transient starts from (see ramp_points)\n"
            "Vsrc vsrc 0 pwl(" + " ".join(ramp_points("vdd")) + ")\n"
            "Vlogic VLOGIC 0 pwl(" + " ".join(ramp_points("vlogic")) + ")\n")


def bounce_supply():
    """The supply source of the bounce bench: the benches' power-up ramp, then in each case's two switch reads a step of
    pol * bounce_v * bon with bounce_edge edges, starting at the offset of its position (parameters o<pos>f for the
    falling-Q switch, o<pos>r for the rising one, taken from the unbounced run) and ending at the clock's fall."""
    pts = ramp_points("vdd")
    for case, (pos, pol) in enumerate(BOUNCE_CASES, 1):
        for k, off in zip(bounce_switch_cycles(case), (f"o{pos}f", f"o{pos}r")):
            ta = f"t0+{k}*tper"
            lvl = f"vdd+({pol})*bounce_v*bon"
            pts += [f"{{{ta}+{off}}} {{vdd}}", f"{{{ta}+{off}+bounce_edge}} {{{lvl}}}",
                    f"{{{ta}+thi}} {{{lvl}}}", f"{{{ta}+thi+bounce_edge}} {{vdd}}"]
    return ("Vsrc vsrc 0 pwl(" + " ".join(pts) + ")\n"
            "Vlogic VLOGIC 0 pwl(" + " ".join(ramp_points("vlogic")) + ")")


def seq_write():
    """One column (bit 0), row 15: write 1 (from the power-up state), 0 over 1, then 1 over 0."""
    return [("N", 0, 0), ("W", 15, checkerboard(15)), ("W", 15, checkerboard(14)), ("W", 15, checkerboard(15)),
            ("N", 0, 0)]


SEQUENCES = {"bounce": seq_bounce, "write": seq_write, "macro": seq_macro, "access": seq_access, "energy": seq_energy, "leakage": seq_leakage,
             "mismatch": seq_mismatch}


def levels(seq):
    """Per cycle, the logic level of every input pin (before buffering)."""
    out = []
    for op, row, word in seq:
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


def clock_points(seq):
    pts = ["0 0"]
    for k, (op, _, _) in enumerate(seq):
        if op == "stop":
            break
        rise = f"t0+{k}*tper"
        fall = f"t0+{k}*tper+thi"
        pts += [f"{{{rise}}} 0", f"{{{rise}+tedge}} {{vlogic}}", f"{{{fall}}} {{vlogic}}", f"{{{fall}+tedge}} 0"]
    return " ".join(pts)


# pins each bench drives: the one-column benches leave out the address and data pins they don't use
PINS = {"write": ["RE", "WE", "A0", "D0"], "mismatch": ["RE", "WE", "A0", "D0"]}


def stimulus(name):
    seq = SEQUENCES[name]()
    lv = levels(seq)
    # inputs of cycle k change th after the fall of cycle k-1
    def change(k):
        return f"t0+{k - 1}*tper+thi+th"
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
    if name == "bounce":
        lines.append("* the bench supplies, VDD's source with its bounce steps (see bounce_supply)")
        lines.append(bounce_supply())
    else:
        lines.append(supply().rstrip("\n"))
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
