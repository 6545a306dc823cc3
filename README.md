# solidread-linebuffer

A 16-word by 16-bit SRAM macro on IHP SG13G2 (`sg13_lv` devices, 1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C)
that holds one pixel row between the column ADCs and the image signal processor of a CMOS image sensor. Its read
has no bitline precharge: each column's cross-coupled PMOS pull-ups, fed by a virtual-VDD PMOS while the read is
enabled, regenerate a differential read bitline pair that a decoupled 10T cell's NMOS read stack starts
("High Performance Memory Read Using Cross-Coupled Pull-up Circuitry", Blomster and Delgado-Frias, sections II
and III). A replica column, reset to the opposite state every cycle so that each access is a full switch, ends
the self-timed read. Everything is transistor level, designed here on the kit under `PDK_ROOT`.

Status: the whole circuit in transistors with the column drawn in Magic Tcl, DRC-clean, matched by LVS and
simulated from its extraction in every bench; mismatch at all five corners; a real-number SystemVerilog model
characterised from block runs at every corner and held against the whole macro's transistors; a datasheet
(`doc/datasheet.md`). Every unmet figure is listed in `signoff/pending`. `signoff run signoff/column.toml` ends
`SIGNOFF PASS`; `signoff run signoff/linebuffer.toml` ends `SIGNOFF OPEN`: not signed off (see the results).

## Block diagram

```
 CLK RE WE ──►┌───────────────────────────────┐ READB, WRITE, WRITEB, RSTR
              │ timing: clock buffer,         ├──────────────────────────┐
              │ READ = CLK·RE·/WE·/DONE,      │◄── DET ───────────┐      │
              │ WRITE = CLK·WE, RSTR = /CLK,  │                   │      │
              │ DONE latch: set DET, clr RSTR │                   │      │
              └───────────────────────────────┘                   │      │
 A[3:0] ──►┌────────────────────────┐ RWL[15:0], WWL[15:0], RDL   │      │
           │ decoder: NAND2 predec, ├──────┬─────── … ───────┬────┤      │
           │ NOR3 + 2 inv per line; │  ┌───┴───┐        ┌────┴────┴─┐    │
           │ RDL: same path, no     │  │column0│  …x16  │ replica   │    │
           │ address (read enable)  │  │16 cell│        │ 17th col, │    │
           └────────────────────────┘  │+ ccpc │        │ far end   │    │
                                       └─┬───┬─┘        └───────────┘    │
                                   Q[i]◄─┘   │ WBL/WBLB                  │
                                       ┌─────┴──────┐ x16                │
                           D[i] ──────►│ wdriver    │◄───── WRITE ───────┘
                                       └────────────┘
```

| block | file | what it is |
|---|---|---|
| `bitcell` | `cells/bitcell.sch` (xschem leaf) | 10T: 6T core written through WBL/WBLB only; QB-gated read stack on RBL, Q-gated on RBLB |
| `ccpc` | `cells/ccpc.sch` (xschem leaf) | INV_R, TVV, cross-coupled TP1/TP2, keeper (long PMOS, NMOS cross pair with footer), output inverters |
| `column` | `cells/column.spice`, drawn by `layout/column.tcl` | 16 `bitcell` + `ccpc`; every bench simulates its extraction |
| `decoder` | `cells/decoder.spice` | NAND2 predecode, NOR3 + two inverters per line; RDL: the same path without address |
| `wdriver` | `cells/wdriver.spice` | two tri-state inverters on WBL/WBLB, enabled by WRITE |
| `replica` | `cells/replica.spice` | 16 fixed-0 cells, ccpc enabled by RDL or RSTR, reset NMOS, designed lag, Schmitt DET stage |
| `timing` | `cells/timing.spice` | clock buffer, READB, WRITE/WRITEB, RSTR, DONE latch |
| `linebuffer` | `cells/linebuffer.spice`, typed out by `cells/gen_linebuffer.py` | the top, with the wire loads that lie outside the drawn columns |

Ports of the top: `CLK RE WE A0..A3 D0..D15 Q0..Q15 VDD VSS`, as in the plan. Inputs are held still through
the high phase and change a hold time after the clock's fall (1 ns in the benches); RE and WE high together is a
write. Every bench runs the macro at its shortest period, 9.5 ns: a 6 ns high phase (READ ends at most
4.73 ns after the clock's rise at ss_cold over 50 mismatch samples, and 4.74 ns at ss, 85 C, 1.08 V) and a
3.5 ns low phase (the replica resets within 10% of its rails in 2.8 ns at ss_cold and 3.5 ns at ss, 85 C, 1.08 V:
`make lowtime` and `make crossings`, doc/runs/); inputs change 1 ns after the clock's fall and need at most 0.2 ns
of setup. `benches/cycle.inc` holds these times.

## The drawn column

`layout/column.tcl` (`make layout`, Magic in batch) draws the 10T cell once, places sixteen as a unit array with
rows mirrored in pairs (a substrate tie and an n-well tie in every row pair), draws the `ccpc` with its output
inverters below row 0, wires them (bitlines on Metal2, wordlines on Metal3 strapped to the gates) and labels every
port on metal; RBL and RBLB are mirror images. It writes `build/layout/`, never the repository.
`doc/column_layout.png` (`make plot`) shows it.

![the drawn column](doc/column_layout.png)

Measured from the drawing (`signoff run signoff/column.toml`, runs F and H below, and `signoff extract`): cell pitch
5.10 um by 2.59 um (the estimate was 3.0 by 2.4 um), column 5.10 um by 48.56 um on pitch, drawn extent 5.50 um by
48.92 um, `column.area_um2` 269.06 um2; extracted wiring (capacitance only, every coupling counted as to ground)
RBL 15.74 fF and RBLB 15.72 fF (0.2% apart), WBL 9.61 fF, WBLB 9.74 fF, a column's segment of RWL 1.94 fF, of WWL
3.28 fF and of RDL 3.76 fF, and 2.72 fF on the ccpc's INV_R output (RDLB) besides the TVV and footer gates.
`signoff/column.toml` judges the drawing: zero errors in the kit's KLayout DRC deck, an LVS match (173 devices,
38 ports), the extraction, and one row on the extracted column alone (`colread`: RWL 50% to the pair's crossing,
both switch directions, at most 1.5 ns at every corner).

The project's own script `layout/rules.py` (`make rules`, in CI) measures two kit rules on the column's GDS:
the farthest point of an N+ area outside NWell from a substrate tie (LU.b) is 1.985 um (limit 20 um); no
line on Metal1 is wider than 0.3 um and none on Metal2 to Metal5 wider than 0.39 um, and there is no TopMetal2,
so the wide-metal spacing rules have nothing to measure on this column (the logs of runs F and H).

## The model

`model/linebuffer.sv` is a real-number SystemVerilog model with the macro's pins (`CLK RE WE A[3:0] D[15:0]
Q[15:0]`). It keeps the words, each column's read-pair state (the last bit read on it; unknown after power-up, and
an unknown pair is a switch) and each column's write-bitline level, and reads like the equations:

    t_access = t_clk_rwl + (switch ? t_rwl_q_rise | t_rwl_q_fall : t_rwl_q_hold)
    E_read   = rises * e_switch_rise + falls * e_switch_fall + e_read_periphery
    E_write  = toggled_bits * e_write_bit + e_write_periphery
    E_nop    = e_nop;   E_idle = p_leak * t_idle (clock stopped beyond the cycle)

A hold bit's Q makes no edge. RE and WE high together is a write (a warning line); an X on a pin, an input moving
between its setup before the rise and its hold after the fall, or a high or low phase shorter than the
datasheet's is flagged (`linebuffer: VIOLATION ...`) and makes what it may have spoilt X. The parameters are read
from a file (`+params=PATH`), one set a corner, written by `model/characterise.py` from two block decks run through
the corner's header and netlist: `model/decks/periphery.sp` (timing, the whole decoder and the replica, the 16
columns stood in for by their gate and wire loads: t_clk_rwl, the periphery's whole-cycle energies and idle
current) and `model/decks/column.sp` (one loaded extracted column on `benches/onecol.inc`, the column and its write
driver on their own supply branch: RWL to Q for a switch each way, Q's excursion in a hold read, the column's
whole-cycle energies and idle current).

The `model` bench (`model/bench.py`, signoff's command bench, every corner) characterises the corner, runs the
model on the `access` sequence in Icarus (`model/replay_tb.sv`), runs `benches/access.sp` on the whole macro's
transistors, and prints `access_error_pct` (the worse of the two switch directions of |model - transistors| /
transistors), the model's access times and energies, and its parameters. `model_agreement` holds it to 10%. The
project's own row `model_read_access` holds the model's clock to Q at ss_cold to the specification's 3.5 ns: a slip
in a block that the characterisation also runs moves the model with the transistors, so the agreement can't see it
(design review R14); the planted fault `rwl_driver_long_channel` (the read wordline driver's PMOS at L 2.5 um) is
caught there. `make model-test` (in `make test`) runs `model/tb_linebuffer.sv`, a self-checking testbench on a
hand-typed parameter file: the checkerboard, its inverse and random words at random addresses with a fixed seed,
every Q against a reference memory and its timing against the parameters, the energy sum, no X on Q after the
first read, and each flagged case planted once. `make model-records` (`model/records.py`) writes the records too
long for CI from the model, with the parameters of a sign-off run: every address pair and data pattern, a sensor
line with long idle, and the 64-row option's estimate (`doc/runs/model_records.txt`).

## Results

Run **H** is `.ci/run` on a clean clone of commit `47862d0`, with an empty HOME, on 2026-12-25: it exited 0 after
48 minutes on 8 cores; `signoff run signoff/linebuffer.toml` ends `SIGNOFF OPEN` (everything that failed is in
`signoff/pending`; both planted circuit faults caught) and `signoff run signoff/column.toml` ends `SIGNOFF PASS`
(the layout fault caught); the simulations took 306 core-minutes in all (`scripts/bench_times.py`, printed by CI).
Every bench of `linebuffer.toml` simulates the drawn column's extraction, with the replica, the decoder, the write
drivers and the timing block as schematics ('extracted column' below; signoff's own `values.csv` calls such a run
'schematic', since the replica's bitcells are). The table is typed out by `scripts/results_table.py` from run H's
`values.csv` (each cell the worst over the corner's samples; '-' where the specification sets no run at that
corner). `model_agreement` compares the model with the whole macro's transistors (extracted column). Not met:
`bounce_growth` at ss_cold and fs_cold, `bounce_read` at ss_cold, the stretch rows `hold_energy_ratio` and
`read_access_slow`. Every transistor figure of run H equals run F's (commit 0c30f0c) to the digits shown: the
circuits did not change between them; `leakage` now runs on the 9.5 ns cycle, and its figure is unchanged. Run
**I**, `.ci/run` on a clean clone of commit `7b39aaf` (after one refactor of the model bench's replay, and the
documents), exited 0 after 43 minutes with the same verdicts and every figure of `values.csv` and of the model bench
equal to run H's; its simulations took 270 core-minutes, with the same time points as run H's 306.

| row | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | from | run |
|---|---|---|---|---|---|---|---|---|
| function_tt | <= 0 bits | 0 | - | - | - | - | extracted column | H |
| function | <= 0 bits | 0 | 0 | 0 | 0 | 0 | extracted column | H |
| read_access | <= 3.5 ns | 1.618 | 2.645 | 1.165 | 2.121 | 2.054 | extracted column | H |
| write_time | <= 1.5 ns | 0.2011 | 0.3244 | 0.1361 | 0.2751 | 0.2456 | extracted column | H |
| mismatch_read | <= 0 bits | 0 | 0 | 0 | 0 | 0 | extracted column | H |
| mismatch_flips | <= 0 bits | 0 | 0 | 0 | 0 | 0 | extracted column | H |
| mismatch_delay | <= 1.5 ns | 0.6082 | 1.032 | 0.4538 | 0.8672 | 0.7366 | extracted column | H |
| bounce_read | <= 0 bits | 0 | 48 | 0 | 0 | 0 | extracted column | H |
| bounce_growth | <= 35 % | 26.44 | 51.95 | 15.26 | 33.48 | 41.18 | extracted column | H |
| read_energy | <= 3 pJ | 2.364 | - | - | - | - | extracted column | H |
| standby_leakage | <= 1.2 uA | - | - | 1.176 | - | - | extracted column | H |
| model_agreement | <= 10 % | 0.8466 | 0.6157 | 1.905 | 0.8582 | 0.8518 | model against extracted column | H |
| hold_energy_ratio | <= 0.3 (stretch) | 0.4496 | - | - | - | - | extracted column | H |
| read_access_slow | <= 2.5 ns (stretch) | - | 2.645 | - | - | - | extracted column | H |

The project's own rows, run H: `read_margin_nominal` (linebuffer.toml; RDL's fall after the rising line's
0.9 VDD, nominal `mismatch` at fs_cold, at least 0 ns) 1.360 ns; `model_read_access` (linebuffer.toml; the model's
clock to Q at ss_cold, at most 3.5 ns) 2.654 ns; `rwl_to_cross` (column.toml; the extracted column alone, at most
1.5 ns) 0.494 ns (tt), 0.821 (ss_cold), 0.375 (ff_hot), 0.707 (sf_hot), 0.599 (fs_cold).

The model bench, run H (model against the whole macro's transistors on the `access` sequence; clock 50% to Q 50%,
worst switch read, ns, Q rising / falling): tt 0.851 / 1.632 against 0.844 / 1.618; ss_cold 1.389 / 2.654 against
1.381 / 2.645; ff_hot 0.626 / 1.162 against 0.614 / 1.166; sf_hot 1.121 / 2.139 against 1.116 / 2.121; fs_cold
1.070 / 2.037 against 1.062 / 2.055. The model's switch read at tt 2.424 pJ and hold read 1.147 pJ (the `energy`
bench on the transistors: 2.364 and 1.063 pJ); its standby at ff_hot 0.963 uA (the `leakage` bench: 1.176 uA after
the adverse pattern; the model's idle current comes from 20 us idles of the block decks, with no data pattern). The
planted faults in run H: `det_from_falling_line` fails `read_margin_nominal`, `rwl_driver_long_channel` fails
`model_read_access` (the faults check passed, 2 of 2).

Other figures of run H, read from each bench's post log: mismatch, 50 samples at each corner at the 3.5 ns
low phase: read margin (RDL's fall after the rising line's 0.9 VDD) at least 0.661 ns (ff_hot), rising line at
RDL's fall at least 97.38% of VDD, replica lines within 2.32% of their reset rails before every rise (ss_cold),
READ's end 4.11 to 4.73 ns after the clock at ss_cold and 2.06 to 2.28 ns at ff_hot. macro: unselected write
wordlines at most 21.9 mV (ff_hot). access: pairs within 4.9 mV of the rails before each measured switch (ff_hot).
bounce, worst case at every corner the step down at the clock edge: ss_cold 4.016 ns against 2.643 ns unbounced,
fs_cold 2.893 against 2.049 ns; the 48 read errors at ss_cold are the bits whose Q falls in the down-stepped
switch reads, still above 10% of VDD at the 3.5 ns sample. energy at tt: switch read 2.364 pJ (2.161 pJ in the
high phase, 0.203 pJ in the low phase), hold read 1.063 pJ. leakage at ff_hot: 1.176 uA after the adverse
pattern, 1.116 uA after the checkerboard, idle pairs within 2.54 and 1.70 mV of the rails. write: 0.136 ns
(ff_hot) to 0.324 ns (ss_cold). The crossings outside CI (doc/runs/crossings.txt, commit 0c30f0c): every row met at
ss at -40 C and 1.32 V, ss at 85 C and 1.08 V, ff at 85 C and 1.08 V, and with the passives' corners swapped. The
model's long records (doc/runs/model_records.txt, `make model-records` on run H's parameters): every address pair
and data pattern read right in the model, and the worst read at each corner equals the model bench's clock to Q
(the model has no term for the address).

## Benches

Plain ngspice decks in `benches/`, one a figure group of the lock. VDD comes from an ideal source, ramped over
3 ns, through the bench supply's `rsupply` and `lsupply` (`benches/supply.inc`); every transient starts from the
zero state, where every source is at 0 V, and ngspice integrates with the trapezoidal rule and KLU (gear stopped
runs where the replica's Schmitt stage snaps: `doc/design_notes.md`); clock, address, data and enables come from
100 ps PWL sources through kit `sg13g2_buf_2` cells on the bench supply `vlogic`, changing 1 ns after the clock's
fall; each Q drives a kit `sg13g2_dfrbpq_1` D pin and 10 fF. The clock period is 9.5 ns with a 6 ns high phase
(`benches/cycle.inc`). Each deck prints raw lines (`@tag ...`) that `benches/measure.py` turns into the figures,
and its time points and iterations (`rusage`), which CI sums (`scripts/bench_times.py`).

| bench | runs | figures (and the review runs it shows) |
|---|---|---|
| `macro` | whole macro: checkerboard into all 16 rows (row 15 last), read all (row 0 first), then the inverse | `bit_errors` (Q sampled 3.5 ns after each rise, within 10% of its rail); `wwl_peak_v` (R3) |
| `access` | whole macro: rows 15 and 14 opposite; read 15, 15, 14, 14, 15 | `clk_to_q_ns`, worst of both switch directions over 16 bits; `pair_from_rails_mv` (R5) |
| `write` | one column through its wdriver, WWL from the decoder's line driver, equal loads for the rest | `wwl_to_flip_ns`, worst of 0 over 1 and 1 over 0 |
| `mismatch` | timing, decoder lines, replica and one column with mismatch in every device, both switch directions, at the 3.5 ns minimum low phase | `read_errors`, `flips`, `rwl_to_cross_ns`; `read_margin_ns`, `rising_at_rdl_fall_pct` (R1), `replica_reset_worst_pct` (R4), `read_end_ns` (R12) |
| `bounce` | the access pattern unbounced, then six cases of a 120 mV step (clock edge, RWL 50%, mid-fight; down and up), two switch reads each | `read_errors`, `growth_pct` (R6) |
| `energy` | whole macro, whole cycles: 8 checkerboard switch reads, then 8 hold reads at stride 2 | `switch_read_pj`, `hold_to_switch`; high- and low-phase parts (R7) |
| `leakage` | whole macro after writes and reads, clock stopped, 50 us idle, mean current over the last 10 us, for the checkerboard and for the adverse pattern (R2) | `standby_ua` (the worse); `idle_pair_from_rails_mv` (R2) |
| `model` | a command bench (`model/bench.py`): the block decks `model/decks/periphery.sp` and `column.sp`, the model on the `access` sequence in Icarus, `access.sp` on the whole macro | `access_error_pct`; the model's `model_clk_to_q_ns` (each direction too), `model_switch_read_pj`, `model_hold_read_pj`, `model_write_pj`, `model_standby_ua`, its parameters `param_*` (R14) |
| `colread` (column.toml) | the extracted column alone, kit-buffered RWL and RDL, write 15 and 14, read 15, 14, 15 | `rwl_to_cross_ns`, worse of both switch directions |

Runs outside CI, each a make target whose record is committed in `doc/runs/`: `make longhigh` (R4: one READ pulse
in a 50 us high phase at ff_hot), `make lowtime` (R4: the shortest low phase and the input setup at sf_hot, ss_cold
and fs_cold), `make crossings` (each block's shortest bench at the specification's crossings), `make model-records`
(the model's long records). `make plots` draws the datasheet's plots: `benches/wave.sp` (the mismatch sequence on
one loaded extracted column, nominal, at tt; no row names it) through `doc/plots/wave.py`, and a sign-off run's
figures through `doc/plots/corners.py`.

## Set-up and use

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic, Icarus Verilog,
Python 3 with the `klayout` and `matplotlib` modules, and the sign-off command `signoff`, which is the project's sign-off: its last line is the
verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`).

On a fresh machine, two commands do all the set-up:

```
make macro        # the main job: builds the netlists and the drawn column, runs the whole macro at tt, prints its results
make test         # the project's own tests and the model's testbench (installs pytest, klayout and matplotlib where missing)
```

`.ci/run` installs what it uses, builds, runs `make test` and `make rules`, runs `signoff run` on every
configuration in `signoff/`, prints each bench's run times with their sum in core-minutes, and prints
`signoff/pending`.

## Files

- `cells/`: the circuits (xschem leaf cells and hand-written SPICE subcircuits; the top is generated).
- `layout/`: `column.tcl` (the drawn column), `plot.py` (its picture), `rules.py` (LU.b and the wide-metal spacing).
- `benches/`: plain ngspice decks, one a figure group of the lock; `benches/stim/*.inc` are typed out by
  `benches/gen_stimulus.py`; `benches/measure.py` turns each deck's raw lines into its figures.
- `model/`: the real-number model (`linebuffer.sv`), its testbenches (`tb_linebuffer.sv`, `replay_tb.sv`), the
  characterisation (`characterise.py`, `decks/`), the model bench (`bench.py`) and the long records (`records.py`).
- `signoff/`: `linebuffer.toml` (the macro's configuration) and `column.toml` (the drawn column's), the locked
  `linebuffer.limits.toml` and `corners.toml` (copies, unchanged), `extra/` (configurations of the runs outside
  CI), and `pending`.
- `doc/datasheet.md`: the datasheet, with `doc/plots/` (the scripts of its plots) and the plots themselves.
- `doc/design_review.rst`: the review findings and how each is shown mended; `doc/design_notes.md`: each design
  failure met, with its cause and fix; `doc/runs/`: the records of the runs outside CI.
- `tests/`: tests of the project's own measurement scripts, the characterisation, the model and the plots; `tests/cases/` holds their inputs; `tests/faults/`
  the planted faults (each a patch that signoff applies to a copy).
