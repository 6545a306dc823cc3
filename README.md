# solidread-linebuffer

A 16-word by 16-bit SRAM macro on IHP SG13G2 (`sg13_lv` devices, 1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C)
that holds one pixel row between the column ADCs and the image signal processor of a CMOS image sensor. Its read
has no bitline precharge: each column's cross-coupled PMOS pull-ups, fed by a virtual-VDD PMOS while the read is
enabled, regenerate a differential read bitline pair that a decoupled 10T cell's NMOS read stack starts
("High Performance Memory Read Using Cross-Coupled Pull-up Circuitry", Blomster and Delgado-Frias, sections II
and III). A replica column, reset to the opposite state every cycle so that each access is a full switch, ends
the self-timed read. Everything is transistor level, designed here on the kit under `PDK_ROOT`.

Status: first cut of the whole circuit in transistors, schematic with estimated wire loads. Not drawn, not
characterised into a model, no datasheet yet; those and every unmet figure are listed in `signoff/pending`.
The whole `signoff run` ends `SIGNOFF OPEN`: not signed off (see the results).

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
| `column` | `cells/column.spice` | 16 `bitcell` + `ccpc`, estimated bitline wire loads |
| `decoder` | `cells/decoder.spice` | NAND2 predecode, NOR3 + two inverters per line; RDL: the same path without address |
| `wdriver` | `cells/wdriver.spice` | two tri-state inverters on WBL/WBLB, enabled by WRITE |
| `replica` | `cells/replica.spice` | 16 fixed-0 cells, ccpc enabled by RDL or RSTR, reset NMOS, designed lag, Schmitt DET stage |
| `timing` | `cells/timing.spice` | clock buffer, READB, WRITE/WRITEB, RSTR, DONE latch |
| `linebuffer` | `cells/linebuffer.spice`, typed out by `cells/gen_linebuffer.py` | the top with wordline and strobe wire loads |

Ports of the top: `CLK RE WE A0..A3 D0..D15 Q0..Q15 VDD VSS`, as in the plan. Inputs are held still through
the high phase and change a hold time after the clock's fall (1 ns in the benches); RE and WE high together is a
write. Estimated wire loads: 0.2 fF per um of Metal2, with a 10T cell pitch of 3.0 um by 2.4 um (an estimate until
the column is drawn).

## Results

Every figure below is from the schematic with estimated wire loads (no drawn column yet). Run **R** is
`signoff run signoff/linebuffer.toml` inside `.ci/run` on a clean clone of commit `29f5ad6`, with an empty HOME,
on 2026-12-25: verdict `SIGNOFF OPEN` (everything that failed is in `signoff/pending`), 2858 s on 8 cores. The
table is typed out by `scripts/results_table.py` from that run's `values.csv` (each cell the worst over the
corner's samples; '-' where the specification sets no run at that corner). Not met: `bounce_growth` at ss_cold
and fs_cold, `standby_leakage` at ff_hot, the stretch row `hold_energy_ratio`; `model_agreement` is not built.

| row | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | from | run |
|---|---|---|---|---|---|---|---|---|
| function_tt | <= 0 bits | 0 | - | - | - | - | schematic | R |
| function | <= 0 bits | 0 | 0 | 0 | 0 | 0 | schematic | R |
| read_access | <= 3.5 ns | 1.294 | 2.125 | 0.9225 | 1.69 | 1.651 | schematic | R |
| write_time | <= 1.5 ns | 0.1009 | 0.1639 | 0.0717 | 0.1402 | 0.1239 | schematic | R |
| mismatch_read | <= 0 bits | 0 | - | - | - | - | schematic | R |
| mismatch_flips | <= 0 bits | 0 | - | - | - | - | schematic | R |
| mismatch_delay | <= 1.5 ns | 0.4399 | - | - | - | - | schematic | R |
| bounce_read | <= 0 bits | 0 | 0 | 0 | 0 | 0 | schematic | R |
| bounce_growth | <= 35 % | 24.58 | 48.16 | 13.4 | 31.61 | 38.45 | schematic | R |
| read_energy | <= 3 pJ | 1.834 | - | - | - | - | schematic | R |
| standby_leakage | <= 1.2 uA | - | - | 1.269 | - | - | schematic | R |
| model_agreement | <= 10 % | not measured |  |  |  |  | - | R |
| hold_energy_ratio | <= 0.3 (stretch) | 0.4504 | - | - | - | - | schematic | R |
| read_access_slow | <= 2.5 ns (stretch) | - | 2.125 | - | - | - | schematic | R |

Other figures of run R, read from each bench's post log: mismatch at tt, 50 samples: read margin (RDL's fall
after the rising line's 0.9 VDD) at least 0.683 ns, rising line at RDL's fall at least 98.40% of VDD, replica lines
within 0.0033% of their reset rails before every rise. macro: unselected write wordlines at most 30 mV (ff_hot).
access: pairs within 2.1 mV of the rails before each measured switch. bounce, worst case at every corner the step
down at the clock edge: ss_cold 3.143 ns against 2.121 ns unbounced, fs_cold 2.281 against 1.648 ns, no read error
at any corner. energy at tt: switch read 1.834 pJ (1.660 pJ in the high phase, 0.174 pJ in the low phase), hold
read 0.826 pJ. leakage at ff_hot: idle pairs within 2.43 mV of the rails. Mismatch at the other corners was run
only by hand, 2 samples each, on an earlier commit with the previous ccpc header (TVV 1.0 um): margin 0.45 ns
(ff_hot) to 1.31 ns (ss_cold), no error.

## Benches

Plain ngspice decks in `benches/`, one a figure group of the lock. VDD comes from an ideal source, ramped over
3 ns, through the bench supply's `rsupply` and `lsupply` (`benches/supply.inc`); every transient starts from the
zero state, where every source is at 0 V, and ngspice integrates with the trapezoidal rule (gear stopped runs where
the replica's Schmitt stage snaps: `doc/design_notes.md`); clock, address, data and enables come from 100 ps PWL
sources through kit `sg13g2_buf_2` cells on the bench supply `vlogic`, changing 1 ns after the clock's fall; each
Q drives a kit `sg13g2_dfrbpq_1` D pin and 10 fF. The clock period is 10 ns with a 5 ns high phase. Each deck
prints raw lines (`@tag ...`) that `benches/measure.py` turns into the figures.

| bench | runs | figures (and the review runs it shows) |
|---|---|---|
| `macro` | whole macro: checkerboard into all 16 rows (row 15 last), read all (row 0 first), then the inverse | `bit_errors` (Q sampled 3.5 ns after each rise, within 10% of its rail); `wwl_peak_v` (R3) |
| `access` | whole macro: rows 15 and 14 opposite; read 15, 15, 14, 14, 15 | `clk_to_q_ns`, worst of both switch directions over 16 bits; `pair_from_rails_mv` (R5) |
| `write` | one column through its wdriver, WWL from the decoder's line driver, equal loads for the rest | `wwl_to_flip_ns`, worst of 0 over 1 and 1 over 0 |
| `mismatch` | timing, decoder lines, replica and one column with mismatch in every device, both switch directions | `read_errors`, `flips`, `rwl_to_cross_ns`; `read_margin_ns`, `rising_at_rdl_fall_pct` (R1), `replica_reset_worst_pct` (R4) |
| `bounce` | the access pattern unbounced, then six cases of a 120 mV step (clock edge, RWL 50%, mid-fight; down and up) | `read_errors`, `growth_pct` (R6) |
| `energy` | whole macro, whole cycles: 8 checkerboard switch reads, then 8 hold reads at stride 2 | `switch_read_pj`, `hold_to_switch`; high- and low-phase parts (R7) |
| `leakage` | whole macro after writes and reads, clock stopped, 50 us idle, mean current over the last 10 us | `standby_ua`; `idle_pair_from_rails_mv` (R2) |

The `model` bench (the real-number model against the transistors) is not built yet.

## Set-up and use

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Python 3 and the
sign-off command `signoff`, which is the project's sign-off: its last line is the verdict, and only
`SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`).

On a fresh machine, two commands do all the set-up:

```
make macro        # the main job: builds the netlists and runs the whole macro at tt, printing its results
make test         # the project's own tests (installs pytest where it is missing)
```

`.ci/run` installs what it uses, builds, runs `make test`, runs `signoff run` on every configuration in
`signoff/`, prints each bench's run times and prints `signoff/pending`.

## Files

- `cells/`: the circuits (xschem leaf cells and hand-written SPICE subcircuits; the top is generated).
- `benches/`: plain ngspice decks, one a figure group of the lock; `benches/stim/*.inc` are typed out by
  `benches/gen_stimulus.py`; `benches/measure.py` turns each deck's raw lines into its figures.
- `signoff/`: `linebuffer.toml` (the project's configuration), the locked `linebuffer.limits.toml` and
  `corners.toml` (copies, unchanged), and `pending`.
- `doc/design_review.rst`: the review findings and how each is shown mended; `doc/design_notes.md`: each design
  failure met, with its cause and fix.
- `tests/`: tests of the project's own measurement scripts; `tests/cases/` holds their inputs.
