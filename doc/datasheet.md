# solidread-linebuffer: datasheet

```
Name             : solidread-linebuffer
Size             : 16 words x 16 bits
Column mux       : 1 (one column per bit)
Number of ports  : 1 (read or write in each cycle)
Devices          : sg13_lv NMOS and PMOS only (IHP SG13G2), one supply VDD, 1.2 V nominal
Area             : column 269.06 um2 as drawn (5.50 x 48.92 um); the whole macro is not drawn (see Physical layout)
```

Every figure below names the run that made it and its source. Run **H** is `.ci/run` on a clean clone of commit
`47862d0` (2026-12-25), which runs `signoff run signoff/linebuffer.toml` (ends `SIGNOFF OPEN`) and
`signoff run signoff/column.toml` (ends `SIGNOFF PASS`); its figures are typed from its `values.csv` and its
benches' logs, as README.md gives them. Run F (commit 0c30f0c) gave the same transistor figures to the digits shown. "Extracted column" means the drawn column's Magic extraction (capacitance only) simulated with the
replica, decoder, write drivers and timing block as schematics with wire loads from the drawing; signoff's own
`values.csv` calls such a run 'schematic', since the replica's bitcells are. "Model" is the real-number
SystemVerilog model (`model/linebuffer.sv`), characterised at each corner from block runs (`model/characterise.py`)
by the `model` bench of run H.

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
- read access (clock to Q, worst switch read, whole macro, extracted column) 1.165 to 2.645 ns over the five corners
  (run H), limit 3.5 ns;
- self-timed read: one READ pulse a high phase, however long the clock stays high (run for a 50 us high phase at
  ff_hot);
- separate write bitlines: write 0.136 to 0.324 ns from wordline to cell (run H);
- static outputs, held between reads; no precharge, no sense amplifier, no bitline equalisation;
- switch read 2.364 pJ, hold read 1.063 pJ at tt; standby 1.176 uA at ff_hot, 1.32 V, 85 C (run H).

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

The blocks and their files are listed in README.md. Row i is addressed by A3 A2 A1 A0 = i in binary; bit i of the
word is column i (D[i] in, Q[i] out). There is no address scrambling and no column mux.

## Pins

| pin | direction | sensitivity | function | load (what the pin drives or sees) |
|---|---|---|---|---|
| CLK | input | clock, both edges | rise starts the access; fall ends a write, resets the replica and clears DONE | about 2.4 fF at tt (cells/timing.spice, estimate): one inverter, PMOS 0.50 / NMOS 0.70 um |
| RE | input | level, held through the high phase | read enable: read when RE = 1 and WE = 0 | one inverter, PMOS 0.30 / NMOS 0.15 um (capacitance not measured) |
| WE | input | level, held through the high phase | write enable; wins over RE | gates of PMOS 0.60 + 0.40 + 0.80 um and NMOS 0.15 + 2.4 + 2.0 um in the timing block (capacitance not measured) |
| A0..A3 | input | level, held through the high phase | row address, A3 the MSB | each: an inverter (PMOS 0.60 / NMOS 0.30 um) and two predecode NAND2 inputs (PMOS 1.0/0.20 um, NMOS 1.0 um) (capacitance not measured) |
| D0..D15 | input | level, held through the high phase of a write | write data, D[i] to column i | about 7.5 fF each (cells/wdriver.spice, estimate) |
| Q0..Q15 | output | static | read data, Q[i] from column i; valid tCQ after the clock's rise in a read, held otherwise; never high impedance | driven by an inverter PMOS 0.60 / NMOS 1.0 um; characterised into a kit `sg13g2_dfrbpq_1` D pin and 10 fF |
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
| stopped low | x | x | standby | held by the keepers |
| stopped high | as set at the rise | | one READ pulse only (the DONE latch holds READ off until the clock falls) | held |

A read is a switch read on every bit whose value differs from the last value read in that column, and a hold read on
the others; the access time of a read is set by its switch bits. After power-up each pair's state is unknown: take
the first read as a switch read. A write does not move Q: READ needs WE low (cells/timing.spice), so the read pairs
stay held by their keepers; this is the design's logic, not a measured figure.

The clock stopped high was run once at ff_hot for 50 us (`make longhigh`, doc/runs/longhigh.txt, commit 1e2e584,
extracted column): one READ pulse in the high phase, READB and DONE above 99.99% of VDD, Q within 0.02 mV of its
rail. Standby (clock stopped low) is below.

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
| clock period, minimum | tCYC | 9.5 ns | tCKH + tCKL; every bench runs at it (benches/cycle.inc), run H |
| clock high time, minimum | tCKH | 6 ns | READ ends (READB's 50% rise) at most 4.73 ns after the clock's rise at ss_cold over 50 mismatch samples (run H) and 4.74 ns at ss, 85 C, 1.08 V (doc/runs/crossings.txt); READB needs about 0.25 ns more to pass 0.9 VDD; at a 5 ns high phase one ss_cold sample ended READ too near the fall (doc/design_notes.md). Shorter high times were not run. |
| clock low time, minimum | tCKL | 3.5 ns | the replica back within 10% of its reset rails: 2.8 ns needed at ss_cold, 2.4 ns at sf_hot and fs_cold, 3.5 ns at ss, 85 C, 1.08 V (`make lowtime`, doc/runs/lowtime.txt, commit edc54b5 with uncommitted changes, extracted column); in run H every mismatch run at the 3.5 ns low phase had the replica within 2.32% of its rails before each rise (ss_cold) |
| input setup to the clock's rise | tSU | 0.2 ns | least setup that still read right: -0.2 ns (ss_cold), -0.1 ns (sf_hot, fs_cold), 0.2 ns (ss, 85 C, 1.08 V), from a sweep of the inputs' time at a 5 ns low phase (`make lowtime`, doc/runs/lowtime.txt); the benches give 2.4 ns |
| input hold after the clock's fall | tH | 1 ns | the benches' setting (inputs change 1 ns after the fall in every bench, run H); the least hold was not measured. No input may change while the clock is high. |
| clock to Q, worst switch read | tCQ | 3.5 ns max | at each corner in the table below (run H, extracted column) |

The model's access times (`model_clk_to_q_ns`, and Q rising and falling apart: `model_clk_to_q_rise_ns`,
`model_clk_to_q_fall_ns`) are in the corner table below. A switch read whose Q falls is the slow one at every corner
(the stack-driven fall of RBL against the pull-up still on); Q rises in about half the time.

![switch read at tt](switch_read.png)

The switch read at tt, nominal (no mismatch), from `benches/wave.sp` (`make plots`): one loaded column with the
timing block, the decoder's lines for rows 14 and 15, the replica and a write driver (benches/onecol.inc), the column
extracted. Row 15 holds 1 and row 14 holds 0; cycle 3 reads row 15, cycle 4 row 14 (Q falls: RBLB rises), cycle 5
row 15 (Q rises: RBL rises). The picture is from `make plots` on commit 47862d0 (2026-12-25: `signoff sim
signoff/linebuffer.toml wave --corner tt`), which printed clock 50% to Q 50% of 1.638 ns (Q falls) and 0.861 ns
(Q rises) for this one column and its loads; the datasheet's clock-to-Q figures are the whole macro's (`access`,
below).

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
`make crossings`, doc/runs/crossings.txt, commit 0c30f0c, extracted column): ss at -40 C and 1.32 V, ss at 85 C and
1.08 V, ff at 85 C and 1.08 V, ff_hot with wcs passives, ss_cold with bcs passives; every row was met at each.

## Figures at every corner

Each cell is the worst over the corner's runs (mismatch: over its 50 samples). '-' where the specification sets no
run at that corner.

| figure | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | source | run |
|---|---|---|---|---|---|---|---|---|
| clock to Q, worst switch read, whole macro (read_access), ns | <= 3.5 | 1.618 | 2.645 | 1.165 | 2.121 | 2.054 | extracted column | F |
| clock to Q, slow corner (read_access_slow, stretch), ns | <= 2.5 | - | 2.645 (missed) | - | - | - | extracted column | F |
| clock to Q, model, ns (model_clk_to_q_ns) | | 1.632 | 2.654 | 1.162 | 2.139 | 2.037 | model | H |
| clock to Q rising, model, ns (model_clk_to_q_rise_ns) | | 0.851 | 1.389 | 0.626 | 1.121 | 1.070 | model | H |
| clock to Q rising, whole macro, ns (the model bench's transistor run) | | 0.844 | 1.381 | 0.614 | 1.116 | 1.062 | extracted column | H |
| clock to Q falling, model, ns (model_clk_to_q_fall_ns) | | 1.632 | 2.654 | 1.162 | 2.139 | 2.037 | model | H |
| clock to Q falling, whole macro, ns (the model bench's transistor run) | | 1.618 | 2.645 | 1.166 | 2.121 | 2.055 | extracted column | H |
| model against transistors, read access (model_agreement), % | <= 10 | 0.8466 | 0.6157 | 1.905 | 0.8582 | 0.8518 | model and extracted column | H |
| model's clock to Q at ss_cold (model_read_access, the project's own row), ns | <= 3.5 | - | 2.654 | - | - | - | model | H |
| write, WWL 50% to cell crossing (write_time), ns | <= 1.5 | 0.2011 | 0.3244 | 0.1361 | 0.2751 | 0.2456 | extracted column | F |
| bits read wrong, checkerboard and inverse (function), bits | 0 | 0 | 0 | 0 | 0 | 0 | extracted column | F |
| unselected write wordline, highest (macro), mV | | - | - | 21.9 (the worst corner) | - | - | extracted column | F |
| read pair from its rails before a switch (access), mV | | - | - | 4.9 (the worst corner) | - | - | extracted column | F |
| switch read energy (read_energy), pJ | <= 3 | 2.364 | - | - | - | - | extracted column | F |
| hold read over switch read (hold_energy_ratio, stretch) | <= 0.30 | 0.4496 (missed) | - | - | - | - | extracted column | F |
| switch read energy, model, pJ (model_switch_read_pj) | | 2.424 | 1.899 | 3.233 | 2.022 | 1.888 | model | H |
| hold read energy, model, pJ (model_hold_read_pj) | | 1.147 | 0.8708 | 1.521 | 0.9301 | 0.8900 | model | H |
| write energy, 16 bitline pairs toggled, model, pJ (model_write_pj) | | 1.699 | 1.307 | 2.161 | 1.383 | 1.337 | model | H |
| standby current, clock stopped (standby_leakage), uA | <= 1.2 | - | - | 1.176 | - | - | extracted column | F |
| standby current, model, uA (model_standby_ua) | | 0.0203 | 0.00124 | 0.963 | 0.179 | 0.00685 | model | H |
| mismatch: wrong data out (mismatch_read), bits | 0 | 0 | 0 | 0 | 0 | 0 | extracted column | F |
| mismatch: stored bits changed (mismatch_flips), bits | 0 | 0 | 0 | 0 | 0 | 0 | extracted column | F |
| mismatch: RWL 50% to read pair crossing (mismatch_delay), ns | <= 1.5 | 0.6082 | 1.032 | 0.4538 | 0.8672 | 0.7366 | extracted column | F |
| bounce: bits read wrong (bounce_read), bits | 0 | 0 | 48 (missed) | 0 | 0 | 0 | extracted column | F |
| bounce: growth of clock to Q (bounce_growth), % | <= 35 | 26.44 | 51.95 (missed) | 15.26 | 33.48 | 41.18 (missed) | extracted column | F |
| read margin, nominal (read_margin_nominal, the project's own row), ns | >= 0 | - | - | - | - | 1.360 | extracted column | F |
| RWL 50% to read pair crossing, column alone (rwl_to_cross, signoff/column.toml), ns | <= 1.5 | 0.494 | 0.821 | 0.375 | 0.707 | 0.599 | extracted column | F |

The model's parameters at each corner, as run H's model bench wrote them (build/signoff/linebuffer/spec/model/
CORNER/model.params, from the block decks model/decks/periphery.sp and column.sp, the column extracted). The last
four are the datasheet's cycle, written beside them for the model's checks.

| parameter | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| vdd_v | 1.2 | 1.08 | 1.32 | 1.08 | 1.08 |
| t_cycle_ns | 9.5 | 9.5 | 9.5 | 9.5 | 9.5 |
| t_clk_rwl_ns | 0.4027 | 0.613 | 0.3045 | 0.5112 | 0.4951 |
| t_rwl_q_rise_ns | 0.4485 | 0.7764 | 0.3211 | 0.6096 | 0.575 |
| t_rwl_q_fall_ns | 1.229 | 2.041 | 0.8576 | 1.627 | 1.542 |
| t_rwl_q_hold_ns | 0 | 0 | 0 | 0 | 0 |
| e_switch_rise_pj | 0.09164 | 0.07364 | 0.1222 | 0.07813 | 0.07207 |
| e_switch_fall_pj | 0.06804 | 0.05488 | 0.09178 | 0.05838 | 0.05271 |
| e_read_periphery_pj | 1.147 | 0.8708 | 1.521 | 0.9301 | 0.89 |
| e_write_bit_pj | 0.04516 | 0.03463 | 0.05617 | 0.03687 | 0.03514 |
| e_write_periphery_pj | 0.9769 | 0.7533 | 1.262 | 0.7927 | 0.7748 |
| e_nop_pj | 0.1128 | 0.08883 | 0.1608 | 0.09395 | 0.09076 |
| p_leak_uw | 0.02436 | 0.001339 | 1.271 | 0.1936 | 0.007395 |
| t_high_min_ns | 6 | 6 | 6 | 6 | 6 |
| t_low_min_ns | 3.5 | 3.5 | 3.5 | 3.5 | 3.5 |
| t_setup_ns | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |
| t_hold_ns | 1 | 1 | 1 | 1 | 1 |

The model's switch read at ff_hot (3.23 pJ) is above the 3 pJ that the specification sets at tt only. Its standby
current is 0.963 uA at ff_hot against the transistors' 1.176 uA (`leakage`, after the adverse pattern, a 50 us
idle): the model's idle current comes from 20 us idles of the two block decks and has no data pattern, so the
transistor figure is the standby figure of this datasheet.

![the figures at each corner](corners.png)

`doc/plots/corners.py` (`make plots`) draws clock to Q at each corner against its 3.5 ns limit, with the model's
access time beside it where the run has it, and the energy per read at each corner from the model, with the
transistors' switch and hold read at tt marked. The committed picture is drawn from run H's `values.csv` and its
model bench's logs (`make plots VALUES=... VALUES_RUN=H`).

## Energy and power

Whole macro, tt, extracted column, run H (`energy`: whole clock cycles, 8 checkerboard switch reads then 8 hold
reads, the supply energy from the ideal source's own current):

| access | energy per access | notes |
|---|---|---|
| switch read | 2.364 pJ | 2.161 pJ in the high phase, 0.203 pJ in the low phase (the replica's reset among it); limit 3 pJ |
| hold read | 1.063 pJ | 0.4496 of the switch read (stretch row 0.30: missed) |
| write | 1.699 pJ (model) | all 16 write bitline pairs toggled; 0.977 pJ with none (`e_write_periphery`), 0.045 pJ a toggled pair (`e_write_bit`): the model, run H; no transistor bench measures a write's energy |

In the kit macros' unit a switch read every cycle is 2.364 uW/MHz, 0.249 mW at the 9.5 ns period (arithmetic from
run H's figure).

Standby, clock stopped low, whole macro, ff_hot (1.32 V, 85 C), extracted column, run H (`leakage`: 50 us idle after
writes and reads, the mean current over the last 10 us): 1.176 uA after the adverse pattern (rows 0 to 14 one word,
row 15 its inverse, read last), 1.116 uA after the checkerboard; the idle read pairs within 2.54 and 1.70 mV of
their rails. Limit 1.2 uA. Other corners, from the model only (`model_standby_ua`, run H): 0.0203 uA (tt), 0.00124 uA
(ss_cold), 0.179 uA (sf_hot), 0.00685 uA (fs_cold); the model reads 0.963 uA at ff_hot, 18% under the transistors.

## Mismatch and supply bounce

Mismatch (`mismatch`, run H, extracted column): one loaded column with the timing block, the decoder's lines, the
replica and a write driver, mismatch in every device, 50 fixed-seed samples at each of the five corners, at the
3.5 ns low phase; both switch directions. In all 250 runs: no wrong data out and no stored bit changed; RWL 50% to
the pair's crossing at most 1.032 ns (ss_cold); the column's rising line at RDL's fall at least 97.38% of VDD, and
RDL's fall at least 0.661 ns after that line passed 0.9 VDD (ff_hot); the replica's lines and DONE within 2.32% of
their reset rails before every rise (ss_cold); READ ended 4.11 to 4.73 ns after the clock's rise at ss_cold and
2.06 to 2.28 ns at ff_hot.

Supply bounce (`bounce`, run H, extracted column): the whole macro's switch reads of the access pattern, first
without a step, then in six cases of a 120 mV step of 0.5 ns edges on the bench's ideal source, which reaches VDD
through 1 ohm and 0.1 nH: the step starts at the clock edge, at RWL 50% or mid-fight, down or up, and ends at the
clock's fall; two switch reads a case. The worst case at every corner is the step down at the clock edge. No bit read wrong at tt,
ff_hot, sf_hot and fs_cold; 48 at ss_cold, where the bits whose Q falls in the down-stepped reads are still above
10% of VDD when sampled 3.5 ns after the clock (clock to Q 4.016 ns, against 2.643 ns without the step). Clock to
Q grows by 26.44% (tt), 15.26% (ff_hot), 33.48% (sf_hot), 41.18% (fs_cold; 2.893 against 2.049 ns) and 51.95%
(ss_cold), against a limit of 35%.

## Physical layout

Only the column is drawn (`layout/column.tcl`, Magic; `make layout`): sixteen 10T cells as a unit array with rows
mirrored in pairs and a substrate tie and an n-well tie in every row pair, and the column pull-up circuit with its
output inverters below row 0; bitlines on Metal2, wordlines on Metal3 strapped to the gates; every port labelled on
metal. Run H (`signoff run signoff/column.toml`): zero errors in the kit's KLayout DRC deck, an LVS match (173
devices, 38 ports). `layout/rules.py` on the column's GDS (run H): the farthest point of an N+ area outside NWell
from a substrate tie 1.985 um (LU.b, limit 20 um); no line wide enough for the wide-metal spacing rules.

| figure | value | source |
|---|---|---|
| cell pitch | 5.10 x 2.59 um | drawn |
| column on pitch | 5.10 x 48.56 um | drawn |
| column, drawn extent | 5.50 x 48.92 um, 269.06 um2 (`column.area_um2`) | drawn, run H |
| 16 data columns on pitch | 81.6 x 48.56 um = 3,963 um2 | arithmetic from the pitch; not drawn |
| replica, decoder, timing block, write drivers | not drawn | schematics with wire loads from the drawing |
| RBL, RBLB wiring | 15.74, 15.72 fF | extracted (capacitance only, all coupling to ground) |
| WBL, WBLB wiring | 9.61, 9.74 fF | extracted |
| a column's segment of RWL, WWL, RDL | 1.94, 3.28, 3.76 fF | extracted |

![the drawn column](column_layout.png)

The whole column and, beside it, the column pull-up circuit with rows 0 and 1 magnified (`make plot`, from the
column's GDS).

## Views

| view | file | what it holds |
|---|---|---|
| transistor netlist | `cells/linebuffer.spice` (top, typed out by `cells/gen_linebuffer.py`) and the blocks it includes | every device; wire loads outside the drawn columns |
| column layout | `layout/column.tcl` (Magic, `make layout`) | the drawn column; its extraction is what every bench simulates |
| real-number model | `model/linebuffer.sv` | the macro's pins at logic speed: each read's Q edges at t_clk_rwl + t_rwl_q of the bit's direction (no edge on a hold bit), energy per access by switching bits, toggled write bitlines and the periphery, leakage while the clock is stopped; a parameter file per corner (`+params=PATH`, written by `model/characterise.py`); RE = WE = 1 is a write with a warning; an X on a pin, an input moving inside the high phase or its setup and hold, and a short high or low phase are flagged as `linebuffer: VIOLATION` and make what they spoil X |

The model agrees with the whole macro's transistors within 1.9% on the read access at every corner (run H, the
`model_agreement` row). Its testbench (`make model-test`) checks it against a reference memory with a fixed seed.

## Records from the model

Records too long for CI come from the model, with run H's parameters (`make model-records`,
doc/runs/model_records.txt, made on commit 07462fc); every figure there is the model's, and no transistor run
is made:
- every address pair (the 256 row-to-row transitions, in a de Bruijn order) and data pattern (checkerboard, its
  inverse, all 0, all 1, random): every word read right; the worst read at each corner is the switch read with a
  falling Q, equal to the model bench's clock to Q (1.632 ns at tt, 2.654 ns at ss_cold), since the model has no
  term for the address; a read that switches no bit costs the hold read's energy (1.147 pJ at tt);
- a line of the image sensor (16 writes and 16 reads, then the clock stopped to the line's end): at tt 49.6 pJ a
  line for a 10 us line time, 73.7 pJ for 1 ms (a third of it idle leakage); at ff_hot 76.9 pJ and 1,336 pJ (95%
  idle);
- the 64-row option's estimate (four banks of this 16-row column with a hierarchical read bitline: an estimate from
  the model's terms with its assumptions listed in the record, no transistor run): it would miss the 3.5 ns read
  access at ss_cold (4.82 ns) and the 3 pJ switch read at tt (3.70 pJ).

## Not met, and not done

From signoff/pending (run H):
- `bounce_growth`: 51.95% at ss_cold and 41.18% at fs_cold against 35%, the step down at the clock edge; three
  recorded attempts moved the access time and never the growth (doc/design_notes.md).
- `bounce_read`: 48 bits at ss_cold against 0; met on the schematic with estimated loads before the column was drawn.
- Stretch rows, printed and gating nothing: `hold_energy_ratio` 0.4496 against 0.30 and `read_access_slow` 2.645 ns
  against 2.5 ns.
- `ci_budget`: run H's simulations took 306 core-minutes, above the 180 that let CI finish on a two-core machine.
- Not measured anywhere: the input pins' capacitance, the least input hold time, a clock high time under 6 ns, a
  write's energy on transistors (the model's only), the layout of anything but the column.
