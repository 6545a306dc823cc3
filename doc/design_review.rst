Design review of solidread-linebuffer
=====================================

The plan was reviewed twice before the circuits were built. The first review raised eight findings (R1 to R8);
the second added the cases S1 onwards. For each, this table names the test or run that shows it mended, with
its figure and the run that made it, or what is still open. The figures come from the schematic with estimated
wire loads, in run R of README.md (``signoff run signoff/linebuffer.toml`` inside ``.ci/run`` on a clean clone of
commit 29f5ad6) unless a row says otherwise. Rows still open are in ``signoff/pending``.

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
       junction on RBLB); RDL from the decoder's address-free line to every ccpc. ``mismatch`` reads both switch
       directions and prints the rising line at RDL's fall (``rising_at_rdl_fall_pct``) and the margin from the
       rising line's 0.9 VDD to RDL's fall (``read_margin_ns``); a read whose RDL falls first is a read error.
     - tt, 50 samples (signoff run in .ci/run on a clean clone of commit 29f5ad6, run R of README.md): rising line at RDL fall at least 98.40% VDD, margin at least 0.683 ns, no read
       error. Other corners, 2 samples each, by hand on an earlier commit (TVV 1.0 um): margin 0.45 ns (ff_hot)
       to 1.31 ns (ss_cold). The planted fault (DET from the falling line) is not built yet: pending.
   * - R2
     - Floating read bitlines leak through the output inverters' band while idle.
     - Keeper in ``ccpc``: a 0.15/2.0 um PMOS onto VV gated by RDL and a minimum NMOS cross pair with a footer
       gated by RDLB, so the pair is a weak full latch while RDL is low and off during the read. ``leakage``
       idles 50 us with the clock stopped and prints every read bitline pair's distance from the rails
       (``idle_pair_from_rails_mv``).
     - ff_hot: 1.269 uA (over the 1.2 uA limit, pending), pairs within 2.43 mV of the rails (signoff run in .ci/run on a clean clone of commit 29f5ad6, run R of README.md). The adverse idle pattern (a second pattern besides the checkerboard) and the planted fault
       (keeper footer left open) are not built yet: pending.
   * - R3
     - Inputs changing at the end of a cycle: row 15 takes the next word, or row 0 opens on the old one.
     - Inputs change th = 1 ns after the clock's fall in every bench (benches/gen_stimulus.py); WRITEB closes
       every write wordline whatever the address. ``macro`` writes row 15 and then reads row 0, writes adjacent
       rows with opposite words, and prints the highest unselected write wordline (``wwl_peak_v``).
     - No bit error at any of the five corners; unselected write wordlines at most 30 mV (ff_hot) (signoff run in .ci/run on a clean clone of commit 29f5ad6, run R of README.md). th is the bench's setting; its minimum is not yet characterised (datasheet: pending).
   * - R4
     - Unmeasured replica reset; a decaying DONE would restart READ in a long high phase.
     - Replica pull-ups enabled by RDL or RSTR during the reset; reset NMOS 1.0 um (over 1.6x a read stack);
       DONE a static NOR latch set by DET and cleared by RSTR, RSTR dominant. ``mismatch`` prints the replica's
       lines and DONE just before every rise (``replica_reset_worst_pct``) and counts a read error when READ has
       not ended before the clock's fall.
     - tt, 50 samples: worst 0.0033% of VDD from the reset rails (signoff run in .ci/run on a clean clone of commit 29f5ad6, run R of README.md). The 50 us high-phase run at ff_hot and the
       minimum low time are not built yet: pending.
   * - R5
     - One switch direction timed, from a partial state.
     - ``access`` reads A, A, B, B, A on the farthest rows (15 and 14) and takes the worst of both switch reads
       over all 16 bits; it prints each pair's distance from the rails at the start of each measured switch
       (``pair_from_rails_mv``). The worst-picking code is tested with unequal values in both orders
       (tests/test_measure.py).
     - tt: 1.294 ns, worst of both switches; pairs within 2.1 mV of the rails at every corner (signoff run in .ci/run on a clean clone of commit 29f5ad6, run R of README.md); other
       corners in README.
   * - R6
     - Bounce growth with no derivation; a fixed step time can miss the worst moment.
     - Fight ratio sized at sf_hot, 0.96 V (TP L = 0.16 um: pull-up to stack current 0.32, DC scratch deck);
       ``bounce`` places the step at the clock edge, RWL 50% and mid-fight, from its own unbounced run, down and
       up, and prints each case's growth.
     - No read error at any corner; growth 24.6% (tt), 13.4% (ff_hot), 31.6% (sf_hot), 38.4% (fs_cold), 48.2%
       (ss_cold), the worst case at each the step down at the clock edge (signoff run in .ci/run on a clean clone of commit 29f5ad6, run R of README.md). The cold corners miss 35%:
       there every segment of the read slows by 20 to 55% at 0.96 V, and three attempts moved the access
       time, not the growth (doc/design_notes.md); bounce_growth is pending.
   * - R7
     - Energy split did not add up; a high-phase window would drop the replica's reset.
     - ``energy`` integrates whole cycles (reads at stride 2 for the hold reads: a new address each time) and
       prints the high-phase and low-phase parts of the switch read.
     - tt: switch read 1.834 pJ, of which 1.660 pJ in the high phase and 0.174 pJ in the low phase (the replica's
       reset among it); hold read 0.826 pJ, ratio 0.45: the stretch row (0.30) is missed, as the plan said (signoff run in .ci/run on a clean clone of commit 29f5ad6, run R of README.md).
   * - R8
     - Simulation cost of whole-macro decks.
     - CI prints each bench's run times after the sign-off run (scripts/bench_times.py). Benches use
       ``tran 100p`` from the zero state (a 5 ps step cap had made a five-cycle deck 9x slower, and the operating
       point at VDD = 0 crawled at ss_cold: doc/design_notes.md); the one-column benches stand in for the rest of
       the macro with equal loads and only the decoder lines they use.
     - Run R: 2858 s on 8 cores; whole-macro decks up to 1725 s each (macro at tt), bounce 1210 s (tt).
       Faults are aimed at short benches when they are built.
   * - S1
     - No figure checked when the replica closes the read; the keeper hid an early close; a dead replica passed.
     - ``mismatch`` counts a read error when Q is not within 10% of its rail 3.5 ns after the clock, when RDL falls
       before the column's rising line reaches 0.9 VDD, or when READB is not back high (DONE has not ended READ)
       just before the clock's fall (benches/measure.py, tested in tests/test_measure.py).
     - fixed; no read error in 50 samples at tt (signoff run in .ci/run on a clean clone of commit 29f5ad6, run R of README.md).
   * - R9
     - Mismatch drawn at the typical corner only.
     - The locked mismatch rows name all five corners, 50 samples each; ``mismatch`` runs at every corner in CI
       and prints the replica's reset (``replica_reset_worst_pct``) and READ's end (``read_end_ns``) in every run.
     - TBD-R9
   * - R10
     - CI did not fit a two-core machine (252 core-minutes before mismatch at five corners).
     - Power-up as one straight ramp, KLU, bounce with two switch reads a case (37 to 24 whole-macro cycles a
       corner); each lever measured in time points (doc/design_notes.md); CI prints each bench's time points and
       the sum of all runs in core-minutes (scripts/bench_times.py). A 1 ns largest step was tried and not taken:
       it stopped runs at the replica's Schmitt snap.
     - TBD-R10
   * - R11
     - Probes of inner nets break once the column is extracted.
     - ``mismatch`` types every cell's Q out by name (``xcol.xc3.q``, which signoff rewrites to ``xcol.xc3_q``);
       RBL and RBLB are labelled in the drawn column's top cell; every bench was run once at tt on the extracted
       column before the whole run (doc/design_notes.md, "the drawn column in every deck").
     - TBD-R11
   * - R12
     - The self-timed read ends late in the high phase at ss_cold.
     - ``mismatch`` prints READ's end (READB's 50% rise after the clock's) in every run at every corner; the
       replica's lines carry the extracted bitline load, never lighter.
     - TBD-R12
   * - R13
     - The keeper-footer fault cannot be caught.
     - Taken out of the plan: with the footer open the low line only leaks further down and the supply current
       moves by under 1 nA, so no row turns from pass to fail. The first circuit fault is R1's instead: the
       replica's DET stage fed from the falling line (tests/faults/det_falling_line.patch), aimed at the project's
       own row ``read_margin_nominal`` (the nominal ``mismatch`` run at fs_cold, margin at least 0).
     - TBD-R13
   * - R14
     - A model fault that its own characterisation follows.
     - Not built yet: the second circuit fault comes with the model (signoff/pending).
     - open
   * - R15
     - A layout fault that nothing sees.
     - tests/faults/column_no_ties.patch draws the unit cell without its substrate and n-well ties; the kit's DRC
       (LU.a, LU.b) catches it in ``signoff run signoff/column.toml``; layout/rules.py measures LU.b on the drawn
       column too.
     - TBD-R15
