Design review of solidread-linebuffer
=====================================

The plan was reviewed twice before the circuits were built and once more after the first cut. The first review
raised eight findings (R1 to R8); a second review of the plan added the cases S1 onwards; the review of the first
cut added R9 to R15, the third review (the specification built) R16 to R24, and the fourth (the specification met,
the plan for the whole macro drawn and for 64 rows) R25 to R35. For each, this table names the test or run that shows it mended, with its figure and the run
that made it, or what is still open. Unless a row says otherwise the figures come from run H of README.md
(``.ci/run`` on a clean clone of commit 47862d0, which runs ``signoff run`` on ``signoff/linebuffer.toml`` and
``signoff/column.toml``), where every bench simulates the drawn column's extraction with the replica and the
periphery as schematics; run F (commit 0c30f0c), which the rows written before the model name, gave the same
transistor figures. Rows R16 to R24 name run K of README.md (``.ci/run`` on a clean clone of commit 4b0373a,
on the drawn 3.05 um column, the NAND3-NOR2 decoder and the replica's reset on both lines) or their own records;
rows R20, R24, R30 to R35 name run L (``.ci/run`` on a clean clone of commit 8e5cb17, the replica drawn too) and
run M (the same held to two cores) or their own records; rows R25 to R29 name run O (``.ci/run`` on a clean clone of
commit 6892c4f held to six cores, every block drawn: the column, the replica, the decoder's slices, the write driver
and the timing block) or their own records.
Rows still open are in ``signoff/pending``. The minor notes of the review follow the table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding (in short)
     - mended by, and the run that shows it
     - figure, or what is open
   * - R1
     - READ ended on the replica's fast, stack-driven edge; a slow column's rising line was still low.
     - DET watches the replica's rising (pull-up-driven) line RBLB through a Schmitt stage whose rising threshold
       is 0.69 to 0.75 VDD (a plain inverter can't trip that high at 1.08 V); a designed lag (4.8 um of read-port
       junction on RBLB) on top of the data column's extracted bitline load; RDL from the decoder's address-free
       line to every ccpc. ``mismatch`` reads both switch directions and prints the rising line at RDL's fall
       (``rising_at_rdl_fall_pct``) and the margin from the rising line's 0.9 VDD to RDL's fall
       (``read_margin_ns``); a read whose RDL falls first is a read error. The planted fault
       (tests/faults/det_falling_line.patch: DET fed from the falling line through an inverter) is aimed at the
       project's own row ``read_margin_nominal``: nominal ``mismatch`` at fs_cold, at least 0 ns, until run J; since
       then ``read_margin_pct`` at ff_hot, at least 20% (the architecture's margin budget), since on the lighter
       read bitline the fault left the margin in ns positive (doc/design_notes.md).
     - 250 runs (50 samples at each corner): no read error; the rising line at RDL's fall at least 97.38% of VDD
       (ff_hot), margin at least 0.661 ns (ff_hot; 0.901 at tt, 1.075 at fs_cold, 1.179 at sf_hot, 1.46 at
       ss_cold); ``read_margin_nominal`` 1.360 ns at fs_cold; the planted fault is caught: ``read_margin_nominal`` fails with it in run F's faults check (on a patched copy by hand, at fs_cold before the column was drawn: -3.37 ns).
   * - R2
     - Floating read bitlines leak through the output inverters' band while idle.
     - Keeper in ``ccpc``: a 0.15/2.0 um PMOS onto VV gated by RDL and a minimum NMOS cross pair with a footer
       gated by RDLB, so the pair is a weak full latch while RDL is low and off during the read. ``leakage``
       idles 50 us with the clock stopped after the checkerboard and again after the adverse pattern (rows 0..14
       one word, row 15 its inverse, read last: every high read bitline over 15 on read stacks) and prints each
       pattern's current and read bitline pairs' distance from the rails.
     - ff_hot: 1.176 uA after the adverse pattern and 1.116 uA after the checkerboard (the row's figure is the worse,
       under 1.2 uA after two recorded attempts on the periphery's PMOS lengths: doc/design_notes.md); idle pairs
       within 2.54 and 1.70 mV of the rails.
   * - R3
     - Inputs changing at the end of a cycle: row 15 takes the next word, or row 0 opens on the old one.
     - Inputs change th = 1 ns after the clock's fall in every bench (benches/cycle.inc); WRITEB closes every write
       wordline whatever the address. ``macro`` writes row 15 and then reads row 0, writes adjacent rows with
       opposite words, and prints the highest unselected write wordline (``wwl_peak_v``).
     - No bit error at any of the five corners; unselected write wordlines at most 21.9 mV (ff_hot). th is the
       benches' setting; ``make lowtime`` shows at most 0.2 ns of setup needed (doc/runs/lowtime.txt, crossings).
   * - R4
     - Unmeasured replica reset; a decaying DONE would restart READ in a long high phase.
     - Replica pull-ups enabled by RDL or RSTR during the reset; reset NMOS 1.0 um (over 1.6x a read stack);
       DONE a static NOR latch set by DET and cleared by RSTR, RSTR dominant. ``mismatch`` runs at the shortest
       low phase (3.5 ns: ``make lowtime`` and ``make crossings``, doc/runs/) at every corner and prints the
       replica's lines and DONE just before every rise (``replica_reset_worst_pct``); ``make longhigh`` holds the
       clock high for 50 us at ff_hot (doc/runs/longhigh.txt).
     - Every mismatch run, at the 3.5 ns low phase: the replica's lines and DONE within 2.32% of their rails
       before each rise (ss_cold; 0.60% at sf_hot, 0.58% at fs_cold). ``make longhigh`` at ff_hot (commit 1e2e584,
       extracted column): one READ pulse in each 50 us high phase, READB and DONE above 99.99% of VDD, Q within
       0.02 mV of its rail (doc/runs/longhigh.txt).
   * - R5
     - One switch direction timed, from a partial state.
     - ``access`` reads A, A, B, B, A on the farthest rows (15 and 14) and takes the worst of both switch reads
       over all 16 bits; it prints each pair's distance from the rails at the start of each measured switch
       (``pair_from_rails_mv``). The worst-picking code is tested with unequal values in both orders
       (tests/test_measure_macro.py).
     - Worst of both switches: 1.618 ns (tt), 2.645 (ss_cold), 1.165 (ff_hot), 2.121 (sf_hot), 2.054 (fs_cold);
       pairs within 4.9 mV of the rails before each measured switch (ff_hot).
   * - R6
     - Bounce growth with no derivation; a fixed step time can miss the worst moment.
     - Fight ratio sized at sf_hot, 0.96 V (TP L = 0.16 um: pull-up to stack current 0.32, DC scratch deck);
       ``bounce`` places the step at the clock edge, RWL 50% and mid-fight, from its own unbounced run, down and
       up, and prints each case's growth.
     - No read error at tt, ff_hot, sf_hot and fs_cold; 48 at ss_cold, each a falling Q still above 10% of VDD at the
       3.5 ns sample under the step down. Growth 26.4% (tt), 15.3% (ff_hot), 33.5% (sf_hot), 41.2% (fs_cold),
       52.0% (ss_cold), the worst case at each the step down at the clock edge. bounce_growth and bounce_read are
       pending: the drawn column slowed the unbounced read at ss_cold by a fifth and the cold corners' 50% growth
       stayed (doc/design_notes.md).
   * - R7
     - Energy split did not add up; a high-phase window would drop the replica's reset.
     - ``energy`` integrates whole cycles (reads at stride 2 for the hold reads: a new address each time) and
       prints the high-phase and low-phase parts of the switch read.
     - tt: switch read 2.364 pJ, of which 2.161 pJ in the high phase and 0.203 pJ in the low phase (the replica's
       reset among it); hold read 1.063 pJ, ratio 0.45: the stretch row (0.30) is missed, as the plan said.
   * - R8
     - Simulation cost of whole-macro decks.
     - CI prints each bench's run times, time points and iterations and their sum (scripts/bench_times.py);
       faults are aimed at a nominal one-corner row of a short bench (R1) and at the column's DRC (R15).
     - See R10.
   * - S1
     - No figure checked when the replica closes the read; the keeper hid an early close; a dead replica passed.
     - ``mismatch`` counts a read error when Q is not within 10% of its rail 3.5 ns after the clock, when RDL falls
       before the column's rising line reaches 0.9 VDD, or when READB is not back high (DONE has not ended READ)
       just before the clock's fall (benches/measure_onecol.py, tested in tests/test_measure_onecol.py).
     - No read error in the 250 runs of run F. In the run before it (commit f7bb077, 5 ns high phase) one sample at
       ss_cold ended READ too near the clock's fall and was counted: the high phase is now 6 ns
       (doc/design_notes.md).
   * - R9
     - Mismatch drawn at the typical corner only.
     - The locked mismatch rows name all five corners, 50 samples each; ``mismatch`` runs at every corner in CI
       and prints the replica's reset (``replica_reset_worst_pct``) and READ's end (``read_end_ns``) in every run.
     - ``mismatch_read`` and ``mismatch_flips`` 0 at every corner; ``mismatch_delay`` at most 1.032 ns (ss_cold;
       0.608 tt, 0.454 ff_hot, 0.867 sf_hot, 0.737 fs_cold), all 50 samples a corner.
   * - R10
     - CI did not fit a two-core machine (252 core-minutes before mismatch at five corners).
     - Power-up as one straight ramp, KLU, bounce with two switch reads a case (37 to 24 whole-macro cycles a
       corner), a 9.5 ns period (from 10 ns; 6 ns high, 3.5 ns low); each lever measured in time points (doc/design_notes.md); CI
       prints each bench's time points and the sum of all runs in core-minutes (scripts/bench_times.py). A 1 ns
       largest step was tried and not taken: it stopped runs at the replica's Schmitt snap.
     - Run F: 274 core-minutes of simulation in all (macro 113, mismatch 70 for 250 runs, bounce 47, access 18,
       leakage 17, energy 8, write and colread 2), 43 min 39 s on 8 cores: still above the 180 that fit a two-core
       machine; pending as ``ci_budget``, with what would bring it down.
   * - R11
     - Probes of inner nets break once the column is extracted.
     - ``mismatch`` types every cell's Q out by name (``xcol.xc3.q``, which signoff rewrites to ``xcol.xc3_q``);
       RBL and RBLB are labelled in the drawn column's top cell; every bench was run once at tt on the extracted
       column before the whole run (doc/design_notes.md, "the drawn column in every deck").
     - Every bench found its probes in run F (no void run; mismatch's 250 runs each printed all 16 cells).
   * - R12
     - The self-timed read ends late in the high phase at ss_cold.
     - ``mismatch`` prints READ's end (READB's 50% rise after the clock's) in every run at every corner; the
       replica's lines carry the extracted bitline load, never lighter; the high phase stays 5 ns.
     - READ ends 4.11 to 4.73 ns after the clock's rise at ss_cold over 50 samples (2.06 to 2.28 ns at ff_hot), so
       the minimum high time is 6 ns: 1.27 ns to spare at ss_cold; at 5 ns one sample failed (S1's row).
   * - R13
     - The keeper-footer fault cannot be caught.
     - Taken out of the plan: with the footer open the low line only leaks further down and the supply current
       moves by under 1 nA, so no row turns from pass to fail. The first circuit fault is R1's instead.
     - The R1 fault is caught in run F (the faults check of ``signoff/linebuffer.toml``); the keeper-footer fault is
       not planted.
   * - R14
     - A model fault that its own characterisation follows.
     - The second circuit fault, tests/faults/rwl_driver_long.patch (the read wordline driver's PMOS typed at
       L 2.5 um in place of 0.25 um), sits in the decoder, which the block decks of the characterisation run too:
       the model follows it. It is aimed at the project's own row ``model_read_access`` (the model bench's
       ``model_clk_to_q_ns`` at ss_cold against the specification's 3.5 ns), a figure that the model bench prints,
       at one corner.
     - The model bench at ss_cold on a copy with the patch applied, before run G (``signoff sim ... model --corner
       ss_cold``, the bench as linebuffer.toml configures it): the model's clock to Q 5.403 ns against 2.667 ns without it;
       ``access_error_pct`` 3.77% against 0.85%, so the agreement alone would not have caught it. Caught in run H
       (the faults check of ``signoff/linebuffer.toml``, 2 of 2 faults); without it ``model_read_access`` is
       2.654 ns and ``model_agreement`` at most 1.905% (ff_hot) over the five corners.
   * - R15
     - A layout fault that nothing sees.
     - tests/faults/column_no_ties.patch draws the unit cell without its substrate and n-well ties; the kit's DRC
       (LU.a, LU.b) catches it in ``signoff run signoff/column.toml``; layout/rules.py measures LU.b on the drawn
       column too.
     - Caught in run F (the faults check of ``signoff/column.toml``, which ends SIGNOFF PASS); rules.py on the drawn
       column: LU.b farthest point 1.985 um (limit 20 um); no wide metal line to measure.
   * - R16
     - The bounce attempts ran on scratch decks.
     - The read made faster first (the lighter read bitline drawn on 3.05 um rows, the NAND3-NOR2 decoder), then
       three attempts on that drawn design with the real ``bounce`` bench, each a committed record with its patch,
       its commands, the figures at ss_cold and fs_cold and the segment table at 1.08 and 0.96 V
       (doc/attempts/bounce_growth_1.md to _3.md).
     - ``bounce_read`` met at every corner in run K (no read error; the bounced worst 2.767 ns at ss_cold).
       ``bounce_growth`` still missed: 22.04% (tt), 44.70% (ss_cold), 11.93% (ff_hot), 28.53% (sf_hot), 35.17% (fs_cold); the attempts gave 45.03%, 45.11% and 45.64% at ss_cold. Pending,
       with its three records; only the specification's owner can name them as ``out_of_reach``.
   * - R17
     - The minimum low phase had no margin at ss, 85 C, 1.08 V.
     - The replica's reset pulls both lines: a 0.50 um PMOS lifts RBL (its gate from an inverter of RSTR inside the
       replica) and a 0.70 um NMOS pulls RBLB, so the pull-ups no longer fight the reset; the reset PMOS is on only
       while RWL is down, which ``lowtime`` prints (``reset_clear_ns``). ``make lowtime`` sweeps the low phase down
       from 5 ns through 3.04 ns (tCKL less 15%) at the five corners and five crossings, on a committed tree.
     - The replica resets within 10% of its rails with a low phase of 1.2 ns at most at every corner and crossing
       (1.0 ns, the sweep's end, at seven of the ten) against tCKL 3.5 ns, so 3.04 ns passes everywhere; the reset
       PMOS's gap to RWL at least 38 ps (ff_hot); ``make lowtime`` and ``make crossings`` on commit 23a70ab.
   * - R18
     - Line drivers sized for the estimated loads; RDL against RWL unmeasured.
     - The RWL and RDL drivers sized for the drawn loads (about 74 and 129 fF): line PMOS 20u/0.13u behind a header
       switched by the clock; ``mismatch`` prints RDL's 50% crossing less RWL's at both edges in every run
       (``rdl_rwl_skew_rise_ps``, ``rdl_rwl_skew_fall_ps``) and the decoder's path (``clk_to_read_ps``,
       ``read_to_rwl_ps``).
     - Run K, 50 samples at each corner: RDL leads RWL at both edges, by 33 to 88 ps on the rise and 26 to 143 ps on
       the fall. READ to the far RWL at most 378 ps at ss_cold, against the 250 ps budget: missed (four stages of 80
       to 100 ps after READ, doc/design_notes.md).
   * - R19
     - Standby had 2% margin; the clock stopped high was never run.
     - ``leakage`` in CI on both idle patterns with its split by block (a top with a supply pin a block, five bench
       ammeters that must sum to the total); the clock stopped high after a read run once outside CI
       (``make standby-high``, doc/runs/standby_high.txt); the datasheet names each state.
     - Run K: 1.112 uA (adverse) and 1.052 uA (checkerboard) with the clock stopped low, against 1.14 uA; split after
       the adverse pattern: columns 0.741, replica 0.059, decoder 0.146, write drivers 0.102, timing 0.065 uA.
       With the clock stopped high after a read: 2.566 uA (doc/runs/standby_high.txt, commit 23a70ab), since the
       line drivers' supply switches stay on while the clock is high; the datasheet names both states, and the
       project's own pending row ``standby_clock_high`` keeps it.
   * - R20
     - A DET stage without positive feedback brings R1 back.
     - Tried and not taken: an inverter on a diode-lifted source trips at 0.65 to 0.77 VDD at every corner and
       crossing (a scratch DC sweep), but its low level stays a threshold above VSS, DET rose late and READ ended after
       the clock's fall at ss_cold and fs_cold; and a 1 ns largest step still stopped runs at the DONE latch and at
       the bitcells' power-up (doc/design_notes.md). DET stays the Schmitt stage, now with the drawn replica's node
       capacitances (SP 0.54, SN 0.62, DETB 1.19 fF extracted); the read margin with mismatch is printed at every
       corner and R1's own row holds it to 20% at ff_hot, nominal.
     - Run L: ``read_margin_nominal`` 55.46% at ff_hot; with mismatch at least 43.6% (ff_hot) to 54.7% (ss_cold).
   * - R21
     - TP2 at L 0.13 um fails the fight.
     - The lever is dropped: TP1 and TP2 stay equal at 0.15/0.16 um (cells/ccpc.sch, unchanged, and the drawing).
     - ``mismatch`` at sf_hot in run K: no read error in 50 samples, RWL to the crossing at most 0.536 ns.
   * - R22
     - Standby over its limit once the drivers grow.
     - The read and write lines' line PMOS and their NOR2 pull-ups hang from a header (80u/0.20u), the first
       inverters' NMOS from a footer (16u/0.13u), both on only while the clock is high, so in standby the 33 line
       drivers leak through two off switches; each lever's leakage and delay in doc/design_notes.md.
     - The decoder 0.146 uA at ff_hot in run K's split (1.112 uA in all). The cost: the switches are charged every
       cycle, and the hold read went from 1.063 to 1.593 pJ at tt (the stretch ratio 0.634).
   * - R23
     - Two bounce budgets.
     - One budget: unbounced at most 2.1 ns at ss_cold, the attempts aimed at 2.835 ns bounced (35%), each split by
       the segments' measured sensitivity (doc/runs/segments.txt), 3.2 ns the floor for ``bounce_read``.
     - Run K: unbounced 1.912 ns and bounced 2.767 ns at ss_cold (both inside their budgets); the growth 44.7%,
       since every segment slows by 21 to 59% at 0.96 V.
   * - R24
     - The named CI levers do not reach 180 core-minutes.
     - Taken before: ``read_access`` from the ``bounce`` bench's run without bounce (the ``access`` bench gone), and
       each Q loaded by the flip-flop's D-pin capacitance and 10 fF. Taken here (each measured in time points,
       doc/design_notes.md): the mismatch deck without its leading idle cycle and last low phase, ``bounce`` in one
       run (the bounced part no longer repeats the access pattern), the macro without its idle cycle, and the
       leakage bench's and the model decks' idles at a 200 ns largest step. The DET stage without feedback was not
       taken (R20).
     - Run M (``.ci/run`` on a clean clone of commit de8eb93, held to two cores): exit 0 in 96.9 minutes, 180
       core-minutes by CI's own line (macro 76.2, mismatch 44.3, bounce 25.7, model 19.3); ``ci_budget`` leaves the
       pending list. Run L, the same circuits on 8 cores with a sweep beside it, summed 271 core-minutes of per-run
       wall time over the same time points.
   * - R25
     - Standby with the clock stopped high fails in the deselected state.
     - The line drivers' switches follow the access, not the clock: RSUPB = not (CLK and (RE and not DONE, or WE)),
       a NAND2 of CLK and ACC in ``cells/timing.spice``, so a finished read and a deselected cycle leave them off and
       RWL and RDL are held low by their line NMOS. The device off in standby is ACC's NMOS, split in two in series,
       at L 0.13 um: on this kit an off lv NMOS leaks more at a longer channel (5.41 against 1.88 nA/um at 0.20 and
       0.13 um, ff_hot), so the review's L 0.20 um holds for a PMOS only; 16 um at 0.20 um had left 1.225 uA after a
       read (doc/design_notes.md). ``make standby-high`` runs the four states at ff_hot, each with the block split.
     - doc/runs/standby_high.txt, commit 48fd9d2, every block drawn and extracted: 1.127 uA after a read, 1.138 uA
       after a deselected cycle (both at most 1.14: met), 3.303 uA after a write (its write wordline and the switches
       stay on while the clock is high: named in the datasheet), 1.124 uA with the clock low; ``leakage`` in CI, run O: 1.092 uA after the adverse
       pattern (at most 1.14). READ to the far RWL at ss_cold (``make segments``): 369.5 and 362.8 ps before (commit 4c9ce74), 369.6 and
       371.0 ps after (commit 48fd9d2); the Q-rising read's 8.2 ps are open in ``signoff/pending``.
   * - R26
     - A replica drawn from the column's cell shorts the array when abutted.
     - The replica's cell and ``ccpc`` drawn without the write wordline and EN at its edges (``layout/cells.tcl``
       with tied = 1: the write wordline a pad on the VDD strap, EN on a track off both edges); RDL comes in at the
       left edge on the column's track and goes to the OR2 alone; only the read wordlines reach the edge.
       ``layout/colrep.tcl`` abuts two data columns and the replica, and ``make pair-lvs`` matches them against
       ``cells/colrep.spice``. The two data columns found that the column's own write bitline jog crossed its edges
       (doc/design_notes.md): WBL now crosses RBL on Metal3, 0.20 um inside the edge.
     - doc/runs/pair_lvs.txt, commit 51aed35: a match, 547 devices, 43 ports; on the old jog the same check failed
       ('the ports WBLB0 and WBL1 are shorted', a scratch copy). The first pair record (commit 0bb224c, one column and
       the replica: 371 devices, 40 ports) had failed with WWL0 to WWL15 shorted in a scratch copy with the replica's
       write wordline drawn edge to edge. The assembled macro's LVS: the next stage.
   * - R27
     - The whole macro's LVS fails on typed wires.
     - The product netlists hold devices only: ``cells/gen_linebuffer.py`` types the device-only ``decoder`` and
       ``linebuffer`` tops into ``cells/linebuffer.spice`` and, for the benches, ``decoder_wired`` and
       ``linebuffer_wired`` (the read predecode lines' and the strobes' wire) into ``cells/linebuffer_wired.spice``,
       ``linebuffer_split`` and ``benches/onecol_wires.inc`` (onecol's loads); ``cells/decoder.spice`` holds the
       slices alone. ``tests/test_netlists.py`` holds every product netlist to devices (with a planted case,
       tests/cases/netlist_with_wire.spice). Each drawn leaf's own typed wires went with its drawing; the wires
       between the blocks stay typed until the macro is assembled.
     - Every drawn leaf matched by LVS against its device-only netlist: ``signoff run`` on ``column``, ``replica``,
       ``decoder`` (seven leaves), ``wdriver`` and ``timing`` in run O. The assembled macro's LVS: the next stage.
   * - R28
     - The planted circuit faults stop being caught once their blocks are drawn.
     - ``tests/faults/det_falling_line.patch`` plants R1's fault in the replica's schematic and drawing;
       ``tests/faults/rwl_driver_long.patch`` plants the read line's PMOS at L 2.5 um in ``cells/decoder.spice`` and
       ``layout/decoder_rows.tcl`` (the slice grows from 20.15 to 67.55 um and still extracts); both faults have
       ``build = "make layout"``, so the copy's extraction carries them. The decoder's configuration plants the same
       patch against its own row.
     - Run O: with the DET fault ``read_margin_pct`` at ff_hot is 8.16% (at least 20), with the long driver
       the model's clock to Q at ss_cold is 3.674 ns (at most 3.5); in ``signoff/decoder.toml`` the long driver
       takes READ to the far RWL to about 2.4 ns (0.45 ns).
   * - R29
     - The decks built from the decoder's pieces never see the drawn decoder.
     - The decoder drawn as its slices (``layout/decoder_rows.tcl``: the read, write and RDL lines;
       ``layout/decoder_pre.tcl``: the switches, the read predecode NAND3, the address NAND2 and inverter), each a
       leaf listed with its layout in ``signoff/linebuffer.toml`` beside the write driver and the timing block; the
       decoder's top is .included. The model's decks drop every subcircuit that the configuration's netlist defines
       (``model/characterise.py``), and the model bench's cell list is the configuration's.
     - The netlists that signoff writes for ``mismatch``, ``write`` and ``model`` hold each slice, the write driver and
       the timing block as Magic extracted them (spec/BENCH/CORNER/cells.spice, ``* decoder_rline, extracted by
       Magic``, read in run O); ``scripts/results_table.py`` labels a row 'every drawn block extracted' only where
       every run of its bench holds every drawn block's extraction.
   * - R30 to R34
     - The plan for 64 rows (CI share, energy, the bounced read's slack, stacking banks, candidate A).
     - Not done here: the 64-row configuration is a later stage.
     - open.
   * - R35
     - Under the step at ss_cold the read outlasts the 6 ns high phase.
     - ``bounce`` prints, in every read, READ's end and the read row's RWL and RDL falls against the clock's fall
       (``read_end_ns``, ``bounced_read_end_ns``, ``line_fall_slack_ns``, tested in tests/test_measure_macro.py). The lag is
       set again on the drawn replica: its RBLB carries no cell (their RBLB-side stacks never conduct) and a 0.6 um
       lag, so the read margin with mismatch came down from about 95% to 43.6% at its least (doc/design_notes.md). The
       datasheet's tCKH comes from READ's end under the step at ss_cold with mismatch's spread added.
     - Run L, ss_cold, the step down at the clock edge: READ ends 4.51 ns after the clock's rise and RWL and RDL fall
       0.63 ns before its fall (on the stage-4 replica: READ 5.50 ns, RWL and RDL 0.27 ns after the fall); with
       mismatch's 0.24 ns spread of READ's end (2.88 to 3.12 ns at ss_cold, 50 samples) 0.39 ns is left of the
       6 ns high phase. The read margin with mismatch at least 43.6% (ff_hot) to 54.7% (ss_cold): above the 20%
       budget by the floor that RBLB's route sets, 48.9% nominal at ff_hot with no lag at all. ``make lowtime`` on
       commit ee821c2: the replica resets in 1.2 ns at most at every corner and crossing (tCKL 3.5 ns). With every
       block drawn (run O) the margin is smaller: READ ends 4.67 ns after the rise under the step and RWL and RDL fall
       0.43 ns before the clock's fall; READ's end spreads 0.41 ns over the 50 samples at ss_cold (2.99 to 3.40 ns,
       the latest 0.27 ns after the nominal 3.13 ns), which leaves 0.16 ns from the nominal, 0.02 ns with the whole
       spread: tCKH 6 ns holds with little room (the datasheet says so).

Minor notes
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - note (in short)
     - done by, and the run or test that shows it
     - figure, or what is open
   * - M1
     - Once the column is extracted, the top's estimated wordline and RDL loads must drop to what lies outside the
       columns.
     - ``cells/gen_linebuffer.py`` lumps only the replica's segment of each read line (the drawn column's
       extracted 1.94 fF and 3.76 fF) and the strobes' wires; ``benches/onecol.inc`` and
       ``model/decks/periphery.sp`` type in the other columns' segments.
     - Run H: every bench on the extracted column. A top that kept every column's segment slowed ``access`` by
       3.3% at tt (1.671 against 1.618 ns; a copy, before run H).
   * - M2
     - The model's energy differs by switch direction (only a Q rise charges the Q load) and by toggled write
       bitlines.
     - ``e_switch_rise`` and ``e_switch_fall`` are characterised apart (the column deck's branch energy in the
       two switch reads, less a hold read's); ``e_write_bit`` from a write whose bitlines toggle less one whose
       don't; the model keeps each column's last written D. tests/test_model.py and the replay's known answer.
     - Run H at tt: 0.0916 pJ a rising bit, 0.0680 pJ a falling one, 0.0452 pJ a toggled write pair.
   * - M3
     - Standby must not be added to whole-cycle integrals twice.
     - The model adds p_leak only for time with the clock stopped beyond ``t_cycle`` (the whole-cycle energies
       already hold a cycle's leakage); ``model/tb_linebuffer.sv`` checks the energy sum, idle included.
     - ``make model-test`` in run H: PASS.
   * - M4
     - The model's pair state starts as "switch" after power-up: an unknown state makes a real-valued choice
       return 0.
     - The pair is X after power-up and an X pair is a switch; an unknown new value takes the slower of the two
       times and the larger energy, never 0.
     - ``make model-test`` in run H: PASS, no X on Q after the first read.
   * - M5
     - ``layout/rules.py`` prints plainly when a rule has nothing to measure.
     - It prints "nothing to measure" for the wide-metal rules on a column with no wide line and no TopMetal2.
     - Run H's log: LU.b 1.985 um; the wide-metal rules have nothing to measure.
   * - M6
     - Bounce growth at the cold corners stays pending with its three attempts; the decoder's three-high PMOS
       stack (+47% at 0.96 V) was not touched.
     - Not done: ``bounce_growth`` and ``bounce_read`` stay in ``signoff/pending``; the next attempts go to the
       decoder's NOR3 stack and the rising line.
     - open: 51.95% (ss_cold), 41.18% (fs_cold) against 35%; 48 bits at ss_cold.
