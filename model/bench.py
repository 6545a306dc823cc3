#!/usr/bin/env python3
"""The `model` bench: the real-number model against the whole macro's transistors, at one corner.

    python3 model/bench.py                   # as signoff's command bench ($SIGNOFF_* set; works in $SIGNOFF_DIR)
    python3 model/bench.py --logs MODEL.log TRANSISTOR.log PARAMS   # the figures from runs already made (tests)

1. Characterises the corner (model/characterise.py: the periphery and one loaded extracted column) into
   $SIGNOFF_DIR/model.params.
2. Runs the model (model/linebuffer.sv under model/replay_tb.sv, Icarus) on the `access` sequence
   (benches/gen_stimulus.py) with the benches' cycle (benches/cycle.inc).
3. Runs benches/access.sp, the same sequence, on the whole macro's transistors (every column extracted), assembled
   with the corner's header and cells as characterise.py assembles its decks.
4. Prints, as 'name = number': access_error_pct, the worst over both switch directions of |model - transistors| /
   transistors, where each direction's figure is the worst clock 50% to Q 50% over the bits of the two switch
   reads (cycles 6 and 8) that move that way; each side's access times; the model's energies (switch read, hold
   read, write, no-op) and standby current; and the parameters.

Exit 1 on any failed simulation, a violation flagged by the model, or a missing or garbled record.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterise as ch  # noqa: E402
import gen_stimulus as stim  # noqa: E402
from measure_common import MISSING, MeasureError, bit, expected_reads, one, parse, table  # noqa: E402
from measure_macro import ACCESS_SWITCHES  # noqa: E402

SEQ = "access"
SWITCH_READ, HOLD_READ, WRITE = 6, 5, 3    # access sequence: R14 after R15 (all 16 bits switch), R15 again, W14 after W15


def seq_file_text(seq):
    lines = [f"# the '{SEQ}' sequence of benches/gen_stimulus.py, written by model/bench.py", "# OP ROW WORDHEX"]
    for op, row, word in seq:
        if op not in ("N", "W", "R"):
            raise ch.CharError(f"the model replays N, W and R cycles only, not {op!r}")
        lines.append(f"{op} {row} {word:04x}")
    return "\n".join(lines) + "\n"


def by_direction(seq, raw, cycles=ACCESS_SWITCHES):
    """{'rise': worst clock-to-Q (s), 'fall': ...} over the bits that the reads in `cycles` switch, by Q's new value."""
    clk, cross = table(raw, "clk", 1), table(raw, "qx", 2)
    reads = expected_reads(seq)
    worst = {}
    for k in cycles:
        if k not in reads or reads[k][2] is None:
            raise MeasureError(f"cycle {k} is not a switch read of the sequence")
        if k not in clk:
            raise MeasureError(f"no clock record for cycle {k}")
        _, word, prev = reads[k]
        for b in range(stim.BITS):
            if bit(word, b) == bit(prev, b):
                continue
            if (k, b) not in cross:
                raise MeasureError(f"no crossing record of Q{b} in cycle {k}")
            t = cross[(k, b)]
            if 0 <= t <= clk[k]:
                raise MeasureError(f"Q{b} crossed before the clock in cycle {k}")
            # a Q that never switched is an edge that never came: MISSING, which fails the agreement, not the run
            d = "rise" if bit(word, b) else "fall"
            worst[d] = max(worst.get(d, 0.0), t - clk[k] if t >= 0 else MISSING * 1e-9)
    for d in ("rise", "fall"):
        if d not in worst:
            raise MeasureError(f"the switch reads move no Q bit to {d}")
    return worst


def error_pct(model, transistors):
    """Worst over both directions of |model - transistors| / transistors, in percent."""
    return max(abs(model[d] - transistors[d]) / transistors[d] for d in ("rise", "fall")) * 100.0


def model_figures(seq, model_raw, tr_raw, params):
    m = by_direction(seq, model_raw)
    t = by_direction(seq, tr_raw)
    if one(model_raw, "violations") != 0:
        raise MeasureError(f"the model flagged {one(model_raw, 'violations'):.0f} violations on the sequence")
    e = table(model_raw, "e", 1)
    for k in (SWITCH_READ, HOLD_READ, WRITE):
        if k not in e:
            raise MeasureError(f"no model energy record for cycle {k}")
    figs = {
        "access_error_pct": error_pct(m, t),
        "model_clk_to_q_ns": max(m.values()) * 1e9,
        "model_clk_to_q_rise_ns": m["rise"] * 1e9,
        "model_clk_to_q_fall_ns": m["fall"] * 1e9,
        "transistor_clk_to_q_rise_ns": t["rise"] * 1e9,
        "transistor_clk_to_q_fall_ns": t["fall"] * 1e9,
        "model_switch_read_pj": e[SWITCH_READ],
        "model_hold_read_pj": e[HOLD_READ],
        "model_write_pj": e[WRITE],
        "model_nop_pj": params["e_nop_pj"],
        "model_standby_ua": params["p_leak_uw"] / params["vdd_v"],
    }
    for key in ch.PARAM_ORDER:
        figs[f"param_{key}"] = params[key]
    return figs


def read_params(path):
    p = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0] in p:
            raise MeasureError(f"{path} line {n}: not one 'name value' pair, or a name given twice")
        try:
            p[parts[0]] = float(parts[1])
        except ValueError:
            raise MeasureError(f"{path} line {n}: not a number")
    missing = [k for k in ch.PARAM_ORDER if k not in p]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return p


def build_replay(workdir):
    """The model under model/replay_tb.sv, compiled by Icarus into workdir; returns the vvp file."""
    vvp = Path(workdir) / "replay.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/linebuffer.sv"),
                            str(ROOT / "model/replay_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise ch.CharError(f"iverilog failed: {(build.stdout + build.stderr).strip()}")
    return vvp


def replay(vvp, params, seq_path, cycle, log):
    """One replay of a sequence file with the benches' cycle; writes and returns the log's text."""
    args = ["vvp", "-n", str(vvp), f"+params={params}", f"+seq={seq_path}"]
    args += [f"+{k}_ns={cycle[k] * 1e9:.6g}" for k in ("t0", "tper", "thi", "th")]
    with open(log, "w") as f:
        proc = subprocess.run(args, stdout=f, stderr=subprocess.STDOUT, cwd=Path(log).parent)
    text = Path(log).read_text()
    # an older vvp may exit 0 after $fatal: the closing record must be there too
    if proc.returncode != 0 or "@violations" not in text:
        tail = "\n".join(text.strip().splitlines()[-3:])
        raise ch.CharError(f"the model's run on {Path(seq_path).name} failed (exit {proc.returncode}): {tail}")
    return text


def run_model(workdir, params, seq, cycle):
    """The model on the sequence in Icarus; returns the log's text."""
    workdir = Path(workdir)
    seq_path = workdir / f"{SEQ}.seq"
    seq_path.write_text(seq_file_text(seq))
    return replay(build_replay(workdir), params, seq_path, cycle, workdir / "model.log")


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "--logs":
            params = read_params(argv[4])
            figs = model_figures(stim.SEQUENCES[SEQ](), parse(Path(argv[2]).read_text()),
                                 parse(Path(argv[3]).read_text()), params)
        elif len(argv) == 1:
            env = {k: os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")}
            missing = [k for k, v in env.items() if not v]
            if missing:
                raise ch.CharError(f"not in a signoff command bench: {', '.join(missing)} not set")
            work = Path(env["SIGNOFF_DIR"])
            cycle = ch.cycle_params()
            p, _, _ = ch.characterise(work, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
            params_path = work / "model.params"
            params_path.write_text(ch.params_text(p, env["SIGNOFF_CORNER"]))
            seq = stim.SEQUENCES[SEQ]()
            model_log = run_model(work, params_path, seq, cycle)
            tr_log = ch.run_deck(ch.assemble(ROOT / "benches" / f"{SEQ}.sp", env["SIGNOFF_HEADER"],
                                             env["SIGNOFF_NETLIST"]), work, "transistors")
            figs = model_figures(seq, parse(model_log), parse(tr_log), read_params(params_path))
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (ch.CharError, MeasureError, OSError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
