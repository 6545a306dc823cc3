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

Run **O**: `.ci/run` on a clean clone of commit `6892c4f` (2026-12-26), every block drawn and simulated from its extraction:

| row | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | from | run |
|---|---|---|---|---|---|---|---|---|
| function_tt | <= 0 bits | 0 | - | - | - | - | every drawn block extracted | O |
| function | <= 0 bits | 0 | 0 | 0 | 0 | 0 | every drawn block extracted | O |
| read_access | <= 3.5 ns | 1.183 | 1.956 | 0.8465 | 1.543 | 1.533 | every drawn block extracted | O |
| write_time | <= 1.5 ns | 0.132 | 0.2093 | 0.0945 | 0.1815 | 0.1633 | every drawn block extracted | O |
| mismatch_read | <= 0 bits | 0 | 0 | 0 | 0 | 0 | every drawn block extracted | O |
| mismatch_flips | <= 0 bits | 0 | 0 | 0 | 0 | 0 | every drawn block extracted | O |
| mismatch_delay | <= 1.5 ns | 0.3536 | 0.5815 | 0.2639 | 0.5105 | 0.4257 | every drawn block extracted | O |
| bounce_read | <= 0 bits | 0 | 0 | 0 | 0 | 0 | every drawn block extracted | O |
| bounce_growth | <= 35 % | 22.46 | 43.54 | 11.31 | 27.99 | 33.76 | every drawn block extracted | O |
| read_energy | <= 3 pJ | 2.656 | - | - | - | - | every drawn block extracted | O |
| standby_leakage | <= 1.2 uA | - | - | 1.092 | - | - | every drawn block extracted | O |
| model_agreement | <= 10 % | 2.605 | 2.9 | 1.094 | 2.118 | 2.753 | every drawn block extracted | O |
| hold_energy_ratio | <= 0.3 (stretch) | 0.6552 | - | - | - | - | every drawn block extracted | O |
| read_access_slow | <= 2.5 ns (stretch) | - | 1.956 | - | - | - | every drawn block extracted | O |

The run: `.ci/run` on a clean clone with an empty HOME and shared/ beside it, held to six cores (`taskset -c 2-7`),
exit 0 in 63 minutes. `make test` and `make rules` passed. `signoff run` on `linebuffer.toml` ends `SIGNOFF OPEN`:
only `bounce_growth` is open (out of reach, named so in the lock) and the stretch row `hold_energy_ratio` is missed.
Both circuit faults are caught: the DET fault takes the read margin at ff_hot to 8.16%, the long read line PMOS the
model's clock to Q at ss_cold to 3.674 ns. `column`, `replica`, `decoder`, `wdriver` and `timing` end `SIGNOFF PASS`,
each with its planted fault caught. CI's sum: 294 core-minutes (macro 115, mismatch 80, bounce 41, model 35, leakage
10, energy 9, the rest 4) against run M's 180: the time points are about run L's (macro 68,105 against 72,288), but
each costs about 1.6 times as much, since the drawn leaves' extractions carry every finger as a device (the decoder
1,166 devices against its schematic's 370). Run N, the same held to two cores on a clean clone of commit 4ead39f,
had at 110 minutes finished `macro`, `write`, `bounce` and 162 of `mismatch`'s 251 runs, with `energy`, `leakage`,
`model` and the faults still to run (`ci_budget`, in `signoff/pending`). Commits after 6892c4f change only the docs,
the records, the plots, `signoff/pending`, one comment in `cells/timing.spice`, and the finger counts of the
decoder bench's copy of the READ inverter (commit 7ccdd44: `signoff run signoff/decoder.toml` SIGNOFF PASS, 0.243 /
0.397 / 0.171 / 0.301 / 0.325 ns, within 1 ps of run O's).

The project's own rows, run O: `read_margin_nominal` 59.95% at ff_hot (at least 20%); `model_read_access` 1.992 ns at
ss_cold (at most 3.5 ns). The drawn blocks alone, each from its own configuration in run O, at tt / ss_cold / ff_hot /
sf_hot / fs_cold: `rwl_to_cross` (column, at most 1.5 ns) 0.326 / 0.538 / 0.248 / 0.470 / 0.393 ns; `rwl_to_det`
(replica, at most 2.0 ns) 1.126 / 1.731 / 0.863 / 1.430 / 1.355 ns; `read_to_far_rwl_rdl` (decoder, at most 0.45 ns)
0.243 / 0.396 / 0.171 / 0.301 / 0.325 ns; `write_to_wbl` (wdriver, at most 0.30 ns) 0.153 / 0.235 / 0.104 / 0.181 /
0.200 ns; `clk_to_read` (timing, at most 0.25 ns) 0.152 / 0.235 / 0.116 / 0.188 / 0.194 ns.

Other figures of run O, read from each bench's post log:
- bounce, the step down at the clock edge the worst case at every corner: clock to Q bounced 1.449 ns (tt), 2.808
  (ss_cold), 0.942 (ff_hot), 1.974 (sf_hot), 2.050 (fs_cold); no read error at any corner; the access pattern's pairs
  within 3.93 mV of their rails before each measured switch (ff_hot). The read's end (R35): READ falls at most 3.127 ns
  after the clock's rise at ss_cold without the step and 4.667 ns with it; the read row's RWL and RDL fall 0.431 ns
  before the clock's fall there (ss_cold, under the step; 1.92 to 4.06 ns at the other corners).
- mismatch, 50 samples at each corner at the 3.5 ns low phase: no read error; read margin at least 46.0% (ff_hot),
  54.6% (tt), 56.8% (sf_hot), 57.2% (fs_cold) and 67.4% (ss_cold); READ's end 2.99 to 3.40 ns after the clock at
  ss_cold; the rising line at RDL's fall at least 97.97% of VDD; the replica within 0.01% of its reset rails; RDL
  leads RWL at the far column at both edges (by 34 to 157 ps).
- macro: no bit error at any corner; the unselected write wordlines peak at 170 mV (ff_hot).
- energy at tt: switch read 2.656 pJ (2.321 in the high phase, 0.335 in the low phase), hold read 1.740 pJ.
- leakage at ff_hot (clock stopped low): 1.092 uA after the adverse pattern, 1.035 uA after the checkerboard; by block
  after the adverse pattern: columns 0.740, replica 0.059, decoder 0.136, write drivers 0.103, timing 0.054 uA.
- write: 0.095 ns (ff_hot) to 0.209 ns (ss_cold); model against transistors at most 2.90% (ss_cold).

Standby in every clock state (`make standby-high`, doc/runs/standby_high.txt, commit 48fd9d2, ff_hot, every block
drawn and extracted, each against 1.14 uA): the clock stopped high after a read 1.127 uA (one READ pulse), after a
deselected cycle 1.138 uA, after a write 3.303 uA (its write wordline stays up while the clock is high, and with it
the line drivers' switches: 1.852 uA of it is the decoder's), and stopped low 1.124 uA. By block after a read:
columns 0.736, replica 0.046, decoder 0.141, write drivers 0.140, timing 0.064 uA. Before the switches followed the
access (commit 23a70ab) the clock stopped high after a read drew 2.566 uA.

The cold-corner read, where the time goes (`make segments`, doc/runs/segments.txt, commit 48fd9d2, every block drawn;
one loaded column, nominal, on a static supply at ss and -40 C, ps; Q falls on the pull-up-driven rising line, the
slow direction; the record of commit 4c9ce74, the periphery schematic, is doc/runs/segments_before_r25.txt):

| segment | stage 3 design, 1.08 V | periphery schematic (4c9ce74), 1.08 V | every block drawn, 1.08 V | every block drawn, 0.96 V | growth at 0.96 V |
|---|---|---|---|---|---|
| CLK 50% to READ 50% | 203 | 182 | 238 | 275 | +16% |
| READ to the far RWL 50% | 424 | 370 | 370 | 543 | +47% |
| RWL 50% to the pair's crossing | 896 | 549 | 541 | 860 | +59% |
| crossing to Q 50% | 1151 | 821 | 816 | 1227 | +50% |
| clock to Q | 2674 | 1922 | 1964 | 2905 | +48% |

The drawn timing block adds 56 ps to CLK to READ at ss_cold (CLK's 24 fF of wiring across the 51.7 um block and
READB's), against 0.235 ns of the block's 0.25 ns budget; READ to the far RWL is unchanged in the Q-falling read and
8 ps slower in the Q-rising one (371.0 against 362.8 ps: `signoff/pending`).

Runs outside CI, each a make target whose record is committed in `doc/runs/`:
- `make standby-high` and `make segments`: above.
- `make pair-lvs` (R26): two data columns and the replica abutted match their schematic (doc/runs/pair_lvs.txt,
  commit 51aed35: 547 devices, 43 ports).
- `make longhigh` (R4): every high phase held 50 us (two writes, two reads) at ff_hot, one READ pulse a read, READ
  within 0.013% of VDD after it, DONE above 99.97% and Q within 0.1 mV of its rail (doc/runs/longhigh.txt, commit
  4ead39f).
- `make model-records` (doc/runs/model_records.txt, with run O's parameters): every address pair and data pattern
  read right in the model; a sensor line at tt 62.5 pJ for a 10 us line time; the 64-row estimate 3.48 ns at ss_cold
  and 3.62 pJ at tt (its decode allowance is still written for the stage 3 NOR3 path: the script's text, not updated).
- `make lowtime` (R17, R35: the replica resets within 10% of its rails with a 1.2 ns low phase at ss_cold, 1.0 ns
  elsewhere, against tCKL 3.5 ns) and `make crossings` (the nominal read margin 55.5 to 80.1% at five crossings of
  the ranges) are from commits ee821c2 and de8eb93, with the periphery schematic: not run again on this design.
- `make qload`: clock to Q with the kit flip-flop on each Q against the capacitance that stands in for it, within
  0.34% (doc/runs/qload.txt, on the stage 3 design; the loads are the same).
- The bounce_growth attempts: doc/attempts/bounce_growth_1.md to _3.md, each made the read faster at both supplies
  and the growth no smaller (45.0 to 45.6% at ss_cold).

## Status

The whole circuit in transistors, every block drawn in Magic Tcl as a leaf (the column and the replica on 3.05 um
rows from one cell; the decoder as seven slices; the write driver at the column pitch; the timing block), each
DRC-clean, matched by LVS against a device-only netlist, signed off alone with one row at every corner, and simulated
from its extraction in every bench; mismatch at all five corners; standby held in every clock state but after a
write; a real-number SystemVerilog model characterised from block runs at every corner and held against the whole
macro's transistors; a datasheet (`doc/datasheet.md`). `signoff run` ends `SIGNOFF PASS` on `column.toml`,
`replica.toml`, `decoder.toml`, `wdriver.toml` and `timing.toml`, and `SIGNOFF OPEN` on `linebuffer.toml`: not signed
off, since `bounce_growth` is missed at ss_cold (out of reach for this read path, three recorded attempts in
`doc/attempts/`, named in the lock). Every unmet figure is listed in `signoff/pending`, among them the sign-off run's
time: with every block extracted it sums 294 core-minutes, so CI held to two cores no longer fits its 110 minutes
(`ci_budget`). Next: the simulated netlists' cost, then the macro assembled by abutment with its LEF (the leaves' ports sit on their edges at the pitches they meet; the predecoders and the
switches, 48.7 um in one row, need two rows beside the ccpc band, and the timing block is 51.7 by 7.65 um against the
plan's 30 by 6), then 64 rows.

## Blocks

| block | file | what it is |
|---|---|---|
| `bitcell` | `cells/bitcell.sch` (xschem leaf) | 10T: 6T core written through WBL/WBLB only; QB-gated read stack on RBL, Q-gated on RBLB |
| `ccpc` | `cells/ccpc.sch` (xschem leaf) | INV_R, TVV, cross-coupled TP1/TP2, keeper (long PMOS, NMOS cross pair with footer), output inverters |
| `column` | `cells/column.spice`, drawn by `layout/column.tcl` (cells in `layout/cells.tcl`) | 16 `bitcell` + `ccpc` |
| `replica` | `cells/replica.spice`, drawn by `layout/replica.tcl` | 16 fixed-0 cells (RBLB off their stacks), ccpc enabled by RDL or RSTR, reset on both lines (NMOS on RBLB, PMOS on RBL), a 0.6 um designed lag, Schmitt DET stage |
| decoder slices | `cells/decoder.spice`, drawn by `layout/decoder_rows.tcl` and `layout/decoder_pre.tcl` | `decoder_rline` (a read line: NOR2 of the A3A2 and read predecode lines, two inverters, the 20 um line PMOS), `decoder_wline` (a write line: NOR3, two inverters), `decoder_dline` (RDL: the read path without address), `decoder_rhead` (the line drivers' header and footer, switched by RSUPB), `decoder_nand3` (read predecode, READ nearest the output), `decoder_nand2` (address predecode), `decoder_ainv` |
| `decoder` | typed out into `cells/linebuffer.spice` by `cells/gen_linebuffer.py` | the decoder's top: four address inverters, eight NAND2 and four NAND3 predecoders, the switches, 16 read and 16 write lines and RDL's |
| `wdriver` | `cells/wdriver.spice`, drawn by `layout/wdriver.tcl` | two tri-state inverters on WBL/WBLB, enabled by WRITE, at the column pitch |
| `timing` | `cells/timing.spice`, drawn by `layout/timing.tcl` | clock buffer, READ (active high, no PMOS stack on the clock's path), RSUPB = not (CLK and (RE and not DONE, or WE)), WRITE/WRITEB, RSTR, DONE latch |
| `linebuffer` | `cells/linebuffer.spice`, typed out by `cells/gen_linebuffer.py` | the product top, devices only (R27) |
| `linebuffer_wired` | `cells/linebuffer_wired.spice`, typed by the same script | the benches' top: `decoder_wired` and `linebuffer_wired`, the same tops with the wires between the blocks typed (the read predecode lines, READ, RSUPB, WRITEB, WRITE, DET, RSTR at 0.2 fF/um over the drawn pitches); `cells/linebuffer_split.spice` is the same with a supply pin a block, for the standby benches' split; `benches/onecol_wires.inc`, the one-column benches' loads |

Every bench simulates the extraction of every drawn block. Ports of the top: `CLK RE WE A0..A3 D0..D15 Q0..Q15 VDD
VSS`, as in the plan. Inputs are held still through the high phase and change a hold time after the clock's fall
(1 ns in the benches); RE and WE high together is a write. Every bench runs the macro at its shortest period, 9.5 ns:
a 6 ns high phase (READ's end and the read lines' fall under the supply step: `bounce`, above) and a 3.5 ns low phase
(the replica resets within 10% of its rails in 1.2 ns at the slowest corner or crossing, `make lowtime` on commit
ee821c2); inputs change 1 ns after the clock's fall. `benches/cycle.inc` holds these times.

## The drawn column

`layout/column.tcl` (`make layout`, Magic in batch) draws the 10T cell once, places sixteen as a unit array with
rows mirrored in pairs (a substrate tie and an n-well tie in every row pair), draws the `ccpc` with its output
inverters below row 0, wires them and labels every port on metal. In the cell the 6T core sits between the read
bitlines and is cross-coupled locally on two poly tracks, so nothing crosses RBL or RBLB; the read stacks run
vertically on the cell's side edges, their bitline drains shared by two mirrored rows on the row-pair boundary (nine
drain diffusions a line); the wordlines are Metal3, strapped on the column's axis away from the read bitlines, which
are Metal2 mirror images on the edges. A 1.20 um band above the `ccpc` takes each read bitline from its edge track to
the `ccpc`'s pull-ups, and WBL across RBL on Metal3 to the `ccpc`'s write bitline track, every shape 0.20 um inside
the column's edges, so that columns abut. It writes `build/layout/`, never the repository. `doc/column_layout.png`
(`make plot`) shows it.

![the drawn column](doc/column_layout.png)

Measured from the drawing (`signoff run signoff/column.toml` in run O, `signoff extract` and `make segments` on commit
48fd9d2): cell pitch 5.10 um by 3.05 um (the first drawing's 2.59 um row did not fit a read bitline with nothing
beside it: doc/design_notes.md), column 5.10 um by 57.12 um on pitch, drawn extent 5.50 um by 57.31 um,
`column.area_um2` 315.2 um2; extracted wiring (capacitance only, every coupling counted as to ground) RBL 8.34 fF and
RBLB 8.22 fF (15.74 and 15.72 fF in the first drawing), WBL 12.12 fF, WBLB 12.41 fF, a column's segment of RWL 2.23
fF, of WWL 1.67 fF and of RDL 3.76 fF (these three from the drawing before the write bitline's Metal3 route, commit
4b0373a: the route changed only the band above the ccpc). RBL's whole load, with its drains, the ccpc's devices and
the output inverter's gates, is 17.40 fF against 25.92 fF in the first drawing (benches/rblload.py,
doc/runs/segments.txt). `signoff/column.toml` judges the drawing: zero errors in the kit's KLayout DRC deck, an LVS
match (173 devices, 38 ports), the extraction, and one row on the extracted column alone (`colread`: RWL 50% to the
pair's crossing, both switch directions, at most 1.5 ns at every corner).

The project's own script `layout/rules.py` (`make rules`, in CI) measures two kit rules on the column's GDS:
the farthest point of an N+ area outside NWell from a substrate tie (LU.b) is 1.985 um (limit 20 um); no
line on Metal1 is wider than 0.3 um and none on Metal2 to Metal5 wider than 0.39 um, and there is no TopMetal2,
so the wide-metal spacing rules have nothing to measure on this column (run O's log).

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
on RBL) fails LVS. LU.b is 4.345 um (`make rules`). Two data columns and the replica abutted match their
schematic (`make pair-lvs`, doc/runs/pair_lvs.txt, commit 51aed35: 547 devices, 43 ports); on the column's first
write bitline jog, which straddled its edges, the same check failed with WBLB0 and WBL1 shorted, and with the
replica's write wordline drawn edge to edge (R26's failing case, on the first pair of one column and the replica) the
replica's own LVS still matched and the pair's failed with WWL0 to WWL15 shorted (scratch copies). Every deck of `signoff/linebuffer.toml` simulates the extracted replica,
and the top, `benches/onecol.inc` and the model's periphery deck no longer type its wordline and RDL segments.
`doc/replica_layout.png` (`make plot`) shows it.

![the drawn replica](doc/replica_layout.png)

## The drawn periphery

Each block is a leaf drawn by a short Magic Tcl script in the column's manner (rectangles and vias where the design
puts them, the reasons in comments, every port labelled on metal, no router), run by `make layout`, and judged alone
by a configuration of kind analog: DRC in the kit's deck, LVS against its device-only netlist, capacitance-only
extraction, and one row at every corner from a short bench that loads it with what it drives (wire typed from the
drawn column's extraction, real gate devices). Sizes are drawn extents; areas are signoff's figures, run O.

- The decoder, as seven slices (`signoff/decoder.toml`, bench `benches/decoder.sp`). A row's write slice
  (`decoder_wline`, 9.96 by 3.05 um) and read slice (`decoder_rline`, 20.15 by 3.05 um: the 20 um line PMOS as 20
  fingers of 1.0 um across the row) sit side by side at the column's row pitch, 30.11 um together, VSS on Metal1 along
  the bottom edge and VDD along the top as the cell has them (rows mirror in pairs); RWL leaves on Metal3 at y 0.40 to
  0.60 and WWL at 0.94 to 1.14 at the right edge, the column's wordline ports; the read slice keeps Metal3 free at
  WWL's height for the assembly's strap; VR and VN run as Metal2 tracks that join by abutment. RDL's slice
  (`decoder_dline`, 26.29 by 4.13 um, its stacks as single wide fingers with horizontal gates) sits below row 0. The
  switches (`decoder_rhead`, 10.90 by 8.32 um: the 80 um header in 16 fingers of 5 um under one 8.4 by 5.8 um Metal2
  plate, VR; the footer in 16 fingers of 1 um), the read predecode NAND3 (3.30 um), the address NAND2 (2.25 um) and
  inverter (1.65 um) are 8.32 um tall, the ccpc band's height, and abut in a row (48.7 um for one set). Row
  `read_to_far_rwl_rdl`: READ 50% (from a copy of the timing block's READ inverter) to the far RWL 50% and RDL 50%,
  every slice extracted, RWL with 34 read-port gates and 38 fF, RDL with 17 ccpc enables and 64 fF, each as a ladder
  of four sections with the Metal3 track's resistance; at most 0.45 ns: 0.243 / 0.396 / 0.171 / 0.301 / 0.325 ns (tt, ss_cold, ff_hot, sf_hot,
  fs_cold, run O). The planted fault (the line PMOS at L 2.5 um in the schematic and the drawing) takes it to about
  2.4 ns. `benches/rhead.sp` checks the drawn header against its schematic (no row): VR's sag and the line's rise are
  no worse drawn at any corner (`signoff/decoder.toml`'s comment gives the figures).
- The write driver (`signoff/wdriver.toml`, bench `benches/wdriver.sp`): 5.10 by 7.24 um at the column pitch, WBL and
  WBLB on Metal2 at the column's ports on its top edge, WRITE, VDD and VSS as Metal1 rails edge to edge (sixteen abut
  into one strobe), D on Metal2 at the bottom edge, the two tri-state inverters mirrored about the axis, no Metal3 or
  Metal4 (Q passes over it). Row `write_to_wbl`: WRITE 50% (from a copy of the timing block's WRITE inverter, loaded
  by the other 15 drivers) to WBL 50% into a column's line (16 access drains, 9.6 fF) with a cell being written, the
  worse direction; at most 0.30 ns: 0.153 / 0.235 / 0.104 / 0.181 / 0.200 (tt, ss_cold, ff_hot, sf_hot, fs_cold, run O) ns.
- The timing block (`signoff/timing.toml`, bench `benches/timing.sp`): 51.73 by 7.65 um, one row of static CMOS gates
  (NMOS along the bottom, PMOS along the top, four Metal2 channel tracks between, Metal4 for the nets that run far);
  CLK, RE and WE on Metal4 at the left edge; READ, RSUPB and WRITEB on Metal3 up its top edge toward the decoder;
  WRITE, VDD and VSS on Metal1 at the right edge, meeting the first write driver's rails by abutment; RSTR and DET on
  Metal4 at the right edge for the replica. Its width is RSUPB's gate: CLK's NMOS in 5 fingers and ACC's two series
  devices in 13 each (R25). Row `clk_to_read`: CLK 50% from a kit `sg13g2_buf_2` to READ 50% with the decoder's five
  NAND3 inputs and the wire; at most 0.25 ns: 0.152 / 0.235 / 0.116 / 0.188 / 0.194 (run O) ns. The drawing's CLK wiring (24 fF) makes it slower than the
  schematic's (178 ps at ss_cold).

The write driver's and the timing block's configurations each plant a layout fault that DRC catches (the block drawn
without its ties: LU.a, LU.b); the decoder's plants the long line PMOS in its schematic and drawing, which its row
catches.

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
line with long idle, and the 64-row option's estimate (`doc/runs/model_records.txt`). The record is made with run O's parameters
(every drawn block extracted); its 64-row section's decode allowance is still written for the stage 3 NOR3 path.

## Benches

Plain ngspice decks in `benches/`, one a figure group of the lock. VDD comes from an ideal source, ramped over
3 ns, through the bench supply's `rsupply` and `lsupply` (`benches/supply.inc`); every transient starts from the
zero state, where every source is at 0 V, and ngspice integrates with the trapezoidal rule and KLU (gear stopped
runs where the replica's Schmitt stage snaps: `doc/design_notes.md`); clock, address, data and enables come from
100 ps PWL sources through kit `sg13g2_buf_2` cells on the bench supply `vlogic`, changing 1 ns after the clock's
fall; each Q drives 11.83 fF, the kit `sg13g2_dfrbpq_1` D pin's capacitance (1.83 fF, the top of its
fall_capacitance_range in sg13g2_stdcell_fast_1p32V_m40C.lib) and 10 fF of wire (`benches/dut.inc`; `make qload`
compares it with the flip-flop itself). The clock period is 9.5 ns with a 6 ns high phase (`benches/cycle.inc`).
Each deck prints raw lines (`@tag ...`) that `benches/measure.py` turns into the figures (its parts by bench family:
`measure_macro.py`, `measure_onecol.py`, `measure_leakage.py`, `measure_colread.py`, on `measure_common.py`), and its
time points and iterations (`rusage`), which CI sums (`scripts/bench_times.py`).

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
| `decoder` (decoder.toml) | the header and footer, a read predecode NAND3 driving four rows' read slices, RDL's slice, all extracted, READ from a copy of the timing block's READ inverter, the lines' far ends as four-section ladders | `read_to_far_rwl_rdl_ns`, the later of RWL's and RDL's far end; `vr_sag_mv`, `vn_lift_mv` |
| `rhead` (decoder.toml, no row) | the extracted header on one 20 um line driver, with and without the rail's other drivers | VR's sag, RSUPB's fall to the line's rise |
| `wdriver` (wdriver.toml) | the extracted driver into a column's line load with a cell being written, WRITE from a copy of the timing block's WRITE inverter | `write_to_wbl_ns`, worse of both directions |
| `timing` (timing.toml) | the extracted timing block, CLK from a kit `sg13g2_buf_2`, every output with its loads | `clk_to_read_ns` |

Runs outside CI, each a make target whose record is committed in `doc/runs/`: `make longhigh` (R4: one READ pulse
in a 50 us high phase at ff_hot), `make lowtime` (R4, R17: the shortest low phase and the input setup at the five
corners and five crossings), `make crossings` (each block's shortest bench at the specification's crossings),
`make standby-high` (R19, R25: standby in four end states at ff_hot, `benches/standby_STATE.sp` on
`benches/standby_high.inc`, with the block split), `make pair-lvs` (R26: two columns and the replica abutted),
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
make macro        # the main job: builds the netlists and the drawn blocks, runs the whole macro at tt, prints its results
make test         # the project's own tests and the model's testbench (installs pytest, klayout and matplotlib where missing)
```

`.ci/run` installs what it uses, builds, runs `make test` and `make rules`, runs `signoff run` on every
configuration in `signoff/`, prints each bench's run times with their sum in core-minutes, and prints
`signoff/pending`.

## Files

- `cells/`: the circuits (xschem leaf cells and hand-written SPICE subcircuits; the tops are generated, devices only
  in `linebuffer.spice`, with the wires between blocks in `linebuffer_wired.spice` and `linebuffer_split.spice`).
- `layout/`: `cells.tcl` (the cell and the `ccpc`, for both drawn columns), `column.tcl` (the drawn column),
  `replica.tcl` (the drawn replica), `colrep.tcl` (two columns and the replica abutted, for their LVS),
  `decoder_rows.tcl` (the read, write and RDL line slices), `decoder_pre.tcl` (the switches and predecoders),
  `wdriver.tcl`, `timing.tcl`, `plot.py` (the columns' pictures), `rules.py` (LU.b and the wide-metal spacing).
- `benches/`: plain ngspice decks, one a figure group of the lock; `benches/stim/*.inc` are typed out by
  `benches/gen_stimulus.py`; `benches/measure.py` (with `measure_*.py`) turns each deck's raw lines into its figures;
  `benches/onecol_wires.inc` is typed by `cells/gen_linebuffer.py`.
- `model/`: the real-number model (`linebuffer.sv`), its testbenches (`tb_linebuffer.sv`, `replay_tb.sv`), the
  characterisation (`characterise.py`, `decks/`), the model bench (`bench.py`) and the long records (`records.py`).
- `signoff/`: `linebuffer.toml` (the macro's configuration), `column.toml`, `replica.toml`, `decoder.toml`,
  `wdriver.toml` and `timing.toml` (the drawn leaves'),
  the locked `linebuffer.limits.toml` and `corners.toml` (copies, unchanged), `extra/` (configurations of the runs
  outside CI, and `pair.toml` for the abutted pair's LVS), and `pending`.
- `doc/datasheet.md`: the datasheet, with `doc/plots/` (the scripts of its plots) and the plots themselves.
- `doc/design_review.rst`: the review findings and how each is shown mended; `doc/design_notes.md`: each design
  failure met, with its cause and fix; `doc/runs/`: the records of the runs outside CI.
- `tests/`: tests of the project's own measurement scripts, the characterisation, the model and the plots; `tests/cases/` holds their inputs; `tests/faults/`
  the planted faults (each a patch that signoff applies to a copy).
