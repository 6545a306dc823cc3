# solidread-linebuffer

A 16-word by 16-bit SRAM macro on IHP SG13G2 (`sg13_lv` devices, 1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C)
that holds one pixel row between the column ADCs and the image signal processor of a CMOS image sensor. Its read
has no bitline precharge: each column's cross-coupled PMOS pull-ups, fed by a virtual-VDD PMOS while the read is
enabled, regenerate a differential read bitline pair that a decoupled 10T cell's NMOS read stack starts
("High Performance Memory Read Using Cross-Coupled Pull-up Circuitry", Blomster and Delgado-Frias, sections II
and III). A replica column, reset to the opposite state every cycle so that each access is a full switch, ends
the self-timed read. Everything is transistor level, designed here on the kit under `PDK_ROOT`. The sign-off is the
machine's `signoff` command: only its last line `SIGNOFF PASS` is signed off.

## Block diagram

```
 CLK RE WE ──►┌───────────────────────────────┐ READ, RSUPB, WRITE, WRITEB, RSTR
              │ timing: clock buffer,         ├──────────────────────────┐
              │ READ = CLK·RE·/WE·/DONE,      │◄── DET ───────────┐      │
              │ WRITE = CLK·WE, RSTR = /CLK,  │                   │      │
              │ RSUPB = /(CLK·(RE·/DONE + WE))│                   │      │
              │ DONE latch: set DET, clr RSTR │                   │      │
              └───────────────────────────────┘                   │      │
 A[3:0] ──►┌────────────────────────┐ RWL[15:0], WWL[15:0], RDL   │      │
           │ decoder: NAND2 predec; ├──────┬─────── … ───────┬────┤      │
           │ NAND3(A1A0, READ), NOR2│  ┌───┴───┐        ┌────┴────┴─┐    │
           │ + 2 inv per read line; │  │column0│  …x16  │ replica   │    │
           │ RDL: same, no address; │  │16 cell│        │ 17th col, │    │
           │ drivers' header/footer │  │       │        │           │    │
           │ switched by RSUPB      │  │       │        │           │    │
           └────────────────────────┘  │+ ccpc │        │ far end   │    │
                                       └─┬───┬─┘        └───────────┘    │
                                   Q[i]◄─┘   │ WBL/WBLB                  │
                                       ┌─────┴──────┐ x16                │
                           D[i] ──────►│ wdriver    │◄───── WRITE ───────┘
                                       └────────────┘
```

## Results

Run **L** is `.ci/run` on a clean clone of commit `8e5cb17`, with an empty HOME and shared/ beside it, on
2026-12-26: it exited 0 after 41.5 minutes on 8 cores (a `make lowtime` sweep ran beside it for its first 29 minutes);
`signoff run signoff/linebuffer.toml` ends `SIGNOFF OPEN` (everything that failed is in `signoff/pending`; both
planted circuit faults caught), `signoff run signoff/column.toml` and `signoff run signoff/replica.toml` end
`SIGNOFF PASS` (each layout fault caught). Run **M** is the same on a clean clone of commit `de8eb93` (the same
circuits and benches; the array's placement in one Tcl procedure, with the same drawing) held to two cores
(`taskset -c 0,1 bash .ci/run`): it exited 0 after 96.9 minutes (5,812 s) with the same figures, its `values.csv`
the same as run L's line for line, and every planted fault caught. Every bench of `linebuffer.toml` simulates the drawn column's and the
drawn replica's extractions, with the decoder, the write drivers and the timing block as schematics ('extracted
column and replica' below; signoff's own `values.csv` calls such a run 'schematic', since the leaf cells under the
drawn blocks are listed as schematics). The table is typed out by `scripts/results_table.py` from run L's
`values.csv` (each cell the worst over the corner's samples; '-' where the specification sets no run at that
corner). `read_access` is the worst switch of the `bounce` bench's access pattern, run without bounce.
`model_agreement` compares the model with the whole macro's transistors. Not met: `bounce_growth` at ss_cold (out of
reach for this read path: three recorded attempts, named in the lock), and the stretch row `hold_energy_ratio`.

| row | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | from | run |
|---|---|---|---|---|---|---|---|---|
| function_tt | <= 0 bits | 0 | - | - | - | - | extracted column and replica | L |
| function | <= 0 bits | 0 | 0 | 0 | 0 | 0 | extracted column and replica | L |
| read_access | <= 3.5 ns | 1.176 | 1.91 | 0.8488 | 1.525 | 1.505 | extracted column and replica | L |
| write_time | <= 1.5 ns | 0.1396 | 0.2186 | 0.0959 | 0.1907 | 0.1684 | extracted column and replica | L |
| mismatch_read | <= 0 bits | 0 | 0 | 0 | 0 | 0 | extracted column and replica | L |
| mismatch_flips | <= 0 bits | 0 | 0 | 0 | 0 | 0 | extracted column and replica | L |
| mismatch_delay | <= 1.5 ns | 0.3637 | 0.6337 | 0.2681 | 0.5355 | 0.4461 | extracted column and replica | L |
| bounce_read | <= 0 bits | 0 | 0 | 0 | 0 | 0 | extracted column and replica | L |
| bounce_growth | <= 35 % | 22.2 | 44.74 | 11.69 | 28.63 | 34.96 | extracted column and replica | L |
| read_energy | <= 3 pJ | 2.474 | - | - | - | - | extracted column and replica | L |
| standby_leakage | <= 1.2 uA | - | - | 1.112 | - | - | extracted column and replica | L |
| model_agreement | <= 10 % | 0.2221 | 0.3089 | 0.8533 | 0.4007 | 0.2127 | extracted column and replica | L |
| hold_energy_ratio | <= 0.3 (stretch) | 0.6295 | - | - | - | - | extracted column and replica | L |
| read_access_slow | <= 2.5 ns (stretch) | - | 1.91 | - | - | - | extracted column and replica | L |

The project's own rows, run L: `read_margin_nominal` (linebuffer.toml; RDL's fall after the column's rising line
passes 0.9 VDD, as a share of the switch's own time from RWL 50%, nominal `mismatch` at ff_hot, at least 20%, the
architecture's margin budget) 55.46%; `model_read_access` (linebuffer.toml; the model's clock to Q at ss_cold, at
most 3.5 ns) 1.916 ns; `rwl_to_cross` (column.toml; the extracted column alone, at most 1.5 ns) 0.329 ns (tt), 0.542
(ss_cold), 0.250 (ff_hot), 0.474 (sf_hot), 0.396 (fs_cold); `rwl_to_det` (replica.toml; the extracted replica alone,
RWL 50% to DET 50%, at most 2.0 ns) 1.126 ns (tt), 1.731 (ss_cold), 0.863 (ff_hot), 1.430 (sf_hot), 1.355 (fs_cold).
The planted faults in run L: `det_from_falling_line`, planted in the replica's schematic and drawing, takes
`read_margin_pct` at ff_hot to 2.85%; `rwl_driver_long_channel` takes the model's clock to Q at ss_cold to 3.518 ns,
caught by 18 ps; the column's layout fault (the unit cell without its ties) fails the kit's DRC (LU.a), the
replica's (the lag's drains on RBL) fails LVS.

The sign-off run's simulation time (`scripts/bench_times.py`, CI's own lines): run L summed 271 core-minutes of
per-run wall time on a machine loaded past its 8 cores (the lowtime sweep beside it), with CI's processes using 217
core-minutes of CPU in all; run M, held to two cores, summed 180 core-minutes (macro 76.2, mismatch 44.3, bounce
25.7, model 19.3, leakage 6.4, energy 6.1, write, colread and repread 1.8), against the 238 that a clean-clone run of
commit cc97dc8, the stage-4 design on 8 cores, printed (its logs were not read here). Time points by bench in run L,
which compare runs where seconds don't: macro 72,288 (64 cycles at five corners, 226 a cycle), mismatch 376,479 over 251 runs (1,500 a run), bounce 24,738 (20
cycles at five corners, in one run each), model 64,018, leakage 5,291, energy 5,276, write 6,873, colread 13,042,
repread 4,035. The levers and what each saved are in doc/design_notes.md ('the sign-off run over two hours on two
cores').

The cold-corner read, where the time goes (`make segments`, doc/runs/segments.txt, commit 502c8c4, the stage-4 design
with the schematic replica; one loaded column, nominal, on a static supply at ss and -40 C, ps; Q falls on the
pull-up-driven rising line, the slow direction; the segments up to Q do not pass through the replica, and run L's
clock to Q at ss_cold, 1.910 ns, is within 2 ps of run K's):

| segment | stage 3 design, 1.08 V | this design, 1.08 V | this design, 0.96 V | growth at 0.96 V |
|---|---|---|---|---|
| CLK 50% to READ 50% | 203 | 182 | 220 | +21% |
| READ to the far RWL 50% | 424 | 370 | 525 | +42% |
| RWL 50% to the pair's crossing | 896 | 548 | 873 | +59% |
| crossing to Q 50% | 1151 | 819 | 1235 | +51% |
| clock to Q | 2674 | 1919 | 2853 | +49% |

RBL's whole load at ss_cold (benches/rblload.py on the extracted column, an AC deck of the extracted devices at the
line's mid level): 17.60 fF against 25.92 fF in the stage 3 drawing (wiring 8.53 against 15.74 fF, read-stack drains
6.82 against 7.93 fF, the ccpc's devices 0.66 fF, the output inverter's gates 1.59 fF); RBLB 17.47 fF (0.69% apart).
The decoder's read path, READ folded into a NAND3 of the A1A0 pair and a NOR2 a row (no PMOS stack over two high
between the clock and RWL), reaches the far RWL 370 ps after READ at ss_cold against a 250 ps budget: the four
stages after READ take 80 to 100 ps each; what it gained came from RWL's sharper edge, which shortened the fight.

Other figures of run L, read from each bench's post log:
- bounce, the step down at the clock edge the worst case at every corner: clock to Q bounced 1.437 ns (tt), 2.765
  (ss_cold), 0.948 (ff_hot), 1.961 (sf_hot), 2.031 (fs_cold); no read error at any corner (the 3.5 ns sample); the
  access pattern's pairs within 3.59 mV of their rails before each measured switch (ff_hot, R5). The read's end
  (R35): READ falls at most 2.95 ns after the clock's rise at ss_cold without the step and 4.51 ns with it, and the
  read row's RWL and RDL fall at least 0.63 ns before the clock's fall (ss_cold, under the step; 2.06 to 4.09 ns at
  the other corners); on the stage-4 replica the same case had READ at 5.50 ns and RWL and RDL 0.27 ns after the
  clock's fall.
- mismatch, 50 samples at each corner at the 3.5 ns low phase: read margin (RDL's fall after the rising line's
  0.9 VDD, over the switch's time from RWL 50%) at least 43.6% (ff_hot), 46.7% (fs_cold), 47.0% (tt), 49.4% (sf_hot)
  and 54.7% (ss_cold), at least 0.418 ns; rising line at RDL's fall at least 97.85% of VDD; the replica's lines and
  DONE within 0.007% of their reset rails before every rise; READ's end 2.88 to 3.12 ns after the clock at ss_cold
  and 1.35 to 1.43 ns at ff_hot; RDL against RWL at the far column (R18): RDL leads at both edges, by 33 to 88 ps on
  the rise and 28 to 140 ps on the fall over the five corners.
- macro: no bit error at any corner; the unselected write wordlines peak at 163 mV (ff_hot), the same row's write
  wordline while its read wordline rises (R3, below the access device's threshold).
- energy at tt: switch read 2.474 pJ (2.252 pJ in the high phase, 0.222 pJ in the low phase), hold read 1.558 pJ:
  the read line drivers' supply switches (R22) are charged every cycle, which costs the hold read about 0.5 pJ.
- leakage at ff_hot (clock stopped low): 1.112 uA after the adverse pattern and 1.052 uA after the checkerboard,
  against the 1.14 uA budget; by block after the adverse pattern: columns 0.741, replica 0.059, decoder 0.146, write
  drivers 0.102, timing 0.065 uA (the five supply ammeters sum to the total); idle pairs within 2.54 mV of the rails.
- write: 0.096 ns (ff_hot) to 0.219 ns (ss_cold).

Runs outside CI on this design, each a make target whose record is committed in doc/runs/:
- `make lowtime` (R17, R35): the replica resets within 10% of its rails before the rise with a low phase of 1.2 ns
  at ss_cold, at ss, 85 C, 1.08 V and with ss_cold's best-case passives, and of 1.0 ns (the sweep's shortest) at the
  other three corners and three crossings, against tCKL 3.5 ns (the 3.04 ns of 15% margin passes everywhere); the
  reset PMOS is off at least 25 ps before the read row's RWL rises and comes on after it falls (`reset_clear_ns`);
  the input setup needed is at most 0 ns (doc/runs/lowtime.txt, commit ee821c2, the drawn replica).
- `make crossings`: write and nominal mismatch at five crossings of the ranges, every row met, the nominal read
  margin 55.5 to 80.1% (doc/runs/crossings.txt, commit de8eb93, the drawn replica).
- `make standby-high` (R19): 2.566 uA at ff_hot with the clock stopped high after a read, one READ pulse, the pairs within 2.92 mV of their rails (doc/runs/standby_high.txt, commit 23a70ab): the read line drivers' supply switches stay on while the clock is high, so stop the clock low for standby (1.112 uA); the project's own pending row `standby_clock_high` keeps it.
- `make segments`: the table above; `make qload`: clock to Q with the kit flip-flop on each Q against the
  capacitance that stands in for it, within 0.34% at tt and ss_cold (doc/runs/qload.txt, on the stage 3 design;
  the loads are the same).
- The bounce_growth attempts: doc/attempts/bounce_growth_1.md to _3.md (the read strobe and the line drivers'
  header at L 0.13 um; output inverters N 1.5 um; both with the output PMOS at 0.45 um): each made the read faster
  at both supplies and the growth no smaller (45.0 to 45.6% at ss_cold).

## Status

The whole circuit in transistors with the column and the replica column drawn in Magic Tcl (on 3.05 um rows, from one
cell), DRC-clean, matched by LVS and simulated from their extractions in every bench; mismatch at all five corners; a
real-number SystemVerilog model characterised from block runs at every corner and held against the whole macro's
transistors; a datasheet (`doc/datasheet.md`). `signoff run signoff/column.toml` and `signoff run
signoff/replica.toml` end `SIGNOFF PASS`; `signoff run signoff/linebuffer.toml` ends `SIGNOFF OPEN`: not signed off,
since `bounce_growth` is missed at ss_cold and fs_cold (out of reach for this read path, three recorded attempts in
`doc/attempts/`, named in the lock). Every unmet figure is listed in `signoff/pending`. The decoder, the write
drivers and the timing block are still schematics, with their wire loads typed in; drawing them, the macro
assembled by abutment, and 64 rows are the next stages.

## Blocks

| block | file | what it is |
|---|---|---|
| `bitcell` | `cells/bitcell.sch` (xschem leaf) | 10T: 6T core written through WBL/WBLB only; QB-gated read stack on RBL, Q-gated on RBLB |
| `ccpc` | `cells/ccpc.sch` (xschem leaf) | INV_R, TVV, cross-coupled TP1/TP2, keeper (long PMOS, NMOS cross pair with footer), output inverters |
| `column` | `cells/column.spice`, drawn by `layout/column.tcl` (cells in `layout/cells.tcl`) | 16 `bitcell` + `ccpc`; every bench simulates its extraction |
| `decoder` | `cells/decoder.spice` | NAND2 predecode; read lines: NAND3 of the A1A0 pair and READ, then a NOR2 and two inverters a row, the line drivers behind a header and footer switched by the clock (RSUPB); write lines: NOR3 + two inverters; RDL: the read path without address |
| `wdriver` | `cells/wdriver.spice` | two tri-state inverters on WBL/WBLB, enabled by WRITE |
| `replica` | `cells/replica.spice`, drawn by `layout/replica.tcl` | 16 fixed-0 cells (RBLB off their stacks), ccpc enabled by RDL or RSTR, reset on both lines (NMOS on RBLB, PMOS on RBL), a 0.6 um designed lag, Schmitt DET stage; every bench simulates its extraction |
| `timing` | `cells/timing.spice` | clock buffer, READ (active high, no PMOS stack on the clock's path), RSUPB, WRITE/WRITEB, RSTR, DONE latch |
| `linebuffer` | `cells/linebuffer.spice`, typed out by `cells/gen_linebuffer.py` | the top, with the strobes' wire loads, which lie outside the drawn columns and replica; `cells/linebuffer_split.spice`, typed by the same script, is the same top with a supply pin a block, for the leakage bench's split |

Ports of the top: `CLK RE WE A0..A3 D0..D15 Q0..Q15 VDD VSS`, as in the plan. Inputs are held still through
the high phase and change a hold time after the clock's fall (1 ns in the benches); RE and WE high together is a
write. Every bench runs the macro at its shortest period, 9.5 ns: a 6 ns high phase (READ ends at most 4.08 ns
after the clock's rise at ss_cold over 50 mismatch samples, run K) and a 3.5 ns low phase (the replica resets within
10% of its rails in 1.2 ns at the slowest corner or crossing, `make lowtime`, doc/runs/lowtime.txt); inputs
change 1 ns after the clock's fall. `benches/cycle.inc` holds these times.

## The drawn column

`layout/column.tcl` (`make layout`, Magic in batch) draws the 10T cell once, places sixteen as a unit array with
rows mirrored in pairs (a substrate tie and an n-well tie in every row pair), draws the `ccpc` with its output
inverters below row 0, wires them and labels every port on metal. In the cell the 6T core sits between the read
bitlines and is cross-coupled locally on two poly tracks, so nothing crosses RBL or RBLB; the read stacks run
vertically on the cell's side edges, their bitline drains shared by two mirrored rows on the row-pair boundary (nine
drain diffusions a line); the wordlines are Metal3, strapped on the column's axis away from the read bitlines, which
are Metal2 mirror images on the edges. A 1.20 um band above the `ccpc` takes each read bitline from its edge track to
the `ccpc`'s pull-ups. It writes `build/layout/`, never the repository. `doc/column_layout.png` (`make plot`) shows it.

![the drawn column](doc/column_layout.png)

Measured from the drawing (`signoff run signoff/column.toml` in run K, `signoff extract` and `make segments`): cell
pitch 5.10 um by 3.05 um (the first drawing's 2.59 um row did not fit a read bitline with nothing beside it:
doc/design_notes.md), column 5.10 um by 57.12 um on pitch, drawn extent 5.50 um by 57.31 um, `column.area_um2`
315.2 um2; extracted wiring (capacitance only, every coupling counted as to ground) RBL 8.53 fF and RBLB 8.41 fF
(15.74 and 15.72 fF in the first drawing), WBL 12.58 fF, WBLB 12.87 fF, a column's segment of RWL 2.23 fF, of WWL
1.67 fF and of RDL 3.76 fF. RBL's whole load, with its drains, the ccpc's devices and the output inverter's gates,
is 17.60 fF against 25.92 fF (benches/rblload.py). `signoff/column.toml` judges the drawing: zero errors in the
kit's KLayout DRC deck, an LVS match (173 devices, 38 ports), the extraction, and one row on the extracted column
alone (`colread`: RWL 50% to the pair's crossing, both switch directions, at most 1.5 ns at every corner).

The project's own script `layout/rules.py` (`make rules`, in CI) measures two kit rules on the column's GDS:
the farthest point of an N+ area outside NWell from a substrate tie (LU.b) is 1.985 um (limit 20 um); no
line on Metal1 is wider than 0.3 um and none on Metal2 to Metal5 wider than 0.39 um, and there is no TopMetal2,
so the wide-metal spacing rules have nothing to measure on this column (run K's log).

The replica column is drawn the same way, from the same cells (`layout/replica.tcl`, run by `make layout` after the
column; `layout/cells.tcl` draws the cell and the `ccpc` for both scripts, and for the replica only what its circuit
changes): the write wordline ends in a pad on the cell's axis, tied to the VDD strap, WBL and WBLB are tied to their
rails, the `ccpc`'s enable EN runs on a track of its own off both edges, and RDL comes in at the left edge on the
column's track and runs down that edge to the OR2; only the read wordlines reach the edge where the last data column
abuts (design review R26). RBL, the line the replica's fight is on, runs over the sixteen rows as a data column's
does; RBLB does not: the cells' RBLB-side stacks are gated by Q, held at 0, and never conduct, so their drains stay
off it, and the replica regenerates sooner than a data column (R35, doc/design_notes.md). Below the `ccpc` a 7.85 um
band holds in three rows the OR2 (NOR2 and inverter) with the reset PMOS and the RSTRB inverter, the DET stage (a
group of its own) with the reset NMOS, and the designed lag (`WLAG`, 0.6 um, one cell's read device; drawn clean from
0.30 to 6 um). Measured by `signoff run signoff/replica.toml` on commit 0bb224c (`SIGNOFF PASS`): 5.10 um by 65.16 um
on pitch, drawn extent 5.50 by 65.16 um, `replica.area_um2` 355.6 um2; zero errors in the kit's DRC deck, an LVS
match against the device-only `cells/replica.spice` (R27), and extracted wiring (each net's capacitors summed from
build/extracted/replica.spice, every coupling counted as to ground) RBL 9.63 fF and RBLB 6.80 fF against the data
column's 8.53 and 8.41 (both lines go on down the edges past the `ccpc` to the band), and SP 0.54, SN 0.62 and DETB
1.19 fF where 0.5, 0.5 and 1 fF had been typed. Its row `rwl_to_det` (`repread`: the extracted replica alone, three
reads, RWL 50% to DET 50%, the worst) is 1.126 ns (tt), 1.731 (ss_cold), 0.863 (ff_hot), 1.430 (sf_hot) and 1.355
(fs_cold) against 2.0 ns, the ss_cold figure plus 15% as a guard on the drawing; the layout fault (the lag's drains
on RBL) fails LVS. LU.b is 4.345 um (`make rules`). The last data column with the replica abutted matches its
schematic (`make pair-lvs`, doc/runs/pair_lvs.txt, commit 0bb224c: 371 devices, 40 ports); in a scratch copy with
the replica's write wordline drawn edge to edge, R26's failing case, the replica's own LVS still matched and the
pair's failed with WWL0 to WWL15 shorted. Every deck of `signoff/linebuffer.toml` simulates the extracted replica,
and the top, `benches/onecol.inc` and the model's periphery deck no longer type its wordline and RDL segments.
`doc/replica_layout.png` (`make plot`) shows it.

![the drawn replica](doc/replica_layout.png)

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
the corner's header and netlist: `model/decks/periphery.sp` (timing, the whole decoder and the extracted replica,
the 16 columns stood in for by their gate and wire loads: t_clk_rwl, the periphery's whole-cycle energies and idle
current) and `model/decks/column.sp` (one loaded extracted column and the extracted replica on `benches/onecol.inc`, the column and its write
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
line with long idle, and the 64-row option's estimate (`doc/runs/model_records.txt`). That record is from run H (`.ci/run`
on a clean clone of commit 47862d0), on the stage 3 design (its parameters and its 64-row decode allowance, the NOR3 path); it was not made again on this
design.

## Benches

Plain ngspice decks in `benches/`, one a figure group of the lock. VDD comes from an ideal source, ramped over
3 ns, through the bench supply's `rsupply` and `lsupply` (`benches/supply.inc`); every transient starts from the
zero state, where every source is at 0 V, and ngspice integrates with the trapezoidal rule and KLU (gear stopped
runs where the replica's Schmitt stage snaps: `doc/design_notes.md`); clock, address, data and enables come from
100 ps PWL sources through kit `sg13g2_buf_2` cells on the bench supply `vlogic`, changing 1 ns after the clock's
fall; each Q drives 11.83 fF, the kit `sg13g2_dfrbpq_1` D pin's capacitance (1.83 fF, the top of its
fall_capacitance_range in sg13g2_stdcell_fast_1p32V_m40C.lib) and 10 fF of wire (`benches/dut.inc`; `make qload`
compares it with the flip-flop itself). The clock period is 9.5 ns with a 6 ns high phase (`benches/cycle.inc`).
Each deck prints raw lines (`@tag ...`) that `benches/measure.py` turns into the figures, and its time points and
iterations (`rusage`), which CI sums (`scripts/bench_times.py`).

| bench | runs | figures (and the review runs it shows) |
|---|---|---|
| `macro` | whole macro: checkerboard into all 16 rows (row 15 last), read all (row 0 first), then the inverse | `bit_errors` (Q sampled 3.5 ns after each rise, within 10% of its rail); `wwl_peak_v` (R3) |
| `write` | one column through its wdriver, WWL from the decoder's line driver, equal loads for the rest | `wwl_to_flip_ns`, worst of 0 over 1 and 1 over 0 |
| `mismatch` | timing, decoder lines, replica and one column with mismatch in every device, both switch directions, at the 3.5 ns minimum low phase | `read_errors`, `flips`, `rwl_to_cross_ns`; `read_margin_ns`, `read_margin_pct`, `rising_at_rdl_fall_pct` (R1), `replica_reset_worst_pct` (R4), `read_end_ns` (R12); the decoder's path `clk_to_read_ps`, `read_to_rwl_ps`, `read_to_rdl_ps` and RDL against RWL `rdl_rwl_skew_rise_ps`, `rdl_rwl_skew_fall_ps` (R18) |
| `bounce` | in one run: the access pattern unbounced (rows 15 and 14 opposite; read 15, 15, 14, 14, 15: each switch after a hold read), a stop in its last low phase that places the steps from its switches, then six cases of a 120 mV step (clock edge, RWL 50%, mid-fight; down and up), two switch reads each | `clk_to_q_ns` (read_access: the worst switch over 16 bits, both directions), `pair_from_rails_mv` (R5); `read_errors`, `growth_pct`, `bounced_clk_to_q_ns` (R6, R23); READ's end and the read row's RWL and RDL falls against the clock's fall in every read: `read_end_ns`, `bounced_read_end_ns`, `line_fall_slack_ns` (R35) |
| `energy` | whole macro, whole cycles: 8 checkerboard switch reads, then 8 hold reads at stride 2 | `switch_read_pj`, `hold_to_switch`; high- and low-phase parts (R7) |
| `leakage` | whole macro after writes and reads, clock stopped low, 50 us idle, mean current over the last 10 us, for the checkerboard and for the adverse pattern (R2), each block on its own supply ammeter (`cells/linebuffer_split.spice`) | `standby_ua` (the worse); the split by block (R19, R22); `idle_pair_from_rails_mv` (R2) |
| `model` | a command bench (`model/bench.py`): the block decks `model/decks/periphery.sp` and `column.sp`, the model on the access sequence in Icarus, `benches/access.sp` (the access pattern, with `benches/access.inc`) on the whole macro | `access_error_pct`; the model's `model_clk_to_q_ns` (each direction too), `model_switch_read_pj`, `model_hold_read_pj`, `model_write_pj`, `model_standby_ua`, its parameters `param_*` (R14) |
| `colread` (column.toml) | the extracted column alone, kit-buffered RWL and RDL, write 15 and 14, read 15, 14, 15 | `rwl_to_cross_ns`, worse of both switch directions |
| `repread` (replica.toml) | the extracted replica alone, kit-buffered RWL, RDL and RSTR, DET into the DONE latch's NOR2 input and its wire, three reads with a reset before each | `rwl_to_det_ns`, RWL 50% to DET 50%, the worst |

Runs outside CI, each a make target whose record is committed in `doc/runs/`: `make longhigh` (R4: one READ pulse
in a 50 us high phase at ff_hot), `make lowtime` (R4, R17: the shortest low phase and the input setup at the five
corners and five crossings), `make crossings` (each block's shortest bench at the specification's crossings),
`make standby-high` (R19: standby with the clock stopped high after a read, `benches/leakage_high.sp`),
`make segments` (the read cut into segments at 1.08 and 0.96 V, `benches/segments.sp`, and RBL's load by part,
`benches/rblload.py`), `make qload` (the load on Q: `benches/access_ff.sp` against `benches/access.sp`),
`make model-records` (the model's long records). `make plots` draws the datasheet's plots: `benches/wave.sp` (the
mismatch sequence on one loaded extracted column, nominal, at tt; no row names it) through `doc/plots/wave.py`, and
a sign-off run's figures through `doc/plots/corners.py`.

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
- `layout/`: `cells.tcl` (the cell and the `ccpc`, for both drawn columns), `column.tcl` (the drawn column),
  `replica.tcl` (the drawn replica), `colrep.tcl` (the two abutted, for their LVS), `plot.py` (their pictures),
  `rules.py` (LU.b and the wide-metal spacing).
- `benches/`: plain ngspice decks, one a figure group of the lock; `benches/stim/*.inc` are typed out by
  `benches/gen_stimulus.py`; `benches/measure.py` turns each deck's raw lines into its figures.
- `model/`: the real-number model (`linebuffer.sv`), its testbenches (`tb_linebuffer.sv`, `replay_tb.sv`), the
  characterisation (`characterise.py`, `decks/`), the model bench (`bench.py`) and the long records (`records.py`).
- `signoff/`: `linebuffer.toml` (the macro's configuration), `column.toml` and `replica.toml` (the drawn columns'),
  the locked `linebuffer.limits.toml` and `corners.toml` (copies, unchanged), `extra/` (configurations of the runs
  outside CI, and `pair.toml` for the abutted pair's LVS), and `pending`.
- `doc/datasheet.md`: the datasheet, with `doc/plots/` (the scripts of its plots) and the plots themselves.
- `doc/design_review.rst`: the review findings and how each is shown mended; `doc/design_notes.md`: each design
  failure met, with its cause and fix; `doc/runs/`: the records of the runs outside CI.
- `tests/`: tests of the project's own measurement scripts, the characterisation, the model and the plots; `tests/cases/` holds their inputs; `tests/faults/`
  the planted faults (each a patch that signoff applies to a copy).
