# solidread-linebuffer: datasheet

```
Name             : solidread-linebuffer
Size             : 16 words x 16 bits
Column mux       : 1 (one column per bit)
Number of ports  : 1 (read or write in each cycle)
Devices          : sg13_lv NMOS and PMOS only (IHP SG13G2), one supply VDD, 1.2 V nominal
Area             : column 315.2 um2 as drawn (5.50 x 57.31 um); the whole macro is not drawn (see Physical layout)
```

Every figure below names the run that made it and its source. Run **K** is `.ci/run` on a clean clone of commit
`4b0373a` (2026-12-26), which runs `signoff run signoff/linebuffer.toml` (ends `SIGNOFF OPEN`) and
`signoff run signoff/column.toml` (ends `SIGNOFF PASS`); its figures are typed from its `values.csv` and its
benches' logs, as README.md gives them. "Extracted column" means the drawn column's Magic extraction (capacitance
only) simulated with the replica, decoder, write drivers and timing block as schematics with wire loads from the
drawing; signoff's own `values.csv` calls such a run 'schematic', since the replica's bitcells are. "Model" is the
real-number SystemVerilog model (`model/linebuffer.sv`), characterised at each corner from block runs
(`model/characterise.py`) by the `model` bench of run K. Records outside CI name their own make target and commit.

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
- read access (clock to Q, worst switch read, whole macro, extracted column) 0.847 to 1.912 ns over the five corners
  (run K), limit 3.5 ns;
- every read right under a 120 mV supply step at the 3.5 ns sample (run K; bounced clock to Q at most 2.767 ns);
- self-timed read: one READ pulse a high phase, however long the clock stays high;
- separate write bitlines: write 0.096 to 0.219 ns from wordline to cell (run K);
- static outputs, held between reads; no precharge, no sense amplifier, no bitline equalisation;
- switch read 2.512 pJ, hold read 1.593 pJ at tt; standby 1.112 uA at ff_hot, 1.32 V, 85 C, clock stopped low
  (run K).

## Block diagram

```
 CLK RE WE ──►┌───────────────────────────────┐ READ, RSUPB, WRITE, WRITEB, RSTR
              │ timing: clock buffer,         ├──────────────────────────┐
              │ READ = CLK·RE·/WE·/DONE,      │◄── DET ───────────┐      │
              │ WRITE = CLK·WE, RSTR = /CLK,  │                   │      │
              │ DONE latch: set DET, clr RSTR │                   │      │
              └───────────────────────────────┘                   │      │
 A[3:0] ──►┌────────────────────────┐ RWL[15:0], WWL[15:0], RDL   │      │
           │ decoder: NAND2 predec; ├──────┬─────── … ───────┬────┤      │
           │ NAND3(A1A0, READ), NOR2│  ┌───┴───┐        ┌────┴────┴─┐    │
           │ + 2 inv per read line; │  │column0│  …x16  │ replica   │    │
           │ RDL: same, no address  │  │16 cell│        │ 17th col, │    │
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
| CLK | input | clock, both edges | rise starts the access and switches on the read line drivers' supply; fall ends a write, resets the replica and clears DONE | about 15 fF (cells/timing.spice, estimate): the READB NAND3 and two inverters |
| RE | input | level, held through the high phase | read enable: read when RE = 1 and WE = 0 | one inverter, PMOS 0.30 / NMOS 0.15 um (capacitance not measured) |
| WE | input | level, held through the high phase | write enable; wins over RE | gates of PMOS 0.60 + 0.40 + 0.80 um and NMOS 0.15 + 2.4 + 2.0 um in the timing block (capacitance not measured) |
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
| stopped low | x | x | standby (the standby figure): the read line drivers' supply switched off | held by the keepers |
| stopped high | as set at the rise | | one READ pulse only (the DONE latch holds READ off until the clock falls); the read line drivers' supply stays on | held |

A read is a switch read on every bit whose value differs from the last value read in that column, and a hold read on
the others; the access time of a read is set by its switch bits. After power-up each pair's state is unknown: take
the first read as a switch read. A write does not move Q: READ needs WE low (cells/timing.spice), so the read pairs
stay held by their keepers; this is the design's logic, not a measured figure.

The clock stopped high was run once at ff_hot for 50 us on the stage 3 design (`make longhigh`,
doc/runs/longhigh.txt, commit 1e2e584, extracted column): one READ pulse in the high phase, DONE above 99.99% of VDD,
Q within 0.02 mV of its rail; it was not run again on this design. Standby with the clock stopped high after a read
(RE high, WE low; `make standby-high`, doc/runs/standby_high.txt): 2.566 uA at ff_hot, one READ pulse, the pairs within 2.92 mV of their rails (commit 23a70ab): the read line drivers' supply switches stay on while the clock is high, so their line PMOS leak; stop the clock low for standby (the project's own pending row `standby_clock_high`). Standby with the clock stopped
low, the datasheet's standby figure, is below.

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
| clock period, minimum | tCYC | 9.5 ns | tCKH + tCKL; every bench runs at it (benches/cycle.inc), run K |
| clock high time, minimum | tCKH | 6 ns | READ ends (READ's 50% fall) at most 4.08 ns after the clock's rise at ss_cold over 50 mismatch samples (run K); shorter high times were not run |
| clock low time, minimum | tCKL | 3.5 ns | the replica back within 10% of its reset rails: 1.2 ns at ss_cold, at ss, 85 C, 1.08 V and with ss_cold's best-case passives, 1.0 ns or less (the sweep's end) at the other corners and crossings, commit 23a70ab (`make lowtime`, doc/runs/lowtime.txt, extracted column); in run K every mismatch run at the 3.5 ns low phase had the replica within 0.006% of its rails before each rise |
| input setup to the clock's rise | tSU | 0.2 ns | least setup that still read right: -0.2 ns (ss_cold) to 0 ns (ff_hot), commit 23a70ab, from a sweep of the inputs' time at a 5 ns low phase (`make lowtime`); the benches give 2.4 ns |
| input hold after the clock's fall | tH | 1 ns | the benches' setting (inputs change 1 ns after the fall in every bench, run K); the least hold was not measured. No input may change while the clock is high. |
| clock to Q, worst switch read | tCQ | 3.5 ns max | at each corner in the table below (run K, extracted column) |

The model's access times (`model_clk_to_q_ns`, and Q rising and falling apart: `model_clk_to_q_rise_ns`,
`model_clk_to_q_fall_ns`) are in the corner table below. A switch read whose Q falls is the slow one at every corner
(the stack-driven fall of RBL against the pull-up still on); Q rises in about half the time.

![switch read at tt](switch_read.png)

The switch read at tt, nominal (no mismatch), from `benches/wave.sp` (`make plots`): one loaded column with the
timing block, the decoder's lines for rows 14 and 15, the replica and a write driver (benches/onecol.inc), the column
extracted. Row 15 holds 1 and row 14 holds 0; cycle 3 reads row 15, cycle 4 row 14 (Q falls: RBLB rises), cycle 5
row 15 (Q rises: RBL rises). The picture is from `make plots` on commit 36458c1 (`signoff sim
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
`make crossings`, doc/runs/crossings.txt, commit 23a70ab, extracted column): ss at -40 C and 1.32 V, ss at 85 C and
1.08 V, ff at 85 C and 1.08 V, ff_hot with wcs passives, ss_cold with bcs passives; every row was met at each.

## Figures at every corner

Each cell is the worst over the corner's runs (mismatch: over its 50 samples). '-' where the specification sets no
run at that corner.

| figure | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | source | run |
|---|---|---|---|---|---|---|---|---|
| clock to Q, worst switch read, whole macro (read_access), ns | <= 3.5 | 1.179 | 1.912 | 0.8473 | 1.526 | 1.504 | extracted column | K |
| clock to Q, slow corner (read_access_slow, stretch), ns | <= 2.5 | - | 1.912 (met) | - | - | - | extracted column | K |
| clock to Q under a 120 mV step down at the clock edge (bounce), ns |  | 1.439 | 2.767 | 0.948 | 1.961 | 2.032 | extracted column | K |
| clock to Q, model, ns (model_clk_to_q_ns) |  | 1.176 | 1.919 | 0.848 | 1.523 | 1.507 | model | K |
| clock to Q rising, model, ns (model_clk_to_q_rise_ns) |  | 0.675 | 1.101 | 0.489 | 0.871 | 0.866 | model | K |
| clock to Q rising, whole macro, ns (the model bench's transistor run) |  | 0.6765 | 1.097 | 0.4928 | 0.874 | 0.865 | extracted column | K |
| clock to Q falling, model, ns (model_clk_to_q_fall_ns) |  | 1.176 | 1.919 | 0.848 | 1.523 | 1.507 | model | K |
| clock to Q falling, whole macro, ns (the model bench's transistor run) |  | 1.18 | 1.912 | 0.8473 | 1.526 | 1.504 | extracted column | K |
| model against transistors, read access (model_agreement), % | <= 10 | 0.3221 | 0.3451 | 0.7711 | 0.3432 | 0.2328 | model and extracted column | K |
| model's clock to Q at ss_cold (model_read_access, the project's own row), ns | <= 3.5 | - | 1.919 | - | - | - | model | K |
| write, WWL 50% to cell crossing (write_time), ns | <= 1.5 | 0.1394 | 0.2188 | 0.0964 | 0.1912 | 0.1687 | extracted column | K |
| bits read wrong, checkerboard and inverse (function), bits | 0 | 0 | 0 | 0 | 0 | 0 | extracted column | K |
| unselected write wordline, highest (macro), mV |  | 136.1 | 126.0 | 161.5 | 135.6 | 118.9 | extracted column | K |
| read pair from its rails before a switch (bounce's access pattern), mV |  | 0.19 | 0 | 3.72 | 0.57 | 0 | extracted column | K |
| switch read energy (read_energy), pJ | <= 3 | 2.512 | - | - | - | - | extracted column | K |
| hold read over switch read (hold_energy_ratio, stretch) | <= 0.30 | 0.6343 (missed) | - | - | - | - | extracted column | K |
| switch read energy, model, pJ (model_switch_read_pj) |  | 2.577 | 2.006 | 3.403 | 2.128 | 2.022 | model | K |
| hold read energy, model, pJ (model_hold_read_pj) |  | 1.671 | 1.28 | 2.198 | 1.36 | 1.316 | model | K |
| write energy, 16 bitline pairs toggled, model, pJ (model_write_pj) |  | 2.009 | 1.543 | 2.576 | 1.64 | 1.581 | model | K |
| standby current, clock stopped low (standby_leakage), uA | <= 1.2 | - | - | 1.112 | - | - | extracted column | K |
| standby current, model, uA (model_standby_ua) |  | 0.02162 | 0.001589 | 0.8984 | 0.1528 | 0.008182 | model | K |
| mismatch: wrong data out (mismatch_read), bits | 0 | 0 | 0 | 0 | 0 | 0 | extracted column | K |
| mismatch: stored bits changed (mismatch_flips), bits | 0 | 0 | 0 | 0 | 0 | 0 | extracted column | K |
| mismatch: RWL 50% to read pair crossing (mismatch_delay), ns | <= 1.5 | 0.3646 | 0.6335 | 0.2685 | 0.5358 | 0.4464 | extracted column | K |
| mismatch: read margin, RDL's fall after the rising line's 0.9 VDD, least, ns |  | 1.215 | 1.811 | 0.892 | 1.559 | 1.421 | extracted column | K |
| mismatch: read margin over the switch's time, least, % |  | 97.6 | 100.9 | 94.5 | 100.6 | 96.1 | extracted column | K |
| mismatch: RDL 50% less RWL 50% at the far column, rise / fall, ps (R18) |  | -44..-55 / -49..-81 | -70..-88 / -92..-143 | -33..-42 / -26..-49 | -57..-72 / -54..-94 | -58..-71 / -76..-120 | extracted column | K |
| bounce: bits read wrong (bounce_read), bits | 0 | 0 | 0 | 0 | 0 | 0 | extracted column | K |
| bounce: growth of clock to Q (bounce_growth), % | <= 35 | 22.04 | 44.7 (missed) | 11.93 | 28.53 | 35.17 (missed) | extracted column | K |
| read margin, nominal, over the switch's time (read_margin_nominal, the project's own row), % | >= 20 | - | - | 111.9 | - | - | extracted column | K |
| RWL 50% to read pair crossing, column alone (rwl_to_cross, signoff/column.toml), ns | <= 1.5 | 0.329 | 0.542 | 0.250 | 0.474 | 0.396 | extracted column | K |

The model's parameters at each corner, as run K's model bench wrote them (build/signoff/linebuffer/spec/model/
CORNER/model.params, from the block decks model/decks/periphery.sp and column.sp, the column extracted). The last
four are the datasheet's cycle, written beside them for the model's checks.

| parameter | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| vdd_v | 1.2 | 1.08 | 1.32 | 1.08 | 1.08 |
| t_cycle_ns | 9.5 | 9.5 | 9.5 | 9.5 | 9.5 |
| t_clk_rwl_ns | 0.3513 | 0.5477 | 0.2594 | 0.4363 | 0.4514 |
| t_rwl_q_rise_ns | 0.3234 | 0.553 | 0.2291 | 0.4347 | 0.4143 |
| t_rwl_q_fall_ns | 0.8249 | 1.372 | 0.5883 | 1.087 | 1.056 |
| t_rwl_q_hold_ns | 0 | 0 | 0 | 0 | 0 |
| e_switch_rise_pj | 0.06719 | 0.05352 | 0.08873 | 0.05657 | 0.05232 |
| e_switch_fall_pj | 0.04617 | 0.03723 | 0.06185 | 0.03942 | 0.03587 |
| e_read_periphery_pj | 1.671 | 1.28 | 2.198 | 1.36 | 1.316 |
| e_write_bit_pj | 0.04738 | 0.03696 | 0.0575 | 0.03858 | 0.03741 |
| e_write_periphery_pj | 1.251 | 0.9517 | 1.656 | 1.023 | 0.9829 |
| e_nop_pj | 0.3969 | 0.2975 | 0.557 | 0.3306 | 0.3069 |
| p_leak_uw | 0.02594 | 0.001716 | 1.186 | 0.165 | 0.008837 |
| t_high_min_ns | 6 | 6 | 6 | 6 | 6 |
| t_low_min_ns | 3.5 | 3.5 | 3.5 | 3.5 | 3.5 |
| t_setup_ns | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |
| t_hold_ns | 1 | 1 | 1 | 1 | 1 |

The model's switch read at ff_hot (3.40 pJ) is above the 3 pJ that the specification sets at tt only. Its standby current is 0.898 uA at ff_hot against the transistors' 1.112 uA (`leakage`, after the adverse pattern, a 50 us idle): the model's idle current comes from 20 us idles of the two block decks and has no data pattern, so the transistor figure is the standby figure of this datasheet.

![the figures at each corner](corners.png)

`doc/plots/corners.py` (`make plots`) draws clock to Q at each corner against its 3.5 ns limit, with the model's
access time beside it where the run has it, and the energy per read at each corner from the model, with the
transistors' switch and hold read at tt marked. The committed picture is drawn from run K's `values.csv` and its
model bench's logs (`make plots VALUES=... VALUES_RUN=K`).

## Energy and power

Whole macro, tt, extracted column, run K (`energy`: whole clock cycles, 8 checkerboard switch reads then 8 hold
reads, the supply energy from the ideal source's own current):

| access | energy per access | notes |
|---|---|---|
| switch read | 2.512 pJ | 2.292 pJ in the high phase, 0.219 pJ in the low phase (the replica's reset among it); limit 3 pJ |
| hold read | 1.593 pJ | 0.634 of the switch read (stretch row 0.30: missed); about 0.5 pJ of it charges the read line drivers' switched supply, which cuts their leakage in standby (design review R22) |
| write | 2.009 pJ (model) | all 16 write bitline pairs toggled; 1.251 pJ with none (`e_write_periphery`), 0.0474 pJ a toggled pair (`e_write_bit`): the model, run K; no transistor bench measures a write's energy |

In the kit macros' unit a switch read every cycle is 2.512 uW/MHz, 0.264 mW at the 9.5 ns period (arithmetic from
run K's figure).

Standby, clock stopped low, whole macro, ff_hot (1.32 V, 85 C), extracted column, run K (`leakage`: 50 us idle after
writes and reads, the mean current over the last 10 us, each block on its own supply ammeter): 1.112 uA after the
adverse pattern (rows 0 to 14 one word, row 15 its inverse, read last), 1.052 uA after the checkerboard; the idle
read pairs within 2.54 and 1.70 mV of their rails. Limit 1.2 uA, budget 1.14 uA.

| block | adverse pattern, uA | checkerboard, uA |
|---|---|---|
| the 16 columns (cores, keepers, read stacks, output inverters) | 0.741 | 0.650 |
| replica | 0.059 | 0.059 |
| decoder and line drivers | 0.146 | 0.146 |
| write drivers | 0.102 | 0.132 |
| timing | 0.065 | 0.065 |
| whole macro | 1.112 | 1.052 |

With the clock stopped high after a read: 2.566 uA at ff_hot, one READ pulse, the pairs within 2.92 mV of their rails (commit 23a70ab): the read line drivers' supply switches stay on while the clock is high, so their line PMOS leak; stop the clock low for standby (the project's own pending row `standby_clock_high`). Other corners, from the model only (`model_standby_ua`,
run K): 0.02162 uA (tt), 0.001589 uA (ss_cold), 0.8984 uA (ff_hot), 0.1528 uA (sf_hot), 0.008182 uA (fs_cold).

## Mismatch and supply bounce

Mismatch (`mismatch`, run K, extracted column): one loaded column with the timing block, the decoder's lines, the
replica and a write driver, mismatch in every device, 50 fixed-seed samples at each of the five corners, at the
3.5 ns low phase; both switch directions. In all 250 runs: no wrong data out and no stored bit changed; RWL 50% to
the pair's crossing at most 0.634 ns (ss_cold); the column's rising line at RDL's fall at least 98.61% of VDD, and
RDL's fall at least 0.892 ns after that line passed 0.9 VDD (ff_hot); the replica's lines and DONE within 0.006% of
their reset rails before every rise; READ ended 3.64 to 4.08 ns after the clock's rise at ss_cold and 1.82 to
1.98 ns at ff_hot; RDL leads RWL at the far column at both edges, by 33 to 88 ps on the rise and 26 to 143 ps on the
fall.

Supply bounce (`bounce`, run K, extracted column): the whole macro's switch reads of the access pattern (each after a
hold read), first without a step, then in six cases of a 120 mV step of 0.5 ns edges on the bench's ideal source,
which reaches VDD through 1 ohm and 0.1 nH: the step starts at the clock edge, at RWL 50% or mid-fight, down or up,
and ends at the clock's fall; two switch reads a case. The worst case at every corner is the step down at the clock
edge. No bit read wrong at any corner at the 3.5 ns sample. Clock to Q bounced: 1.439 ns (tt), 2.767 (ss_cold),
0.948 (ff_hot), 1.961 (sf_hot), 2.032 (fs_cold); it grows by 22.04%, 44.70%, 11.93%, 28.53% and 35.17% over the
same corner without the step, against a limit of 35%: missed at ss_cold and fs_cold (three recorded attempts,
doc/attempts/). At ss, -40 C every segment of the read slows by 21 to 59% between a static 1.08 V and 0.96 V
(`make segments`, doc/runs/segments.txt).

## Physical layout

The column and the replica column are drawn (`layout/column.tcl`, `layout/replica.tcl`, Magic, `make layout`; both
from the cell and the column pull-up circuit that `layout/cells.tcl` draws). The column: sixteen 10T cells as a unit
array with rows mirrored in pairs and a substrate tie and an n-well tie in every row pair, and the column pull-up
circuit with its output inverters below row 0. The 6T core sits between the read bitlines, cross-coupled locally on
poly; the read stacks run vertically on the cell's edges, their bitline drains shared by two mirrored rows; bitlines
on Metal2, wordlines on Metal3 strapped on the column's axis; every port labelled on metal. Run K (`signoff run
signoff/column.toml`): zero errors in the kit's KLayout DRC deck, an LVS match (173 devices, 38 ports).
`layout/rules.py` on the column's GDS (run K): the farthest point of an N+ area outside NWell from a substrate tie
1.985 um (LU.b, limit 20 um); no line wide enough for the wide-metal spacing rules.

The replica, at the far end of the read wordlines: sixteen cells of the same drawing with their write port tied (the
write wordline a pad on the VDD strap, WBL on VSS, WBLB on VDD) and their RBLB-side stacks' drains left off RBLB, the
pull-up circuit enabled by EN on a track of its own, and below it a band with the OR2, the reset devices, the DET
stage and a 0.6 um lag; only the read wordlines reach the edge that the last data column abuts, and RDL comes in on
its own track to the OR2 alone. `signoff run signoff/replica.toml` on commit 0bb224c: `SIGNOFF PASS`, zero DRC
errors, an LVS match, the row `rwl_to_det` met at every corner; the last data column with the replica abutted
matches its schematic (`make pair-lvs`, doc/runs/pair_lvs.txt: 371 devices, 40 ports); LU.b 4.345 um.

| figure | value | source |
|---|---|---|
| cell pitch | 5.10 x 3.05 um | drawn |
| column on pitch | 5.10 x 57.12 um | drawn |
| column, drawn extent | 5.50 x 57.31 um, 315.2 um2 (`column.area_um2`) | drawn, run K |
| replica on pitch | 5.10 x 65.16 um (the column's 57.12 and a 7.85 um band) | drawn |
| replica, drawn extent | 5.50 x 65.16 um, 355.6 um2 (`replica.area_um2`) | drawn, commit 0bb224c |
| 16 data columns and the replica on pitch | 86.7 um wide; 4,661 um2 for the 16 columns | arithmetic from the pitch; not drawn as one |
| decoder, timing block, write drivers | not drawn | schematics with wire loads from the drawing |
| RBL, RBLB wiring | 8.53, 8.41 fF | extracted (capacitance only, all coupling to ground) |
| RBL, RBLB whole load | 17.60, 17.47 fF | the extraction's wiring and devices, ss_cold (benches/rblload.py, doc/runs/segments.txt) |
| WBL, WBLB wiring | 12.58, 12.87 fF | extracted |
| a column's segment of RWL, WWL, RDL | 2.23, 1.67, 3.76 fF | extracted |
| replica's RBL, RBLB wiring | 9.63, 6.80 fF | extracted, commit 0bb224c |
| replica, `rwl_to_det` (RWL 50% to DET 50%, alone) | 1.126 (tt), 1.731 (ss_cold), 0.863 (ff_hot), 1.430 (sf_hot), 1.355 (fs_cold) ns, budget 2.0 ns | extracted, commit 0bb224c |

![the drawn column](column_layout.png)

The whole column and, beside it, the column pull-up circuit with rows 0 and 1 magnified (`make plot`, from the
column's GDS).

![the drawn replica](replica_layout.png)

The whole replica and, beside it, its pull-up circuit and band magnified (`make plot`, from the replica's GDS).

## Views

| view | file | what it holds |
|---|---|---|
| transistor netlist | `cells/linebuffer.spice` (top, typed out by `cells/gen_linebuffer.py`) and the blocks it includes | every device; wire loads outside the drawn columns |
| column and replica layout | `layout/column.tcl`, `layout/replica.tcl` (Magic, `make layout`) | the drawn column and replica; their extractions are what every bench simulates |
| real-number model | `model/linebuffer.sv` | the macro's pins at logic speed: each read's Q edges at t_clk_rwl + t_rwl_q of the bit's direction (no edge on a hold bit), energy per access by switching bits, toggled write bitlines and the periphery, leakage while the clock is stopped; a parameter file per corner (`+params=PATH`, written by `model/characterise.py`); RE = WE = 1 is a write with a warning; an X on a pin, an input moving inside the high phase or its setup and hold, and a short high or low phase are flagged as `linebuffer: VIOLATION` and make what they spoil X |

The model agrees with the whole macro's transistors within 0.77% on the read access at every corner (run K, the
`model_agreement` row). Its testbench (`make model-test`) checks it against a reference memory with a fixed seed.

## Records from the model

Records too long for CI come from the model (`make model-records`, doc/runs/model_records.txt); the committed record
was made on commit 07462fc with the parameters of run H (`.ci/run` on a clean clone of commit 47862d0), on the stage 3 design (its read access 2.654 ns at ss_cold), and
was not made again on this design; every figure there is the model's, and no transistor run is made: every address
pair and data pattern read right; a line of the image sensor's energy (49.6 pJ a line at tt for a 10 us line time on
that design); the 64-row option's estimate (4.82 ns at ss_cold on the stage 3 decoder's terms).

## Not met, and not done

From signoff/pending (run K):
- `bounce_growth`: 44.70% at ss_cold and 35.17% at fs_cold against 35%, the step down at the clock edge; three
  recorded attempts on this design made the read faster and never the growth smaller (doc/attempts/).
- Stretch row, printed and gating nothing: `hold_energy_ratio` 0.634 against 0.30.
- `ci_budget`: run K's simulations took 266 core-minutes, above the 180 that let CI finish on a two-core machine.
- Not measured anywhere: the input pins' capacitance, the least input hold time, a clock high time under 6 ns, a
  write's energy on transistors (the model's only), the layout of anything but the column.
