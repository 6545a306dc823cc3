# solidread-linebuffer: datasheet

```
Name             : solidread-linebuffer
Size             : 16 words x 16 bits
Column mux       : 1 (one column per bit)
Number of ports  : 1 (read or write in each cycle)
Devices          : sg13_lv NMOS and PMOS only (IHP SG13G2), one supply VDD, 1.2 V nominal
Area             : every block drawn as a leaf: column 315.2 um2 (5.50 x 57.31 um), replica 355.6 um2 (5.50 x
                   65.16 um), the decoder's seven slices, the write driver 40.1 um2 (5.10 x 7.24 um) and the timing
                   block 395.7 um2 (51.73 x 7.65 um); the macro is not assembled yet (see Physical layout)
```

Every figure below names the run that made it and its source. Run **O** is `.ci/run` on a clean clone of commit
`6892c4f` (2026-12-26), which runs `signoff run` on `signoff/linebuffer.toml` (ends `SIGNOFF OPEN`) and on the drawn
blocks' own configurations `column`, `replica`, `decoder`, `wdriver` and `timing` (each ends `SIGNOFF PASS`); its
figures are typed from its `values.csv` and its benches' logs, as README.md gives them. "Every drawn block
extracted" means that every block (the column, the replica, the decoder's seven slices, the write driver and the
timing block) is simulated from its Magic extraction (capacitance only), with the wires between the blocks typed
from the drawn pitches; signoff's own `values.csv` calls such a run 'schematic', since the leaf cells under the drawn
blocks are listed as schematics. Run **L** (commit `8e5cb17`) is the same with the periphery as schematics; a figure
that names it is from that design. "Model" is the real-number SystemVerilog model (`model/linebuffer.sv`),
characterised at each corner from block runs (`model/characterise.py`) by the `model` bench of run O. Records
outside CI name their own make target and commit.

## Introduction

A 16-word by 16-bit static memory that holds one pixel row between the column ADCs and the image signal processor of
a CMOS image sensor, beside that processor's standard-cell logic. Reads and writes take one clock cycle: the access
starts at the clock's rise and ends within the high phase; the low phase resets the self-timed read.

The read has no bitline precharge. Each bit is a decoupled 10T cell (a 6T core written only through its write
bitlines, and an NMOS read stack on each side driving a differential read bitline pair). In each column a virtual-VDD
PMOS, on while the read is enabled, feeds two cross-coupled PMOS pull-ups that regenerate the read pair once the
selected cell's stack has pulled one line down ("High Performance Memory Read Using Cross-Coupled Pull-up Circuitry",
Blomster and Delgado-Frias, sections II and III). A read of a bit that differs from the last bit read in its column
is a switch read: the stack must first overpower the pull-up still on. A read of the same bit leaves the pair where
it was (a hold read) and costs less energy. A replica column, reset to the opposite state in every low phase, makes a
full switch read on every access and ends the read (READ) through a latch; a keeper holds each read pair at its
rails between reads.

Features:
- read access (clock to Q, worst switch read, whole macro, every drawn block extracted) 0.847 to 1.956 ns over the
  five corners (run O), limit 3.5 ns;
- every read right under a 120 mV supply step at the 3.5 ns sample (run O; bounced clock to Q at most 2.808 ns);
- self-timed read: one READ pulse a high phase, however long the clock stays high;
- separate write bitlines: write 0.095 to 0.209 ns from wordline to cell (run O);
- static outputs, held between reads; no precharge, no sense amplifier, no bitline equalisation;
- switch read 2.656 pJ, hold read 1.740 pJ at tt (run O); standby 1.092 uA at ff_hot, 1.32 V, 85 C, clock stopped
  low (run O), and at most 1.138 uA with the clock stopped high after a read or a cycle without access
  (`make standby-high`).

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

The blocks and their files are listed in README.md. Row i is addressed by A3 A2 A1 A0 = i in binary; bit i of the
word is column i (D[i] in, Q[i] out). There is no address scrambling and no column mux.

## Pins

| pin | direction | sensitivity | function | load (what the pin drives or sees) |
|---|---|---|---|---|
| CLK | input | clock, both edges | rise starts the access and, in a read or a write, switches on the line drivers' supply; fall ends a write, resets the replica and clears DONE | the READB NAND3's, the CLKB inverter's and RSUPB's NAND2 gates (NMOS 3.6 + 0.7 + 10 um, PMOS 1.0 + 0.5 + 0.8 um) and 24 fF of wiring in the drawn timing block (its extraction; the gates' capacitance not measured) |
| RE | input | level, held through the high phase | read enable: read when RE = 1 and WE = 0 | an inverter (PMOS 0.30 / NMOS 0.15 um) and a NAND2 input (PMOS 0.30/0.20 / NMOS 0.30 um) (capacitance not measured) |
| WE | input | level, held through the high phase | write enable; wins over RE | gates of PMOS 0.60 + 0.40 + 0.80 + 0.30 um and NMOS 0.15 + 2.4 + 2.0 + 0.15 um in the timing block (capacitance not measured) |
| A0..A3 | input | level, held through the high phase | row address, A3 the MSB | each: an inverter (PMOS 0.60 / NMOS 0.30 um) and two predecode NAND2 inputs (PMOS 1.0/0.20 um, NMOS 1.0 um) (capacitance not measured) |
| D0..D15 | input | level, held through the high phase of a write | write data, D[i] to column i | about 7.5 fF each (cells/wdriver.spice, estimate) |
| Q0..Q15 | output | static | read data, Q[i] from column i; valid tCQ after the clock's rise in a read, held otherwise; never high impedance | driven by an inverter PMOS 0.60 / NMOS 1.0 um; characterised into 11.83 fF: a kit `sg13g2_dfrbpq_1` D pin (1.83 fF, the top of its fall_capacitance_range in sg13g2_stdcell_fast_1p32V_m40C.lib) and 10 fF; with the flip-flop itself clock to Q is within 0.34% (`make qload`, doc/runs/qload.txt) |
| VDD | supply | | the macro's one supply, 1.08 to 1.32 V | characterised through 1 ohm and 0.1 nH (signoff/corners.toml: rsupply, lsupply) |
| VSS | ground | | ground | |

Inputs in every bench come from kit `sg13g2_buf_2` cells with 100 ps source edges, on the logic supply `vlogic`
(equal to VDD at each corner).

## Operation

| CLK | RE | WE | operation | Q |
|---|---|---|---|---|
| rise, then high | 1 | 0 | read row A | the word of row A, tCQ after the rise (switch read); a hold read leaves Q as it was |
| rise, then high | 0 | 1 | write D to row A | unchanged (no READ: the read pairs stay held) |
| rise, then high | 1 | 1 | write D to row A (WE wins) | unchanged |
| rise, then high | 0 | 0 | no operation | unchanged |
| low | x | x | replica reset (RSTR), DONE cleared; inputs may change after tH | unchanged |
| stopped low | x | x | standby (the standby figure): the line drivers' supply switched off | held by the keepers |
| stopped high after a read | 1 | 0 | one READ pulse only (the DONE latch holds READ off until the clock falls); DONE switches the line drivers' supply off: standby | held |
| stopped high, RE = WE = 0 | 0 | 0 | no operation; the line drivers' supply stays off: standby | held |
| stopped high after a write | x | 1 | the write wordline stays up while the clock is high, and with it the line drivers' supply: 3.303 uA at ff_hot, not a standby state | held |

A read is a switch read on every bit whose value differs from the last value read in that column, and a hold read on
the others; the access time of a read is set by its switch bits. After power-up each pair's state is unknown: take
the first read as a switch read. A write does not move Q: READ needs WE low (cells/timing.spice), so the read pairs
stay held by their keepers; this is the design's logic, not a measured figure.

Every high phase held 50 us (two writes, then two reads, the second a switch), at ff_hot (`make longhigh`,
doc/runs/longhigh.txt, commit 4ead39f, every block drawn and extracted): each read made one READ pulse; after it READ
stayed within 0.013% of VDD of VSS, DONE above 99.97% of VDD and Q within 0.1 mV of its rail to the clock's fall.

Standby in each clock state (`make standby-high`, doc/runs/standby_high.txt, commit 48fd9d2, every block drawn and
extracted; ff_hot, 1.32 V, 85 C; rows 0 to 14 one word and row 15 its inverse, row 15 read last; 50 us idle, the mean
current over its last 10 us), against the 1.14 uA budget (the specification's limit, 1.2 uA, is on the clock stopped
low):

| clock stopped | after | standby current | by block: columns, replica, decoder, write drivers, timing (uA) |
|---|---|---|---|
| high | a read | 1.127 uA | 0.736, 0.046, 0.141, 0.140, 0.064 |
| high | a cycle with RE = WE = 0 | 1.138 uA | 0.736, 0.057, 0.136, 0.140, 0.068 |
| high | a write | 3.303 uA (not a standby state) | 0.900, 0.057, 1.852, 0.402, 0.092 |
| low | a read | 1.124 uA | 0.736, 0.059, 0.136, 0.140, 0.054 |

Stop the clock low, or high after a read or a cycle with RE and WE low; after a write the write wordline and the line
drivers' supply stay on until the clock falls.

## Timing

```
              |<-------------- tCYC ---------------->|
              |<------ tCKH ------>|<---- tCKL ----->|
               ____________________                   ____________
 CLK    ______/                    \_________________/
              |                    |                 |
              |                    |<-tH->|   |<-tSU->|
 ______ ______|____________________|______ __________|____________
 A D RE  X    |   held still       |       X  next    |  held
 WE     ______|____________________|______/ \_________|____________
              |                                      |
              |<--- tCQ --->|                        |
 ______________________________ ______________________|____________
 Q        previous word        X  word at A (read)
 ______________________________/\______________________|____________
```

The inputs are not registered: A, D, RE and WE must be still through the whole high phase, and may change only
tH after the clock's fall; they must have settled tSU before the next rise. Times from 50% of the clock to 50% of
the signal.

| parameter | symbol | value | conditions, source and run |
|---|---|---|---|
| clock period, minimum | tCYC | 9.5 ns | tCKH + tCKL; every bench runs at it (benches/cycle.inc), run O |
| clock high time, minimum | tCKH | 6 ns | the read must be over, RWL and RDL down, before the clock falls (R35). At ss_cold under the 120 mV step down at the clock edge, nominal, they fall 5.57 ns after the clock's rise (0.43 ns before its fall; `bounce`, run O); READ's end spreads over 0.41 ns across 50 mismatch samples at ss_cold without the step (2.99 to 3.40 ns, `mismatch`, run O), the latest 0.27 ns after the nominal (3.13 ns): 0.16 ns is left counted from the nominal, 0.02 ns with the whole spread. At the other corners the lines fall at least 1.92 ns before the clock. Shorter high times were not run |
| clock low time, minimum | tCKL | 3.5 ns | the replica back within 10% of its reset rails: 1.2 ns at ss_cold, at ss, 85 C, 1.08 V and with ss_cold's best-case passives, 1.0 ns or less (the sweep's end) at the other corners and crossings, commit ee821c2 (`make lowtime`, doc/runs/lowtime.txt, extracted column and replica); in run O every mismatch run at the 3.5 ns low phase had the replica within 0.01% of its rails before each rise; the low-phase sweep was not run again on the drawn periphery, whose RSUPB gate adds ACC's rise to the low phase |
| input setup to the clock's rise | tSU | 0.2 ns | least setup that still read right: -0.2 ns (ss_cold) to 0 ns (ff_hot), commit ee821c2, from a sweep of the inputs' time at a 5 ns low phase (`make lowtime`); the benches give 2.4 ns |
| input hold after the clock's fall | tH | 1 ns | the benches' setting (inputs change 1 ns after the fall in every bench, run O); the least hold was not measured. No input may change while the clock is high. |
| clock to Q, worst switch read | tCQ | 3.5 ns max | at each corner in the table below (run O, every drawn block extracted) |

The model's access times (`model_clk_to_q_ns`, and Q rising and falling apart: `model_clk_to_q_rise_ns`,
`model_clk_to_q_fall_ns`) are in the corner table below. A switch read whose Q falls is the slow one at every corner
(the stack-driven fall of RBL against the pull-up still on); Q rises in about half the time.

![switch read at tt](switch_read.png)

The switch read at tt, nominal (no mismatch), from `benches/wave.sp` (`make plots`): one loaded column with the
timing block, the decoder's slices for rows 14 and 15, the replica and a write driver (benches/onecol.inc), every
drawn block extracted. Row 15 holds 1 and row 14 holds 0; cycle 3 reads row 15, cycle 4 row 14 (Q falls: RBLB
rises), cycle 5 row 15 (Q rises: RBL rises). The picture is from `make plots` on commit dc63d06 (`signoff sim
signoff/linebuffer.toml wave --corner tt`); the datasheet's clock-to-Q figures are the whole macro's (`bounce`'s run
without bounce, below).

## Operating conditions

| symbol | parameter | min | typ | max | unit |
|---|---|---|---|---|---|
| VDD | supply | 1.08 | 1.2 | 1.32 | V |
| T | temperature | -40 | 27 | 85 | C |
| supply bounce | step on VDD through the bench supply impedance during READ, 0.5 ns edges | | | 120 | mV |

## Characterisation corners

From signoff/corners.toml (locked). Every corner's bench supply network is 1 ohm and 0.1 nH in series with VDD; the
bench logic supply `vlogic` equals VDD.

| name | MOS | VDD, V | T, C | resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 1.20 | 27 | typical |
| ss_cold | ss | 1.08 | -40 | wcs |
| ff_hot | ff | 1.32 | 85 | bcs |
| sf_hot | sf (slow n, fast p) | 1.08 | 85 | wcs |
| fs_cold | fs (fast n, slow p) | 1.08 | -40 | wcs |

Outside CI, the crossings of these ranges were run once on the shortest benches (`write` and nominal `mismatch`,
`make crossings`, doc/runs/crossings.txt, commit de8eb93, extracted column and replica): ss at -40 C and 1.32 V, ss
at 85 C and 1.08 V, ff at 85 C and 1.08 V, ff_hot with wcs passives, ss_cold with bcs passives; every row was met at
each, the nominal read margin 55.5 to 80.1% of the switch's time.

## Figures at every corner

Each cell is the worst over the corner's runs (mismatch: over its 50 samples). '-' where the specification sets no
run at that corner.

| figure | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | source | run |
|---|---|---|---|---|---|---|---|---|
| clock to Q, worst switch read, whole macro (read_access), ns | <= 3.5 | 1.183 | 1.956 | 0.8465 | 1.543 | 1.533 | every drawn block extracted | O |
| clock to Q, slow corner (read_access_slow, stretch), ns | <= 2.5 | - | 1.956 (met) | - | - | - | every drawn block extracted | O |
| clock to Q under a 120 mV step down at the clock edge (bounce), ns |  | 1.449 | 2.808 | 0.942 | 1.974 | 2.050 | every drawn block extracted | O |
| clock to Q, model, ns (model_clk_to_q_ns) |  | 1.207 | 1.992 | 0.855 | 1.563 | 1.559 | model | O |
| clock to Q rising, model, ns (model_clk_to_q_rise_ns) |  | 0.709 | 1.185 | 0.499 | 0.916 | 0.922 | model | O |
| clock to Q rising, whole macro, ns (the model bench's transistor run) |  | 0.691 | 1.152 | 0.4936 | 0.897 | 0.8973 | every drawn block extracted | O |
| clock to Q falling, model, ns (model_clk_to_q_fall_ns) |  | 1.207 | 1.992 | 0.855 | 1.563 | 1.559 | model | O |
| clock to Q falling, whole macro, ns (the model bench's transistor run) |  | 1.183 | 1.956 | 0.8464 | 1.543 | 1.533 | every drawn block extracted | O |
| model against transistors, read access (model_agreement), % | <= 10 | 2.605 | 2.900 | 1.094 | 2.118 | 2.753 | model and every drawn block extracted | O |
| model's clock to Q at ss_cold (model_read_access, the project's own row), ns | <= 3.5 | - | 1.992 | - | - | - | model | O |
| write, WWL 50% to cell crossing (write_time), ns | <= 1.5 | 0.1320 | 0.2093 | 0.0945 | 0.1815 | 0.1633 | every drawn block extracted | O |
| bits read wrong, checkerboard and inverse (function), bits | 0 | 0 | 0 | 0 | 0 | 0 | every drawn block extracted | O |
| unselected write wordline, highest (macro), mV |  | 151.0 | 125.3 | 169.5 | 148.3 | 124.1 | every drawn block extracted | O |
| read pair from its rails before a switch (bounce's access pattern), mV |  | 0.08 | 0 | 3.93 | 0.53 | 0 | every drawn block extracted | O |
| switch read energy (read_energy), pJ | <= 3 | 2.656 | - | - | - | - | every drawn block extracted | O |
| hold read over switch read (hold_energy_ratio, stretch) | <= 0.30 | 0.6552 (missed) | - | - | - | - | every drawn block extracted | O |
| switch read energy, model, pJ (model_switch_read_pj) |  | 2.723 | 2.132 | 3.591 | 2.245 | 2.146 | model | O |
| hold read energy, model, pJ (model_hold_read_pj) |  | 1.826 | 1.414 | 2.397 | 1.485 | 1.447 | model | O |
| write energy, 16 bitline pairs toggled, model, pJ (model_write_pj) |  | 2.010 | 1.560 | 2.578 | 1.641 | 1.589 | model | O |
| standby current, clock stopped low (standby_leakage), uA | <= 1.2 | - | - | 1.092 | - | - | every drawn block extracted | O |
| standby current, model, uA (model_standby_ua) |  | 0.0200 | 0.001403 | 0.8786 | 0.1524 | 0.007313 | model | O |
| mismatch: wrong data out (mismatch_read), bits | 0 | 0 | 0 | 0 | 0 | 0 | every drawn block extracted | O |
| mismatch: stored bits changed (mismatch_flips), bits | 0 | 0 | 0 | 0 | 0 | 0 | every drawn block extracted | O |
| mismatch: RWL 50% to read pair crossing (mismatch_delay), ns | <= 1.5 | 0.3536 | 0.5815 | 0.2639 | 0.5105 | 0.4257 | every drawn block extracted | O |
| mismatch: read margin, RDL's fall after the rising line's 0.9 VDD, least, ns |  | 0.665 | 1.210 | 0.441 | 0.872 | 0.858 | every drawn block extracted | O |
| mismatch: read margin over the switch's time, least, % | >= 20 (budget) | 54.6 | 67.4 | 46.0 | 56.8 | 57.2 | every drawn block extracted | O |
| mismatch: READ's end after the clock's rise, ns (R12, R35) |  | 1.89..2.06 | 2.99..3.40 | 1.40..1.52 | 2.39..2.65 | 2.36..2.64 | every drawn block extracted | O |
| mismatch: RDL 50% less RWL 50% at the far column, rise / fall, ps (R18) |  | -49..-61 / -63..-82 | -87..-104 / -119..-157 | -37..-44 / -34..-59 | -66..-77 / -59..-98 | -66..-78 / -89..-117 | every drawn block extracted | O |
| bounce: READ's end after the clock's rise, without / with the step, latest, ns (R35) |  | 1.941 / 2.415 | 3.127 / 4.667 | 1.440 / 1.625 | 2.471 / 3.210 | 2.450 / 3.398 | every drawn block extracted | O |
| bounce: the read row's RWL and RDL fall before the clock's fall, least, ns (R35) |  | 3.116 | 0.431 | 4.055 | 2.184 | 1.919 | every drawn block extracted | O |
| bounce: bits read wrong (bounce_read), bits | 0 | 0 | 0 | 0 | 0 | 0 | every drawn block extracted | O |
| bounce: growth of clock to Q (bounce_growth), % | <= 35 | 22.46 | 43.54 (missed) | 11.31 | 27.99 | 33.76 | every drawn block extracted | O |
| read margin, nominal, over the switch's time (read_margin_nominal, the project's own row), % | >= 20 | - | - | 59.95 | - | - | every drawn block extracted | O |
| RWL 50% to read pair crossing, column alone (rwl_to_cross, signoff/column.toml), ns | <= 1.5 | 0.326 | 0.538 | 0.248 | 0.470 | 0.393 | extracted column | O |
| RWL 50% to DET 50%, replica alone (rwl_to_det, signoff/replica.toml), ns | <= 2.0 | 1.126 | 1.731 | 0.863 | 1.430 | 1.355 | extracted replica | O |
| READ 50% to the far RWL and RDL 50%, decoder alone (read_to_far_rwl_rdl, signoff/decoder.toml), ns | <= 0.45 | 0.243 | 0.396 | 0.171 | 0.301 | 0.325 | extracted decoder slices | O |
| WRITE 50% to WBL 50%, write driver alone (write_to_wbl, signoff/wdriver.toml), ns | <= 0.30 | 0.153 | 0.235 | 0.104 | 0.181 | 0.200 | extracted write driver | O |
| CLK 50% to READ 50%, timing block alone (clk_to_read, signoff/timing.toml), ns | <= 0.25 | 0.152 | 0.235 | 0.116 | 0.188 | 0.194 | extracted timing block | O |

The model's parameters at each corner, as run O's model bench wrote them (build/signoff/linebuffer/spec/model/
CORNER/model.params, from the block decks model/decks/periphery.sp and column.sp, every drawn block extracted). The
last four are the datasheet's cycle, written beside them for the model's checks.

| parameter | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| vdd_v | 1.2 | 1.08 | 1.32 | 1.08 | 1.08 |
| t_cycle_ns | 9.5 | 9.5 | 9.5 | 9.5 | 9.5 |
| t_clk_rwl_ns | 0.3896 | 0.6378 | 0.2735 | 0.4869 | 0.513 |
| t_rwl_q_rise_ns | 0.3189 | 0.5467 | 0.2258 | 0.4288 | 0.4091 |
| t_rwl_q_fall_ns | 0.8172 | 1.354 | 0.5814 | 1.076 | 1.046 |
| t_rwl_q_hold_ns | 0 | 0 | 0 | 0 | 0 |
| e_switch_rise_pj | 0.06661 | 0.05305 | 0.08791 | 0.05602 | 0.0519 |
| e_switch_fall_pj | 0.04563 | 0.03669 | 0.06124 | 0.03898 | 0.03545 |
| e_read_periphery_pj | 1.826 | 1.414 | 2.397 | 1.485 | 1.447 |
| e_write_bit_pj | 0.04531 | 0.03551 | 0.0553 | 0.03699 | 0.03587 |
| e_write_periphery_pj | 1.285 | 0.9921 | 1.693 | 1.049 | 1.015 |
| e_nop_pj | 0.1511 | 0.1177 | 0.2118 | 0.1302 | 0.12 |
| p_leak_uw | 0.024 | 0.001516 | 1.16 | 0.1646 | 0.007898 |
| t_high_min_ns | 6 | 6 | 6 | 6 | 6 |
| t_low_min_ns | 3.5 | 3.5 | 3.5 | 3.5 | 3.5 |
| t_setup_ns | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |
| t_hold_ns | 1 | 1 | 1 | 1 | 1 |

The model's switch read at ff_hot (3.59 pJ) is above the 3 pJ that the specification sets at tt only. Its standby current is 0.879 uA at ff_hot against the transistors' 1.092 uA (`leakage`, after the adverse pattern, a 50 us idle): the model's idle current comes from 20 us idles of the two block decks and has no data pattern, so the transistor figure is the standby figure of this datasheet.

![the figures at each corner](corners.png)

`doc/plots/corners.py` (`make plots`) draws clock to Q at each corner against its 3.5 ns limit, with the model's
access time beside it where the run has it, and the energy per read at each corner from the model, with the
transistors' switch and hold read at tt marked. The committed picture is drawn from run O's `values.csv` and its
model bench's logs (`make plots VALUES=... VALUES_RUN=...`).

## Energy and power

Whole macro, tt, every drawn block extracted, run O (`energy`: whole clock cycles, 8 checkerboard switch reads then
8 hold reads, the supply energy from the ideal source's own current):

| access | energy per access | notes |
|---|---|---|
| switch read | 2.656 pJ | 2.321 pJ in the high phase, 0.335 pJ in the low phase (the replica's reset among it); limit 3 pJ |
| hold read | 1.740 pJ | 0.655 of the switch read (stretch row 0.30: missed); part of it charges the line drivers' switched supply, which cuts their leakage in standby (design review R22) |
| write | 2.010 pJ (model) | all 16 write bitline pairs toggled; 1.285 pJ with none (`e_write_periphery`), 0.0453 pJ a toggled pair (`e_write_bit`): the model, run O; no transistor bench measures a write's energy |

In the kit macros' unit a switch read every cycle is 2.656 uW/MHz, 0.280 mW at the 9.5 ns period (arithmetic from
run O's figure).

Standby, clock stopped low, whole macro, ff_hot (1.32 V, 85 C), every drawn block extracted, run O (`leakage`: 50 us
idle after writes and reads, the mean current over the last 10 us, each block on its own supply ammeter): 1.092 uA
after the adverse pattern (rows 0 to 14 one word, row 15 its inverse, read last), 1.035 uA after the checkerboard; the
idle read pairs within 2.53 and 1.70 mV of their rails. Limit 1.2 uA, budget 1.14 uA.

| block | adverse pattern, uA | checkerboard, uA |
|---|---|---|
| the 16 columns (cores, keepers, read stacks, output inverters) | 0.740 | 0.649 |
| replica | 0.059 | 0.059 |
| decoder and line drivers | 0.136 | 0.136 |
| write drivers | 0.103 | 0.138 |
| timing | 0.054 | 0.054 |
| whole macro | 1.092 | 1.035 |

With the clock stopped high after a read, or after a cycle with RE and WE low, 1.127 and 1.138 uA (the table under
Operation). Other corners, from the model only (`model_standby_ua`,
run O): 0.0200 uA (tt), 0.00140 uA (ss_cold), 0.879 uA (ff_hot), 0.152 uA (sf_hot), 0.00731 uA (fs_cold).

## Mismatch and supply bounce

Mismatch (`mismatch`, run O, every drawn block extracted): one loaded column with the timing block, the decoder's
slices for rows 14 and 15, the replica and a write driver, mismatch in every device, 50 fixed-seed samples at each of
the five corners, at the 3.5 ns low phase; both switch directions. In all 250 runs: no wrong data out and no stored
bit changed; RWL 50% to the pair's crossing at most 0.582 ns (ss_cold); the column's rising line at RDL's fall at
least 97.97% of VDD, and RDL's fall at least 0.441 ns, 46.0% of the switch's time, after that line passed 0.9 VDD
(ff_hot; the architecture's budget is 20%); the replica's lines and DONE within 0.01% of their reset rails before
every rise; READ ended 2.99 to 3.40 ns after the clock's rise at ss_cold and 1.40 to 1.52 ns at ff_hot; RDL leads RWL
at the far column at both edges, by 37 to 104 ps on the rise and 34 to 157 ps on the fall.

Supply bounce (`bounce`, run O, every drawn block extracted): the whole macro's switch reads of the access pattern
(each after a hold read), first without a step, then in six cases of a 120 mV step of 0.5 ns edges on the bench's
ideal source, which reaches VDD through 1 ohm and 0.1 nH: the step starts at the clock edge, at RWL 50% or mid-fight,
down or up, and ends at the clock's fall; two switch reads a case. The worst case at every corner is the step down at
the clock edge. No bit read wrong at any corner at the 3.5 ns sample. Clock to Q bounced: 1.449 ns (tt), 2.808
(ss_cold), 0.942 (ff_hot), 1.974 (sf_hot), 2.050 (fs_cold); it grows by 22.46%, 43.54%, 11.31%, 27.99% and 33.76% over
the same corner without the step, against a limit of 35%: missed at ss_cold (out of reach for this read path: three
recorded attempts, doc/attempts/, named in the lock). Under the step READ ends at most 4.67 ns after the clock's rise
at ss_cold, and the read row's RWL and RDL fall 0.43 ns before the clock's fall (the high phase's minimum above). At
ss, -40 C every segment of the read slows by 16 to 74% between a static 1.08 V and 0.96 V (`make segments`,
doc/runs/segments.txt, commit 48fd9d2).

## Physical layout

The column and the replica column are drawn (`layout/column.tcl`, `layout/replica.tcl`, Magic, `make layout`; both
from the cell and the column pull-up circuit that `layout/cells.tcl` draws). The column: sixteen 10T cells as a unit
array with rows mirrored in pairs and a substrate tie and an n-well tie in every row pair, and the column pull-up
circuit with its output inverters below row 0. The 6T core sits between the read bitlines, cross-coupled locally on
poly; the read stacks run vertically on the cell's edges, their bitline drains shared by two mirrored rows; bitlines
on Metal2, wordlines on Metal3 strapped on the column's axis; every port labelled on metal. Run O (`signoff run
signoff/column.toml`): zero errors in the kit's KLayout DRC deck, an LVS match (173 devices, 38 ports).
`layout/rules.py` on the column's GDS (run O): the farthest point of an N+ area outside NWell from a substrate tie
1.985 um (LU.b, limit 20 um); no line wide enough for the wide-metal spacing rules.

The replica, at the far end of the read wordlines: sixteen cells of the same drawing with their write port tied (the
write wordline a pad on the VDD strap, WBL on VSS, WBLB on VDD) and their RBLB-side stacks' drains left off RBLB, the
pull-up circuit enabled by EN on a track of its own, and below it a band with the OR2, the reset devices, the DET
stage and a 0.6 um lag; only the read wordlines reach the edge that the last data column abuts, and RDL comes in on
its own track to the OR2 alone. `signoff run signoff/replica.toml` (run N): `SIGNOFF PASS`, zero DRC errors, an LVS
match, the row `rwl_to_det` met at every corner; two data columns and the replica abutted match their schematic
(`make pair-lvs`, doc/runs/pair_lvs.txt, commit 51aed35: 547 devices, 43 ports); LU.b 4.345 um.

The periphery is drawn as leaves (README.md, 'The drawn periphery'), each signed off alone in run N: the decoder as
seven slices (`signoff/decoder.toml`: a row's write and read slices side by side at the 3.05 um row pitch, 30.11 um
wide, RWL and WWL on Metal3 at the column's wordline ports; RDL's slice; the switches and the predecoders, 8.32 um
tall, the column pull-up circuit's band), the write driver at the 5.10 um column pitch (`signoff/wdriver.toml`, WBL
and WBLB on Metal2 at the column's ports) and the timing block (`signoff/timing.toml`). The leaves are not yet
placed as one macro: its layout, LEF and area are the next stage.

| figure | value | source |
|---|---|---|
| cell pitch | 5.10 x 3.05 um | drawn |
| column on pitch | 5.10 x 57.12 um | drawn |
| column, drawn extent | 5.50 x 57.31 um, 315.2 um2 (`column.area_um2`) | drawn, run O |
| replica on pitch | 5.10 x 65.16 um (the column's 57.12 and a 7.85 um band) | drawn |
| replica, drawn extent | 5.50 x 65.16 um, 355.6 um2 (`replica.area_um2`) | drawn, commit 0bb224c |
| 16 data columns and the replica on pitch | 86.7 um wide; 4,661 um2 for the 16 columns | arithmetic from the pitch; not drawn as one |
| decoder's read and write slices, a row | 20.15 x 3.05 and 9.96 x 3.05 um (72.9 and 36.1 um2) | drawn, run N |
| decoder's RDL slice | 26.29 x 4.13 um, 123.6 um2 | drawn, run N |
| the switches, read predecode NAND3, NAND2, inverter | 10.90, 3.30, 2.25 and 1.65 um wide, 8.32 um tall (90.7, 27.5, 18.7, 13.7 um2) | drawn, run N |
| write driver | 5.10 x 7.24 um, 40.1 um2 | drawn, run N |
| timing block | 51.73 x 7.65 um, 395.7 um2 | drawn, run N |
| RBL, RBLB wiring | 8.34, 8.22 fF | extracted (capacitance only, all coupling to ground), commit 48fd9d2 |
| RBL, RBLB whole load | 17.40, 17.28 fF | the extraction's wiring and devices, ss_cold (benches/rblload.py, doc/runs/segments.txt, commit 48fd9d2) |
| WBL, WBLB wiring | 12.12, 12.41 fF | extracted, commit 51aed35 |
| a column's segment of RWL, WWL, RDL | 2.23, 1.67, 3.76 fF | extracted, commit 4b0373a (the wordlines and RDL are unchanged since) |
| replica's RBL, RBLB wiring | 9.63, 6.80 fF | extracted, commit 0bb224c |
| replica, `rwl_to_det` (RWL 50% to DET 50%, alone) | 1.126 (tt), 1.731 (ss_cold), 0.863 (ff_hot), 1.430 (sf_hot), 1.355 (fs_cold) ns, budget 2.0 ns | extracted, run O |

![the drawn column](column_layout.png)

The whole column and, beside it, the column pull-up circuit with rows 0 and 1 magnified (`make plot`, from the
column's GDS).

![the drawn replica](replica_layout.png)

The whole replica and, beside it, its pull-up circuit and band magnified (`make plot`, from the replica's GDS).

![the drawn periphery](periphery_layout.png)

The periphery's leaves, each apart (`make plot`, `layout/plot_periphery.py`, from their GDS files): at the top a row
pair of the decoder (the write slice, then the read slice, the rows mirrored about their shared VDD rail); below it
RDL's slice, the switches, the read predecode NAND3, the address NAND2 and inverter; at the bottom the timing block
and a write driver.

## Views

| view | file | what it holds |
|---|---|---|
| transistor netlist | `cells/linebuffer.spice` (the decoder's top and the macro's, typed out by `cells/gen_linebuffer.py`) and the blocks it includes | every device, devices only; `cells/linebuffer_wired.spice` adds the wires between the blocks for simulation |
| layout of each block | `layout/column.tcl`, `layout/replica.tcl`, `layout/decoder_rows.tcl`, `layout/decoder_pre.tcl`, `layout/wdriver.tcl`, `layout/timing.tcl` (Magic, `make layout`) | every block drawn as a leaf; their extractions are what every bench simulates |
| real-number model | `model/linebuffer.sv` | the macro's pins at logic speed: each read's Q edges at t_clk_rwl + t_rwl_q of the bit's direction (no edge on a hold bit), energy per access by switching bits, toggled write bitlines and the periphery, leakage while the clock is stopped; a parameter file per corner (`+params=PATH`, written by `model/characterise.py`); RE = WE = 1 is a write with a warning; an X on a pin, an input moving inside the high phase or its setup and hold, and a short high or low phase are flagged as `linebuffer: VIOLATION` and make what they spoil X |

The model agrees with the whole macro's transistors within 2.90% on the read access at every corner (run O, the
`model_agreement` row). Its testbench (`make model-test`) checks it against a reference memory with a fixed seed.

## Records from the model

Records too long for CI come from the model (`make model-records`, doc/runs/model_records.txt, with the parameters of
run O, every drawn block extracted); every figure there is the model's, and no transistor run is made: every address
pair and data pattern read right (worst access 1.992 ns at ss_cold); a line of the image sensor's energy (62.5 pJ a
line at tt for a 10 us line time); the 64-row option's estimate (3.48 ns at ss_cold and 3.62 pJ at tt; its decode
allowance is still the record script's for the stage 3 NOR3 path, not this decoder's).

## Not met, and not done

From signoff/pending (run O):
- `bounce_growth`: 43.54% at ss_cold against 35%, the step down at the clock edge (33.76% at fs_cold, met); out of
  reach for this read path: three recorded attempts on the stage-4 design made the read faster and never the growth
  smaller (doc/attempts/), named in the lock.
- Stretch row, printed and gating nothing: `hold_energy_ratio` 0.655 against 0.30.
- `ci_budget`: the sign-off run's simulations sum 294 core-minutes (run O), against about 180; held to two cores CI
  takes longer than the 110 minutes planned (README.md). The drawn leaves' extractions carry every finger as a device.
- `read_to_rwl_after_r25`: READ to the far RWL at ss_cold in the Q-rising read 371.0 ps against 362.8 ps before the
  line drivers' switches followed the access (`make segments`).
- Not measured anywhere: the input pins' capacitance, the least input hold time, a clock high time under 6 ns, a
  write's energy on transistors (the model's only), the shortest low phase on the drawn periphery (`make lowtime` is
  from commit ee821c2), the assembled macro (its layout, LEF, area and whole-macro run: the next stage).
