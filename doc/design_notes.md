# Design notes

Each design failure met while building solidread-linebuffer: what was seen, the cause, the fix, and the run that
shows the fix. Runs named `signoff sim signoff/linebuffer.toml BENCH --corner C` are the project's benches on the
schematic with estimated wire loads; runs on scratch decks (a DC sweep, a column alone with ideal wordline
edges) are named as such and are not committed.

```
2026-12-24  ccpc pull-ups too strong for the read stack at sf_hot
Seen: with TP1/TP2 at 0.15/0.13 um, pull-up to stack current 0.43 at sf_hot, 0.96 V, RBL held at VDD/2
      (DC operating point of one ccpc against one bitcell's read stack, scratch deck).
Cause: minimum-length PMOS at the fast-p corner against two 0.60 um NMOS in series at the slow-n corner.
Fix: TP1/TP2 at L = 0.16 um: ratio 0.32 (0.25 at L = 0.20 um, 0.28 at 0.18 um); 0.16 um kept for speed.
Shown by: the same DC deck, sf_hot, --at vdd=0.96.
```

```
2026-12-24  Q fell late on the pull-up-driven edge at ss_cold
Seen: column alone, ideal RWL/RDL edges, ss_cold: DOUT fell only when RBLB reached 0.8 V, 1.9 ns after RWL 50%;
      the bitlines had crossed at 0.55 ns.
Cause: output inverter P 1.0 / N 0.5 um trips near 0.65 VDD at ss, -40 C; the rising line is the slow one
      (one 0.15 um PMOS lifts about 20 fF), so a high trip point waits on its slow top.
Fix: output inverters skewed the other way, P 0.60 / N 1.0 um (trip near 0.4 VDD), the stack-side edge being fast.
Shown by: the same deck: RWL to Q 1.62 ns at ss_cold, 1.26 ns at fs_cold (TP at 0.16 um).
```

```
2026-12-24  DET could not trip near 0.75 VDD with an inverter
Seen: first DET stage PMOS 0.90 / NMOS 0.15/0.30 um tripped at 0.44 to 0.49 VDD over the five corners (DC sweep).
Cause: at 1.08 V an input at 0.75 VDD leaves the PMOS below its threshold: no sizing of a plain inverter trips there.
Fix: a Schmitt stage (feedback NMOS 0.80 um against a 0.15 um bottom NMOS): rising threshold 0.69 to 0.75 VDD
      over the five corners (DC sweep, scratch deck).
Shown by: mismatch at tt, 2 samples: the column's rising line at RDL's fall 98.5% of VDD, read margin 0.83 ns.
```

```
2026-12-24  whole-macro benches far too slow
Seen: a five-cycle deck of about 900 devices took 2 min 50 s; 10,900 time points for 54 ns.
Cause: 'tran 5p' caps ngspice's largest step at 5 ps (tmax defaults to the smaller of tstep and a fiftieth of
      the run); method=gear with reltol=1e-4 tripled the Newton iterations.
Fix: 'tran 100p' and ngspice's default integration (trapezoidal, reltol 1e-3): 1,337 points, 18 s; the write
      figure moved from 0.1368 to 0.1332 ns.
Shown by: signoff sim signoff/linebuffer.toml write --corner tt, before and after.
```

```
2026-12-24  hold reads of the energy bench began with a switch
Seen: a test of the energy sequence counted 17 switch reads and 15 hold reads.
Cause: hold reads at stride 2 from row 0 after row 15: rows 15 and 0 hold opposite checkerboard words.
Fix: hold reads on the odd rows, the same word as the last switch read's row.
Shown by: tests/test_measure_macro.py::test_energy_sequence_has_8_switch_and_8_hold_reads (the sequence was shortened
      later to 8 switch and 8 hold reads on rows 0..3).
```

```
2026-12-24  ngspice dropped part of a probed node name
Seen: 'no such vector as v(xcol.xc).' in the mismatch bench.
Cause: in a .control loop, '$r.q' reads a variable named 'r.q'.
Fix: '{$r}.q' in every probe built from a loop variable.
Shown by: signoff sim signoff/linebuffer.toml mismatch --corner tt --samples 2: every cell record present.
```

The periphery (decoder, timing, wdriver) was built and checked block by block on scratch decks (not committed),
with figures from `signoff sim` at the named corners:

```
2026-12-24  RDL rose 38 ps after RWL at ss_cold
Cause: the ccpc enable load on RDL is 1.6x a read wordline's, and only the line inverters had been scaled.
Fix: the whole NOR3-inverter-inverter path of RDL scaled 1.6x.
Then: RDL fell 35 ps early (the load is mostly PMOS gate, which holds less charge near VDD); RDL's line NMOS
      kept near RWL's (1.7 um, not 2.6 um). RDL against RWL now within 15.4 ps at every corner, both edges.
```

```
2026-12-24  CLK to READB 262 ps at ss_cold (budget 250 ps)
Cause: one clock inverter drove READB, WRITEB, WRITE and RSTR.
Fix: two clock branches (CLKI for READB; CLKW for WRITE, WRITEB, RSTR), inverters skewed to the rising edge: 212 ps.
```

```
2026-12-24  WRITE to WBL rise 225 ps at ss_cold (budget 200 ps)
Cause: slow enable-complement inverter in wdriver; each wdriver's WRITE input is 5.9 fF, not the 2 fF estimated,
      so WRITE carries about 110 fF.
Fix: faster enable-complement inverter, wider PMOS stack, stronger WRITE driver in timing: 150 ps with a 100 ps
      WRITE edge, 188 ps with the real one.
```

```
2026-12-24  decoder standby current 610 nA at ff_hot
Cause: the line drivers' PMOS, off in standby (the lines are low), leak the most.
Fix: line PMOS at L = 0.15 um (half the leakage, width added back for drive) and a smaller WWL PMOS: 346 nA.
      In this kit NMOS leakage rises with L, so only the PMOS were lengthened. Periphery total at ff_hot
      (operating point, clock stopped low): decoder 346 nA, timing 62 nA, 16 write drivers 169 nA.
```

```
2026-12-24  'timestep too small' at power-up of the whole-macro benches
Seen: energy and bounce stopped at 1.2 to 1.4 ns (a 1 ns VDD ramp), 'trouble with node vs'; with a 3 ns ramp
      the whole-macro benches, and write at sf_hot, stopped at 2.99 ns (tt) and 3.09 to 3.11 ns (sf_hot), at the
      same time in every deck of a corner; write at tt passed.
Cause: at the nominal corners the bitcells power up balanced (Q = QB = 0.51 V at 3.01 ns in write at sf_hot, the
      rows whose write wordlines are driven); near 1.05 V they snap out of balance in a few ps, and ngspice,
      cruising at its 100 ps step, could not follow (the node named was only where it gave up). Trapezoidal
      integration, gear with reltol 1e-4, and a 20 ps step cap each passed; an inductor-free supply passed too.
Fix: the power-up ramp typed as 150 PWL pieces (benches/gen_stimulus.py, ramp_points): each point is a
      breakpoint, so the step stays at 20 ps or less through power-up and the normal step after it.
Shown by: signoff sim signoff/linebuffer.toml write at all five corners (0.0723 to 0.1611 ns).
```

```
2026-12-24  the supply current read through a series zero-volt source
Seen: a 0 V source between lsupply and VDD for the current added a node with no capacitance next to the
      inductor; reading the current as the drop across rsupply would rest on a 1 uV difference for the standby
      current, under ngspice's voltage tolerance.
Fix: the ideal source, rsupply, lsupply and the VDD pin carry one current: energy and standby current are read
      from the ideal source's own branch current, negated.
```

```
2026-12-24  whole-macro benches crawled at ss_cold
Seen: access at ss_cold still running after 25 min of CPU (4 min at tt); 1 ns of its power-up alone took over
      5 minutes.
Cause: with VDD below threshold at -40 C, almost every node of the whole macro floats, and ngspice's Newton
      iterations crawl on the near-singular matrix.
Fix: rshunt=1e12 in the configuration's ngspice options (1 Tohm from every node to ground; later 1e13, below): 2 ns of power-up in
      42 s. It adds at most about 3 nA to the standby current, on the pessimistic side.
```

```
2026-12-24  bounce counted right bits as wrong, and its hold reads voided the run
Seen: bounce at tt: 48 read errors, every one a 1 read as 1.32 V; ngspice measure errors on the hold reads.
Cause: a step up raises VDD, and Q with it, to 1.32 V, judged against the nominal 1.2 V; and a Q crossing was
      asked for in every read, where a hold read has none.
Fix: each Q judged against VDD sampled at the same moment; crossings measured in the switch reads only.
Shown by: tests/test_measure_macro.py::test_bounce_growth_known_answer; the bounce bench in CI.
```

```
2026-12-24  access at ff_hot stopped with 'timestep too small' once rshunt=1e12 was set
Seen: the sign-off run in .ci/run (commit 48d3610): access at ff_hot stopped at 87.55 ns, in the switch read of
      cycle 8 ('trouble with node vs'); it had passed without rshunt (0.975 ns).
Cause: not found; the 1 Tohm shunts change the step sequence through a fast switch read, and the run gave up.
Fix: rshunt=1e13 (10 Tohm). On the same run decks, run by hand with ngspice: ss_cold's power-up took 37 s for
      2 ns (as with 1e12; 1e14 had not passed 2 ns after 2 minutes); access at ff_hot and at tt ran through
      (Q0 of cycle 8 at 86.597 and 86.800 ns, as without a shunt).
Open: not yet run at every corner in a whole sign-off run with this value.
```

```
2026-12-25  'timestep too small' at node vs: whole-macro runs stopped where the replica's Schmitt stage snaps
Seen: the sign-off run of commit 8131ab7 (rshunt=1e13): macro at fs_cold stopped at 198.6 ns (cycle 19, a
      read of row 2, 2.6 ns after the clock) and mismatch at tt, sample 50, at 58.15 ns (cycle 5, 2.15 ns after
      the clock), both 'trouble with node vs' (the node between rsupply and lsupply), step 1.25e-22 s.
      The same decks run again by hand stopped at the same instants.
First fix, not enough: rshunt dropped (it was there only for ss_cold's power-up, whose crawl proved to be in
      the DC operating point at VDD = 0: its log had not reached the initial transient solution after 60 s)
      and every transient started from the zero state (tran ... uic; every source is 0 V at t = 0, so that is
      the operating point). ss_cold's 6 ns power-up then took 78 s; sample 50 ran through. But leakage at ff_hot
      then stopped at 57.5 ns, 1.5 ns into a read, again at node vs, with the supply current settling smoothly
      (0.15 mA, VDD within 1 mV of 1.32 V at the last accepted point).
Second fix, not enough: a 1 kohm loss resistor across lsupply. It let the three failing decks run through,
      but the next whole sign-off run (commit f1a4e2d) stopped access at ff_hot (67.5 ns), macro at ff_hot
      (627.5 ns) and macro at fs_cold (528.4 ns), each at node vs.
Cause: every stop is 1.5 to 2.6 ns after a clock rise, where the replica's Schmitt DET stage snaps. Access at
      ff_hot, saved up to the stop: the replica's rising line at 1.049 V, DETB just leaving VDD (1.308 V) and
      the Schmitt's NMOS mid node at 0.555 V and falling (leakage at ff_hot, saved likewise: the supply current
      smooth at 0.15 mA). Likely, not proven: that stage's positive feedback through nodes of a femtofarad or
      two is what gear's step control could not get through, and ngspice names vs, where the macro's current
      meets lsupply. The same stop stayed with the inductor and the resistor
      swapped, with KLU in place of Sparse, with a 1 fF capacitor on vs and with itl4=100.
Fix: method=trap in the configuration's ngspice options, with no loss resistor (the bench supply is rsupply and
      lsupply in series, as specified). On the four stopped decks, trap ran through: access at ff_hot (341 s;
      reltol=1e-4 took 662 s, trtol=1 592 s), leakage at ff_hot to 62 ns (163 s), and, with rshunt still in,
      macro at fs_cold to 202 ns (552 s) and mismatch sample 50 (26 s); and the power-up of macro at tt, where the balanced bitcells snap,
      to 40 ns. uic and no rshunt stay. 1 fF on each of the Schmitt's three inner nodes also ran through,
      but no layout backs those capacitors yet.
Shown by: the whole sign-off run in .ci/run on a clean clone (the README names the run).
```

```
2026-12-25  bounce misses at the cold 1.08 V corners: growth 48.7% and 8 read errors at ss_cold, 38.9% at fs_cold
Seen: signoff sim bounce at ss_cold, sf_hot and fs_cold (commit 85355c1): the worst case at each is the step
      down at the clock edge (all of the access at 0.96 V): ss_cold 3.328 ns against 2.238 ns unbounced
      (48.7%), and Q of the switch read that takes Q low is still at 0.19 V 3.5 ns after the clock (8 bits);
      fs_cold 38.9%; sf_hot 30.9%, no error. The cases stepping at RWL 50% and mid-fight grow less (33.4% and
      23.1% at ss_cold).
Cause: at -40 C every segment of the read slows by 20 to 55% from 1.08 to 0.96 V, not the fight alone.
      One column, the timing and decoder slice of the mismatch bench, no mismatch, static supply, ss_cold,
      1.08 -> 0.96 V: clock to READB 203 -> 253 ps (+25%, plain gates), READB to RWL 332 -> 490 ps (+47%,
      the NOR3's 3-high PMOS stack), RWL to crossing 643 -> 1000 ps (+55%, the two-NMOS read stack), crossing
      to Q 1071 -> 1619 ps (+51%, the rising line pulled by TP2 alone, 0.15/0.16 um through the header).
      The slowest segment is the rising line: it reaches the output inverter's trip 1.1 ns after the crossing.
Attempt 1 (not taken): the output inverter's trip moved lower (P/N 0.6/2.0, 0.6/3.0, 0.4/2.0, 0.8/3.0,
      0.3/1.5 um against 0.6/1.0): the worst switch at ss_cold, 1.08 V, went from 2.250 ns to 2.205 ns at best,
      since the larger gate slows the crossing; the opposite switch lost 0.05 to 0.17 ns.
Attempt 2 (not taken): read stack 0.90 um and TP1/TP2 0.225 um (the fight ratio kept): worst switch 2.230 ns
      at 1.08 V and 3.338 ns at 0.96 V (+49.7%): the faster fall is eaten by the larger drains on the lines.
Attempt 3 (taken): TVV 1.0 -> 3.0 um. During the rise VV sagged 60 mV below VDD at 1.0 um, and the rising line's
      PMOS lost that much drive: worst switch at ss_cold 2.250 -> 2.129 ns at 1.08 V, 3.363 -> 3.191 ns at
      0.96 V; fs_cold 1.758 -> 1.660 ns and 2.481 -> 2.340 ns; sf_hot 1.784 -> 1.704 ns and 2.361 -> 2.266 ns,
      the fight (RWL to crossing) 3 ps slower at sf_hot, 0.96 V. Every corner reads about 5% faster; the growth
      is the same (49.9% at ss_cold, static).
After attempt 3: signoff sim bounce at ss_cold and fs_cold: no read error at either (Q settles within 3.5 ns
      at ss_cold now), growth 48.7% (ss_cold) and 38.5% (fs_cold).
Open: bounce_growth, listed in signoff/pending. Three attempts moved the absolute time, never the ratio: at -40 C the 10T
      read port's two-NMOS stack and the PMOS pull-up through its header each slow by about 50% at 0.96 V, and
      they are most of the read. All three runs: one column with the mismatch bench's timing, decoder slice
      and replica, no mismatch, static supply (scratch decks built from that bench, not committed).
```

```
2026-12-25  the drawn column's NMOS pair lost its drains to one net in LVS
Seen: signoff extract signoff/column.toml column: 132 NMOS in the layout against 134, RBL one net with 33
      NMOS drains; the ccpc alone: 'the ports RBL and RBLB are shorted'. Magic's own extraction of the .mag,
      and KLayout's connectivity on the same GDS, kept RBL, RBLB and NF apart; the kit's DRC deck found nothing.
Cause: the checks read the GDS that Magic writes back into Magic, whose reader closes gaps of up to 0.22 um
      between Via1 cuts (grow/shrink 105 nm on the 0.20 um drawn via): the NMOS pair's three Via1 (RBL, NF,
      RBLB) sat in one line at exactly V1.b's 0.22 um and became one via. The bitcell's RBL and write-wordline
      strap vias were 0.22 um apart too.
Fix: Via1 cuts of different nets at least 0.23 um apart (layout/column.tcl): NF's via moved up its pad, the
      write-wordline strap's via onto its poly contact, the VV via of TP1/TP2 down by 20 nm.
Shown by: signoff run signoff/column.toml --only drc,lvs,pex: 173 devices and 38 ports match, no DRC error.
```

```
2026-12-25  the column's area figure read 2.0e6 um2
Seen: signoff run signoff/column.toml --only drc,lvs,pex: column.area_um2 = 2018220 (the drawing is 5.5 x 48.9 um).
Cause: the cells carried a FIXED_BBOX property meant in 5 nm units; Magic wrote it to the GDS boundary layer
      (189/4) as microns, a box of 1020 x 1978 um.
Fix: no FIXED_BBOX: the instances are placed by explicit reference points, and the extent is the drawing's.
Shown by: signoff run signoff/column.toml (whole run, SIGNOFF PASS): column.area_um2 = 269.06, the extent
      (-0.2, -7.12) to (5.3, 41.8) um.
```

```
2026-12-25  the sign-off run does not fit a two-core machine (design review R10)
Seen: the sign-off run of commit b747196 took 15,137 s of simulation (252 core-minutes): macro 7,173 s, bounce
      4,636, access 1,274, mismatch 955 (50 samples at tt only), energy 537, leakage 482, write 80; mismatch at
      all five corners adds about 3,800 s. On two cores that is over CI's 120 minutes.
Cause: whole-macro decks of about 4,200 PSP devices, whose model load is 91% of a run (access at tt, rusage
      all: 162.7 s of 179.1 s loading, 7.0 s factoring, 1.7 s solving, 2,054 time points, 6,766 iterations);
      so only fewer iterations, or a cheaper factorisation, save time.
Levers, each measured by `signoff sim ... --corner tt` with 'rusage tranpoints traniter' in the deck:
  power-up: the ramp as a straight 3 ns piece (3 PWL points) in place of 150 pieces and flat points every 20 ps:
      mismatch at tt, sample 1: 2,657 -> 1,715 time points, 7,523 -> 5,511 iterations; rwl_to_cross within
      1 ps. Taken: mismatch at all five corners, 4 samples each, and write at all five corners ran through.
  largest step 1 ns or 0.3 ns ('tran 100p tstop 0 1n'): mismatch at tt, sample 2: 1,375 points, 4,999
      iterations, but sample 1 stopped at 2.05 ns in the power-up ('timestep too small', node vs); with a
      12-piece ramp, 2 of 20 samples over the five corners stopped where the replica's Schmitt stage snaps
      (tt sample 3 at 58.07 ns, 2.07 ns after the clock; ss_cold sample 4 at 38.79 ns, 2.79 ns after it).
      Not taken: the 100 ps step is what lets trapezoidal integration through that snap.
  KLU in place of Sparse: access at tt, the same 2,054 time points and 6,766 iterations and the same
      clk_to_q_ns (1.2955), 202 s against 228 s on the same busy machine. Taken.
  bounce: two switch reads a case (14, 15) in place of four reads (14, 14, 15, 15), and the unbounced run
      ends after its two switches (cycle 7, not 8): 37 -> 24 whole-macro cycles a corner. bounce at tt:
      5,887 time points, 19,983 iterations, 730 s (run R: 1,210 s); growth 24.63% (run R: 24.58%), no error.
  The sum after these levers, with mismatch at all five corners and the drawn column: CI's log (README).
```

```
2026-12-25  the drawn column in every deck, and the loads that it replaces
Seen: the drawn column (layout/column.tcl) is 5.10 um by 2.59 um a cell, 1.8 times the 3.0 by 2.4 um estimate;
      its extraction (signoff extract signoff/column.toml column) gives RBL 15.74 fF and RBLB 15.72 fF of wiring
      against the 9.6 fF estimated, and a column's segment of RWL 1.94 fF, of WWL 3.28 fF and of RDL 3.76 fF
      against 0.6 fF each estimated (every coupling counted as to ground).
Fix: signoff/linebuffer.toml gives the column its layout, so every deck simulates the extracted column; the top
      (cells/gen_linebuffer.py) keeps only what lies outside the columns: the replica's segment of each read line
      and of RDL (the drawn column's, typed in) and the strobes over the drawn pitches; benches/onecol.inc stands
      in for the other 15 columns with their extracted segments; the replica's lines carry 15.8 fF each, never
      lighter than the data column's (its cells' junctions equal the drawn ones: the extraction's ad/pd are the
      kit's pre-layout values).
Shown by: mismatch, nominal, on the extracted column: RWL to crossing 0.539 ns (tt; 0.39 ns before), 0.891 ns
      (ss_cold), read margin 0.65 ns (ff_hot) to 1.58 ns (ss_cold), READ's end 2.05 ns (ff_hot) to 4.19 ns
      (ss_cold) after the clock; access at tt 1.554 ns (1.294 ns before); write at tt 0.195 ns (0.101 ns before:
      the write wordline carries 52 fF of wire now); energy at tt 2.30 pJ a switch read (1.83 pJ before), hold
      ratio 0.44. Each of these benches found its probes on the extracted column (xcol.xc3_q and xcol.rbl):
      `signoff sim signoff/linebuffer.toml BENCH --corner tt` (mismatch at all five corners, nominal).
```

```
2026-12-25  trapezoidal integration revisited on the drawn column
Seen: the replica, and with it the Schmitt DET stage whose snap stopped gear runs, stays a schematic, so the
      drawn column gives that stage no capacitance of its own.
Tried: method=gear reltol=1e-4 on the extracted column, mismatch at all five corners, 4 samples each: none of
      the 20 runs stopped (the nominal runs at fs_cold and sf_hot were cut short unfinished), but each took 4,100 to 4,800 time points and 13,300 to 15,600 iterations against
      1,700 and 5,500 with trap (2.7 times the cost of every run). A 1 ns largest step with trap stopped 2 of 20
      runs at that snap (the note on R10 above).
Kept: method=trap with ngspice's 100 ps largest step. A DET stage without positive feedback is the lasting fix;
      it is not tried yet (a plain inverter can't trip near 0.75 VDD at 1.08 V: the note of 2026-12-24).
```

```
2026-12-25  the leakage bench stopped once the power-up ramp lost its breakpoints
Seen: signoff sim signoff/linebuffer.toml leakage --corner ff_hot with the 3-point power-up ramp: 'timestep too
      small' at 3.43 ns (node vs), in the power-up; with 100 ps breakpoints through the power-up only, the next
      run stopped at 177.9 ns, 1.9 ns after the clock of cycle 17 (a read), where the replica's Schmitt stage snaps.
Cause: the deck's largest step is 10 ns, for its two 50 us idles. The old ramp's breakpoints every 20 ps had held
      the step down through power-up, and between clock edges the step grew past the 100 ps that carries the
      other decks through the Schmitt stage's snap (the notes above).
Fix: two pulse trains of breakpoints every 100 ps (ngspice's pulse with a pulse count) over the active stretches,
      power-up with cycles 0..18 and cycles 20..28; the idles keep the 10 ns step.
Shown by: the same bench at ff_hot ran through on both idle patterns (runs leak3_after and leak4_after below).
```

```
2026-12-25  standby current over 1.2 uA at ff_hot, more on R2's adverse idle pattern
Seen: run R: 1.269 uA (checkerboard in four rows, the other rows as they powered up). The leakage bench with
      both idle patterns (benches/leakage.sp), before any change: checkerboard 1.280 uA, adverse 1.331 uA on the
      schematic column (signoff sim signoff/linebuffer.toml leakage --corner ff_hot, run leak2_before); on the
      extracted column, the deck of run leak3_after below with the original decoder and write driver put back (a
      scratch copy run by ngspice): checkerboard 1.277 uA, adverse 1.327 uA. By block (a scratch copy of run R's
      bench with a 0 V source in each block's supply, 1.2686 uA in all): columns 652 nA, decoder 346, write
      drivers 157, replica 58.5, timing 55.5.
Cause: the decoder's 33 line PMOS (off in standby, 110 um at L 0.15 um) and the write drivers' enable PMOS.
      Per um at ff_hot, PMOS off current falls with L: 4.25 nA at 0.13 um, 2.23 at 0.15, 1.01 at 0.20, 0.68 at
      0.25; on current at ss_cold 126, 109, 86, 73 uA/um; NMOS off current rises with L (1.9 nA/um at 0.13,
      5.4 at 0.20). Two off PMOS in series leak less per um than one but drive less per gate area than one long
      device (0.15 um pair: Ion/Ioff 65 against 86 for one at 0.20 um): no stacks. (Scratch operating-point decks.)
Attempt 1 (taken, then lengthened in attempt 2): read and write line PMOS and RDL's at L 0.20 um with 1.26x the
      width (the drive of 0.15 um), the predecode NAND2 PMOS at 0.20 um, the write drivers' enable PMOS at
      4.6/0.20 um (3.0/0.15 um before) and their data-complement PMOS at 0.60/0.30 um. leakage at ff_hot (run
      leak3_after, extracted column): checkerboard 1.134 uA, adverse 1.194 uA, idle pairs within 1.70 and 2.54 mV.
Attempt 2 (taken): read line and RDL PMOS at L 0.25 um, 1.48x the width (6.8 and 11.0 um). leakage at ff_hot
      (run leak4_after): checkerboard 1.117 uA, adverse 1.176 uA (the figure, 2% under the row; -151 nA),
      idle pairs within 1.70 and 2.54 mV.
Cost at the slow corners, one column with timing, decoder slice and replica, nominal, ss_cold (scratch deck from
      the mismatch bench, schematic column): CLK to RWL 536 -> 564 ps (attempt 1) -> 594 ps (attempt 2); CLK to Q,
      Q falling 2,134 -> 2,164 -> 2,199 ps (+3.0%), Q rising 1,147 -> 1,178 -> 1,214 ps. Write (the write bench,
      scratch copy, schematic column) at ss_cold, sf_hot, fs_cold: 0.1639, 0.1402, 0.1239 ns before; 0.1594,
      0.1388, 0.1275 ns after. On the extracted column, signoff sim: see the figures below this note.
Not taken: the WRITE driver PMOS in timing at 11.1/0.20 um (-7.7 nA; write at sf_hot +3 to 5%); the CLKW PMOS
      at 2.9/0.20 um (READB 13 ps later: its gate loads CLKB) or 2.0/0.18 um (-5.3 nA; write at sf_hot +2%); the
      CLKI PMOS at 3.5/0.15 um (-4.9 nA for READB 10 ps later); the write line PMOS at half drive (2.6/0.30 um,
      write +12% at ss_cold) or at 2.7/0.25 um with a 0.45 um first-inverter NMOS (-12 nA, write +4.7% at sf_hot,
      +6.7% at ss_cold); the enable PMOS at 3.8/0.20 um (write +7% at fs_cold).
Not tried: a PMOS header on the read line drivers switched by READB: benches/onecol.inc, which the write and
      mismatch benches use, instantiates the line drivers itself, so a header in the decoder's top would be
      missing there; on READB its gate (about 20 um) would add some 30 fF to READB's 52 fF, so it needs a buffer;
      the estimate is some 50 nA less than attempt 2's lines.
Shown by, on the extracted column and the 8 ns cycle, each against the same deck with the original decoder and
      write driver put back (scratch copies run by ngspice): signoff sim signoff/linebuffer.toml leakage --corner
      ff_hot 1.176 uA against 1.327 (adverse; checkerboard 1.117 against 1.277); access --corner ss_cold
      clk_to_q_ns 2.648 against 2.573 (+2.9%; read_access_slow, 2.5 ns, stretch, was missed before too); write
      --corner ss_cold 0.317 against 0.324 ns; mismatch --corner ss_cold --samples 0: rwl_to_cross_ns 0.902
      against 0.893, read_margin_ns 1.695 against 1.575, READ's end 4.251 against 4.179 ns after the clock.
Open: the aim of 1.1 uA. The periphery is now about 410 nA (decoder about 220, write drivers about 112, timing
      53, by the scratch decks); the columns (about 650 nA, and 51 nA more on the adverse pattern) and the
      replica (58 nA) are the rest.
```

```
2026-12-25  the 3 ns low phase is too short at slow devices and 85 C, a crossing outside the five corners
Seen: make crossings (doc/runs/crossings.txt: write and mismatch, nominal, at five crossings of the ranges): every
      row met, but at x_ss_hot (ss, 85 C, 1.08 V) mismatch gives replica_reset_worst_pct 10.9 with the benches' 3 ns
      low phase: the replica is not within 10% of its reset rails before the rise (R4); READ ends 4.64 ns after
      the clock there, against 4.25 ns at ss_cold. make lowtime (doc/runs/lowtime.txt): shortest low phase 2.8 ns
      at ss_cold, 2.4 ns at sf_hot and fs_cold, 3.5 ns at x_ss_hot (3.0 ns fails with 10.9%); input setup
      -0.2 ns at ss_cold, -0.1 ns at sf_hot and fs_cold (the other row's RWL rises when inputs change later),
      but 0.2 ns at x_ss_hot, where with 0.1 ns READ has not ended 50 ps before the clock's fall.
Cause: not analysed. At 1.08 V the slow corner is slower hot than cold for the replica's reset (the pull-ups
      that lift its RBL through the ccpc) and for the whole self-timed read; the five locked corners put ss only
      at -40 C.
Open: not mended. The low phase at least 3.5 ns (a 8.5 ns period) and a setup of at least 0.2 ns hold at
      all six; the 8 ns cycle of benches/cycle.inc does not at x_ss_hot.
```

```
2026-12-25  the benches' period: 10 ns to 8 ns, then 8.5 ns for a crossing
Seen: make lowtime (nominal, extracted column): the replica resets within 10% of its rails in a 2.8 ns low phase
      at ss_cold and 2.4 ns at sf_hot and fs_cold, and the decoder needs no address setup (inputs may change up to
      0.1 ns after the rise); READ ends 4.2 ns after the clock at ss_cold (mismatch, nominal). The benches were
      set to an 8 ns period (5 ns high, 3 ns low: benches/cycle.inc). Then make crossings: at ss, 85 C, 1.08 V
      (a crossing that none of the five corners covers) the replica was 10.9% off its rails at the rise with a
      3 ns low phase, and READ ended 4.64 ns after the clock; make lowtime there: 3.5 ns and a 0.2 ns setup.
Cause: the replica's reset NMOS flips its pair against the pull-ups, slowest with slow devices when hot.
Fix: an 8.5 ns period (5 ns high, 3.5 ns low) in every bench that runs cycles (benches/cycle.inc), so the
      mismatch bench also runs at the shortest low phase at every corner (R4).
Shown by: make crossings on commit 2bf76ec: every row met at the five crossings, the replica within 3.9% of its
      rails at ss, 85 C, READ's end 4.63 ns after the clock there; again on commit 0c30f0c, with the 6 ns high
      phase of the note below (doc/runs/crossings.txt): every row met, 4.0% and 4.74 ns.
```

```
2026-12-25  bounce_read missed at ss_cold once the column was drawn
Seen: signoff sim signoff/linebuffer.toml bounce --corner ss_cold,fs_cold,sf_hot on the extracted column (8 ns
      cycle): 48 bits read wrong at ss_cold, each a Q that falls in a switch read whose supply steps down (at the
      clock edge, at RWL 50% and mid-fight), still 0.28 to 0.96 V at the 3.5 ns sample; clock to Q 4.02 ns with
      the step at the clock edge against 2.65 ns unbounced (growth 51.9%). fs_cold: no error, growth 41.2%;
      sf_hot: no error, 33.4%. On the schematic with estimated loads (run R) the same case took 3.14 ns.
Cause: the drawn column's read bitlines carry 15.7 fF, not the 9.6 fF estimated, and its wordlines and RDL more
      than the estimate: the unbounced switch read at ss_cold went from 2.13 to 2.57 ns (2.65 ns with the longer
      line PMOS that standby needs), and the 0.96 V step stretches it by the same half as before
      (bounce_growth's note), past the 3.5 ns at which the bench samples Q.
Open: listed in signoff/pending with bounce_growth; no attempt on the drawn column yet. The places to try are
      the ones that note names: the decoder's 3-high PMOS stack and the rising line.
```

```
2026-12-25  'timestep too small' again at the replica's Schmitt snap, macro at ff_hot on the drawn column
Seen: .ci/run on a clean clone of commit bd6c091: macro at ff_hot stopped at 160.84 ns ('trouble with node vs',
      step 1.25e-22 s), 1.7 ns after the clock of cycle 18 (a read), where the DET stage snaps; the same run deck
      by hand with ngspice stopped at the same instant.
Cause: as in the note of 2026-12-25 on trapezoidal integration: the Schmitt stage's positive feedback through its
      two stack nodes and DETB, which carried only their junctions in the schematic replica.
Fix: the DET stage's nets get their estimated wire loads, as every schematic net of the replica does (0.2 fF/um
      of local Metal1: 0.5 fF on each stack node, 1 fF on DETB, which reaches four gates).
Shown by: the same run deck with those three capacitors ran through 175 ns (by hand, ngspice); the whole run in
      .ci/run (README, run F).
```

```
2026-12-25  READ not ended before the clock's fall in one mismatch sample at ss_cold (design review R12)
Seen: .ci/run on a clean clone of commit f7bb077 (8.5 ns cycle, 5 ns high): mismatch at ss_cold, sample 19: READB
      crossed 50% 4.72 ns after the clock's rise but was at 0.897 V (under 0.9 VDD) 50 ps before the clock's fall,
      a read error by the bench's rule (S1); Q was right and the read margin 2.08 ns. Over the 50 samples at
      ss_cold READ ended 4.10 to 4.72 ns after the clock; at ff_hot 2.06 to 2.28 ns, with the read margin there
      0.65 ns at least.
Cause: the replica lags the slowest data column by design, and at ss_cold its lag (1.45 to 2.08 ns of read margin)
      and READB's slow rise on its 52 fF leave too little of a 5 ns high phase; trimming the lag would take it
      from ff_hot's 0.65 ns too.
Fix: a 6 ns high phase, 9.5 ns period (benches/cycle.inc): the shortest high time is a datasheet figure, and
      the lag stays.
Shown by: the mismatch bench at ss_cold in the whole run in .ci/run (README, run F).
```

```
2026-12-25  the model's replay lost Q edge times to 10 ps in a long sequence
Seen: python3 model/records.py on the characterised tt and ss_cold parameters (scratch runs of signoff sim ...
      model, not committed): in the every-address record (1,365 cycles, 13 us) reads that the model gives the same
      access (t_clk_rwl + t_rwl_q_fall) came out 2.667 and 2.670 ns at ss_cold, and the best read 0.850 ns at tt
      against the equation's 0.8513.
Cause: model/replay_tb.sv printed times in seconds with '%e' (7 digits): at 13 us that is 10 ps a step.
Fix: times with 12 digits and energies with 10 (1 ps over a run of milliseconds); every equal read now gives the
      same access, on the model's own 1 ps grid (`timescale 1ns/1ps: 2.6673 ns is taken as 2.667).
Shown by: the same records.py run: worst and best access 1.631 ns at tt and 2.667 ns at ss_cold on every switch
      read of the checkerboard; pytest tests/test_model.py tests/test_records.py.
```

```
2026-12-25  the model's block decks printed a node's whole waveform in place of the supply's value
Seen: model/characterise.py's first runs of model/decks/column.sp and periphery.sp at tt (by hand, with the corner
      header of a signoff sim run): the '@vdd' raw line held 3,900 numbers and characterise.py stopped on it.
Cause: the decks save v(vdd) for the energy integrals, and in the control block '$&vdd' names that vector, not
      the deck's parameter vdd (which benches/mismatch.sp can use because it saves no v(vdd)).
Fix: the decks print the supply from '.csparam vsup={vdd}'.
Shown by: the same two runs: '@vdd 1.2' in both logs, and the parameters at tt (t_clk_rwl 0.4027 ns, RWL to Q
      0.4486 ns rising and 1.2281 ns falling).
```

```
2026-12-25  the agreement row can't see a slip in a block that the characterisation runs too (design review R14)
Seen: the model bench at ss_cold with the read wordline driver's PMOS at L 2.5 um in place of 0.25 um (the patch
      tests/faults/rwl_driver_long.patch, on a copy): t_clk_rwl 2.364 ns against 0.613 ns, the model's clock to Q
      5.403 ns against 2.667 ns, and access_error_pct 3.77% against 0.85%: the model followed the transistors.
Cause: the decoder is in the block decks (model/decks/periphery.sp, and onecol.inc's line drivers), so the
      parameters carry the slip.
Fix: the project's own row model_read_access (the model's clock to Q at ss_cold, at most 3.5 ns, the
      specification's read-access limit) guards it, and the slip is that row's planted fault.
Shown by: the faults check of signoff/linebuffer.toml (README, the run that signs this off).

```
2026-12-25  the model's column deck stopped at sf_hot once the column had its own supply branch
Seen: .ci/run on a clean clone of commit a6d964f (run G): the model bench at sf_hot exited 1: model/decks/column.sp
      stopped 3 ns into cycle 6 (the switch read where Q rises), 'timestep too small', trouble with node vs (the
      bench supply between rsupply and lsupply); the other four corners ran. The same deck by hand: stopped at the
      same instant with KLU; ran through with the column back on VDD (no ammeter), with 1 fF on VDDC, or with
      Sparse; a 50 ps breakpoint grid or gear stopped it earlier.
Cause: the 0 V source that measures the column's current (VDD to VDDC) under KLU's ordering: a numerical stop,
      not the circuit's, since the same read runs in every other deck (mismatch at sf_hot, run F).
Fix: the column deck alone solves with Sparse (.option sparse); the ammeter stays, and nothing is added to the
      circuit. The ammeter is also placed in the netlist before the control block.
Shown by: the column deck with Sparse at all five corners (by hand, on run G's headers and cells): it ran through
      at each; t_rwl_q_fall within 2% of KLU's at the four corners that had run (0.8576 against 0.8753 ns at
      ff_hot, the largest). The next whole run in .ci/run (README).
```

```
2026-12-25  READ as NOR2(CLKB, ENXB) was slow, and leaked in standby
Seen: READ = NOR2(CLKB, ENXB), ENXB = NAND2(ENR, X): CLK 50% to READ 50% 208 ps at ss_cold, 1.08 V (READ about
      35 fF, the 2-high PMOS at 5.4u/0.20u); at L 0.13u the off PMOS would leak 4.3 nA/um in standby (ff_hot).
Cause: a 2-high PMOS stack lifts the heaviest net of the clock path, and it is the off device in standby.
Fix: READB = NAND3(CLK, ENR, X) (NMOS stack, CLK nearest the output) and one inverter (a single 10u/0.20u PMOS)
      for READ; the CLKI inverter goes. DET still ends the read through X (three gates to READ's fall).
Shown by: mismatch at ss_cold, no samples (commit 34f52a9): clk_to_read_ps 181.1; read_end_ns 4.39.
```

```
2026-12-25  line drivers sized for the drawn loads would overrun standby (R22)
Seen: scratch deck of the decoder alone at ff_hot, clock stopped low: 226 nA with the drivers of run I; the 16 read
      and 16 write line PMOS (0.68 and 1.0 nA/um at L 0.25u and 0.20u) and the first inverters' off NMOS (1.9
      nA/um) are most of it, and the drawn loads want 1.5 to 2x the line PMOS.
Cause: every one of the 33 line drivers holds an off PMOS and an off NMOS across the full supply in standby.
Fix: the line PMOS (and the row NOR2s' pull-ups) on VR behind one header (80u/0.20u), the first inverters' NMOS and
      the read predecoders' stacks on VN above one footer (16u/0.13u); both on while the clock is high (RSUPB from
      the timing block). Each switch sits with tens of mV across it in standby. Line PMOS at L 0.13u (20u).
Shown by: the same scratch deck: 140 nA; signoff sim signoff/linebuffer.toml leakage --corner ff_hot (commit
      34f52a9): 1.112 uA adverse, 1.052 uA checkerboard; decoder 0.146 uA of it.
```

```
2026-12-25  a header switched by READ came on too late
Seen: mismatch at ss_cold: VR sagged from 1.15 to 0.97 V as the row's NOR2 and line PMOS drew; READ to RWL
      399 ps; the footer's node rose to 0.22 V while the first inverter pulled.
Cause: the header's gate (about 116 fF) fell two stages after READ, and its fall coupled VR down through its
      gate-drain capacitance just as the line drivers started to draw.
Fix: RSUPB = not CLK, one inverter from the clock pin in the timing block, switches both; the footer's gate from a
      local inverter. The switches are on about 250 ps before the row's NOR2 rises.
Shown by: mismatch at ss_cold, no samples: VN below 0.1 V through the read; READ to RWL 347 to 365 ps.
```

```
2026-12-25  RDL's fall swung from 123 ps behind RWL to 141 ps ahead with one NMOS width
Seen: mismatch at ss_cold, no samples: rdl_rwl_skew_fall_ps +123 with RDL's NOR2 NMOS at 0.40u, -141 at 0.55u.
Cause: at the read's end x falls only as the read predecode line rises (slowly, through a 1.2u PMOS) and its NMOS
      overcomes the NOR2's PMOS stack: a ratioed edge, steep in the NMOS width.
Fix: the NOR2's falling NMOS 0.80u (RWL) and 1.5u (RDL), the NAND3's READ PMOS 2.0u, RWL's line NMOS 2.4u: both
      off edges quicker and no longer ratio-limited.
Shown by: mismatch at ss_cold, no samples: rdl_rwl_skew_rise_ps -72.3, rdl_rwl_skew_fall_ps -95.3 (RDL first at
      both edges); at tt -45.3 and -54.7.
```

```
2026-12-25  READ to the far RWL misses its 250 ps budget at ss_cold
Seen: mismatch at ss_cold, no samples: read_to_rwl_ps 365 at 1.08 V (516 at 0.96 V), against 250; clk_to_read_ps
      181 (219 at 0.96 V). The four stages after READ take 80 to 100 ps each (FO4 is 42 ps here: scratch
      inverter chain, ss, -40 C, 1.08 V); clock to RWL is 546 ps against 535 before the change.
Cause: READ fans out to five NAND3s (about 45 fF) and its edge is slow; each read predecode line runs the 16 rows
      and four NOR2s (about 30 fF); the header drops about 0.1 V as RWL and RDL rise together.
Fix: none in this change. The RWL's sharper edge gives the column back part of it (rwl_to_cross_ns 0.829 against
      0.897 at ss_cold), so clock to the bitline crossing is 1.375 against 1.432 ns. Open: a stronger READ net
      (a second inverter stage for the predecoders), or the header on the predecode NAND3s too.
Shown by: the runs above.
```

```
2026-12-25  the model's block decks stopped at ss_cold with the switched line drivers
Seen: signoff sim signoff/linebuffer.toml model --corner ss_cold: model/decks/periphery.sp stopped 2.75 ns into
      cycle 2 and model/decks/column.sp 3 ns into cycle 3, 'timestep too small', trouble with node vs, each as the
      replica's Schmitt DET stage snaps. The mismatch bench on the same circuit ran through.
Cause: a numerical stop at the snap (as in the two notes above on KLU and gear); at ngspice's default truncation
      tolerance the periphery deck failed with KLU, Sparse, gear, reltol 5e-4 and xmu 0.3 or 0.4.
Fix: the periphery deck at trtol 3; the column deck at reltol 1e-4 (trtol 3 alone still stopped it).
Shown by: the periphery deck by hand at ss_cold (4,336 time points, every read measured); the model bench at
      ss_cold (below).

2026-12-25  the substrate tie between the read stacks too near their RWL gates
Seen: first drawing of the cell on the 3.05 um row pitch: 64 errors of pSD.j in the kit's KLayout deck
      (`signoff run signoff/column.toml --only drc`), at the read stacks' RWL gates beside the row-pair boundary.
Cause: the substrate tie under the VSS rail was spaced from the stacks' N+ area by the active rule alone (0.21 um);
      its pSD must also stay 0.30 um from an NFET gate, and the RWL gates sit 0.22 um above the boundary.
Fix: the tie drawn from x 1.30 to 3.80 (0.40 um from each stack), four contacts under the rail.
Shown by: the same DRC run: no pSD.j.
```

```
2026-12-25  a pSD sliver around the end of the n-well tie
Seen: the same first drawing: 16 errors of pSD.a (pSD width 0.31 um) at the VDD rail, x 0.58 and 4.52, each row pair.
Cause: the n-well tie was drawn only under the shortened VDD rail (x 0.70 to 4.40); the pSD of the two mirrored
      rows' PMOS contact landings (from x 0.67) met around the tie's end in a strip 0.12 um wide.
Fix: the n-well tie spans x 0.30 to 4.80 as before, wider than the landings' pSD; its contacts stay under the rail.
Shown by: the same DRC run: no pSD.a.
```

```
2026-12-25  minimum pads and via ends in the first drawing of the cell and band
Seen: the same first drawing: M1.d (Metal1 area under 0.09 um2) on the WBL, RWL, WWL and read-drain pads, V1.c and
      V1.c1 on the WBL contact (Metal1 narrower than its Via1), M2.c1 where the band's WBL Via1 met the end of its
      Metal2, Cnt.d on the WWL contact (poly 0.05 um over the contact); after the NF strap moved to Metal1, M1.a
      on its step (0.08 um necks where two rectangles overlapped).
Cause: pads drawn to the contact's size, not to the area rule; via ends drawn flush; the step's rectangles
      overlapping by less than a line width.
Fix: pads of 0.24 x 0.38 or 0.38 x 0.28 um (the read-drain pad 0.32 x 0.30, shared by the mirrored rows), Metal2
      0.05 um past every band Via1, the WWL contact moved 0.02 um down, the NF step joined by two full-width pieces.
Shown by: `signoff run signoff/column.toml --only drc`: zero errors; `--only lvs`: match.

2026-12-25  the replica reset took the whole 3.5 ns low phase at ss, 85 C, 1.08 V (design review R17)
Seen: make lowtime (doc/runs/lowtime.txt of commit edc54b5, a tree with uncommitted changes): the shortest low
      phase that reset the replica was 3.5 ns at x_ss_hot, tCKL itself, against 2.4 ns at sf_hot and fs_cold and
      2.8 ns at ss_cold; RBL was the slow line (0.25 V short of VDD at the rise in the failing runs).
Cause: one 1.0 um NMOS flipped RBLB against TP2, and RBL came back up through TP1 alone (0.15/0.16 um, fed
      through TVV), weakest at the slow PMOS, hot, low supply.
Fix: a 0.50 um PMOS lifts RBL, gated by a local inverter of RSTR (the replica's ports unchanged), and the NMOS on
      RBLB is 0.70 um: with RBL up TP2 is off, so the NMOS no longer fights it. The two drains (0.70 um N, 0.50 um P)
      were chosen among 0.5/0.5, 0.7/0.5, 0.7/0.7, 0.8/0.5 and 1.0/0.5 um so that the replica reads no slower than
      with the 1.0 um NMOS and the read margin stays: nominal mismatch at ss_cold and ff_hot for each (uncommitted
      tree; 0.5/0.5 cut ff_hot's margin by 14 ps, 1.0/0.5 and 0.8/0.5 made ss_cold's READ end 16 and 6 ps later).
Shown by: make lowtime on commit 8b9f028 (doc/runs/lowtime.txt): the 3.04 ns low phase (tCKL less 15%) passes
      at all five corners and five crossings; min_low_ns 1.4 at ss_cold, x_ss_hot and x_ss_cold_bcs, 1.2 at
      fs_cold, and the sweep's shortest, 1.0, passes at the six others; the reset PMOS is off before RWL rises
      and back on after it fell by at least 26 ps (reset_clear_ns, ff_hot, 90% and 10% of VDD). The nominal
      mismatch bench at the five corners (signoff sim signoff/linebuffer.toml mismatch --corner C --samples 0,
      commit 8b9f028, extracted column): read errors 0, replica within 0.007% of its rails, READ's end 3.5 to
      11 ps earlier and the read margin 3 to 18 ps smaller than with the 1.0 um NMOS (68e0d27, same runs).
```

```
2026-12-25  the low-phase sweep could not decide a figure at ss, 85 C, 1.08 V on commit 68e0d27
Seen: the lowtime deck with low phases 5, 3.04, 2.6, 2.2, 1.8 and 1.4 ns at x_ss_hot (a copy of benches/lowtime.sp
      with that list, uncommitted, on 68e0d27): 'READ not ended' in every run, READB 0.818 V 50 ps before the
      clock's fall, so even the 5 ns low phase failed and min_low_ns was the missing figure.
Cause: the sweep ran a 5 ns high phase, shorter than the datasheet's 6 ns (benches/cycle.inc), and at that
      crossing READ ends up to 4.74 ns after the rise; with each Q on the flip-flop's D pin (68e0d27) it no longer
      ended 50 ps before a 5 ns high phase's end.
Fix: the sweep runs the datasheet's 6 ns high phase.
Shown by: make lowtime on commit 8b9f028 (doc/runs/lowtime.txt): every low phase from 5 ns to 1.4 ns passes at
      x_ss_hot, READB above 0.9 VDD before the fall in each.
```

```
2026-12-25  the whole macro stopped in its power-up ramp at ff_hot (leakage benches)
Seen: make standby-high on commit efb6a25 (benches/leakage_high.sp): 'timestep too small' 2.08 ns into the run,
      trouble with node vs (the bench supply between rsupply and lsupply), the transient aborted; a copy of that
      deck with .option sparse stopped at the same instant. Copies of benches/leakage.sp with an 11 us idle
      (uncommitted, ff_hot) stopped the same way on this branch (2.08 ns) and with the replica of 68e0d27 (2.07 ns).
Cause: not found. It is in the ramp, where the bitcells snap out of balance, and comes with the replica of
      68e0d27 too, so not from the reset's devices; the same deck passed in run H, before 68e0d27 put a capacitance
      in place of each flip-flop on Q.
Fix: benches/leakage_high.sp runs with reltol 1e-4 (copies of benches/leakage.sp with that option, or with gear,
      ran on past the ramp for the 200 s they were given). benches/leakage.sp is not changed here.
Shown by: make standby-high on commit 18fbd79 (doc/runs/standby_high.txt): the run gets through the ramp and
      the 50 us idle at reltol 1e-4.
```

```
2026-12-25  the lighter read bitline did not fit the 2.59 um row
Seen: a redraw of the cell with the core's cross-couple made locally, no strap beside or across RBL and RBLB, and the
      read stacks turned to share their bitline contact on the row-pair boundary found no layout that met the kit's
      rules at the 2.59 um row pitch (a floorplan study, nothing committed).
Cause: with RBL and RBLB mirror images and nothing crossing them, the 6T core sits between them and the read stacks
      outside, vertical, their shared drain on the row boundary; the centre then holds WBL and WBLB, two wordline
      contacts (a Metal2 landing pad of 0.144 um2 each), four poly nets a half and the two cross-couple tracks.
Fix: the row pitch taken to 3.05 um (+18% cell area, a 57 um column): RBL's whole load 17.6 fF against 25.9 fF
      (wiring 8.5 against 15.7 fF, nine drain diffusions a line).
Shown by: make segments (doc/runs/segments.txt: benches/rblload.py on the extracted column at ss_cold); colread's
      rwl_to_cross 0.542 ns at ss_cold against 0.821 ns (signoff run signoff/column.toml).

2026-12-25  the model's block decks stopped again on the drawn 3.05 um column
Seen: signoff sim signoff/linebuffer.toml model --corner ss_cold on commit 7326b34: the periphery deck, at trtol 3,
      stopped 3 ns into cycle 1 ('timestep too small', node vs); at all five corners (commit 502c8c4) the column
      deck, Sparse at reltol 1e-4, stopped at sf_hot 3 ns into cycle 3 (node vs), as the replica's DET stage snaps.
Cause: the same numerical stop as the two notes above, at the Schmitt stage's snap; which setting runs through moves
      with every change of the circuit around it (the new wire loads here).
Fix: each deck tried by hand at the corners with the other settings (scratch copies of the assembled decks): the
      periphery deck at reltol 1e-4 ran at ss_cold where trtol 3 and 7 with reltol 1e-3 had each failed once; the
      column deck on the header's KLU and reltol 1e-3 ran at all five corners, where Sparse stopped it at ss_cold
      and fs_cold and Sparse at reltol 1e-4 at sf_hot. The lasting fix is a DET stage without positive feedback
      (design review R20), which the next stage takes.
Shown by: signoff sim signoff/linebuffer.toml model --corner tt,ss_cold,ff_hot,fs_cold (commit 502c8c4) and
      --corner sf_hot,ss_cold (commit b60b4e1): every corner characterised, access_error_pct at most 0.77%.
```

```
2026-12-25  the planted R1 fault was no longer caught, nor the decoder fault's run finished
Seen: .ci/run on a clean clone of commit 1bc3fff (run J): the faults check failed. With DET fed from the replica's
      falling line (tests/faults/det_falling_line.patch) the nominal mismatch bench's read margin at fs_cold was
      +0.195 ns, so read_margin_nominal (at least 0 ns) still passed; on a patched copy it stayed positive at every
      corner, 0.005 ns at ff_hot. With the read wordline driver's PMOS at L 2.5 um the model's column deck stopped
      at ss_cold ('timestep too small', node vs), and a crash is no catch.
Cause: the lighter read bitline: the data column's rising line now passes 0.9 VDD as early as the replica's
      falling edge ends READ, so the margin in ns no longer turns negative; the column deck's numerical stop
      (the notes above) moves with the circuit, a faulty one too.
Fix: R1's own row holds the architecture's margin budget instead of 0 ns: read_margin_pct (RDL's fall after the
      rising line's 0.9 VDD over the switch's time from RWL 50%) at least 20%, at ff_hot, where the nominal margin
      is least (benches/measure_onecol.py, tested in tests/test_measure_onecol.py); the column deck at reltol 1e-4 on KLU.
Shown by: signoff run signoff/linebuffer.toml --only faults on commit 23a70ab: with the DET fault the margin is
      0.54% at ff_hot (111.9% without), with the decoder fault the model's clock to Q at ss_cold is 3.532 ns
      (1.922 ns without), each row going from pass to fail; the column deck ran at all five corners and with the
      fault (scratch copies of its assembled decks, 8,420 to 8,863 time points).
```

```
2026-12-26  the replica's NOR2 drawn with its series PMOS in the other order
Seen: signoff extract signoff/replica.toml replica on the first drawing of the replica: 'devices wired differently':
      in the layout the PMOS gated by RSTR sat at VDD and the one gated by RDL at OE, where cells/replica.spice has
      XMo1 (RDL) at VDD and XMo2 (RSTR) at OE.
Cause: the NOR2's two gate columns were laid out RSTR first from its VDD contact; netgen matches a series stack
      in its order, as the circuit sees it (the device next to VDD is the one whose drain is the inner node ON1).
Fix: the two columns exchanged in layout/replica.tcl: RDL next to VDD, contacted between the P and N rows from the
      left edge's Metal3; RSTR next to OE, contacted below the N row on RSTR's Metal2. The schematic is unchanged.
Shown by: signoff extract signoff/replica.toml replica: the replica matches its schematic.
```

```
2026-12-26  the first drawing of the replica's band broke the kit's DRC in seven rules
Seen: signoff run signoff/replica.toml --only drc: Gat.d six times (gate poly 0.04 um from active: the NOR2's two
      0.15 um NMOS, the DET stage's XMs5, and the reset PMOS beside the RSTRB inverter's L 0.20 um gate); M1.d at
      eleven contact and via pads; Gat.b between the lag's poly spine and its second finger; V1.c, V1.c1, V2.c1 and
      M3.c1 at four vias. Once those were mended: M1.a and M1.b where two probe labels' Metal1 sat 0.03 um off their
      wires, and M2.b at 0.205 um between the corner of EN's Metal2 jog and RBLB's Via2.
Cause: a 0.15 um device with 0.30 um contact landings, drawn at the 0.11 um contact-to-gate space, leaves its gate's
      poly 0.04 um beside the landings where the gate runs past the narrow channel (the cell's PMOS row keeps them
      0.07 um apart, its contacts 0.14 um from the gate); pads drawn as the contact or via alone, under the 0.09 um2
      Metal1 area; the spine drawn down to the source row only, short of the last gate; vias drawn flush with the end
      of their strap; the labels and EN's jog left where the wires were before a column moved.
Fix: landings 0.07 um from narrow gates (the NOR2 and the DET stage's chain 0.06 um longer), the RSTRB inverter's
      gate 0.03 um over; every pad at least 0.09 um2; the spine over every gate; 0.05 um of metal beyond each of those
      vias; the labels on their wires' new x and EN's jog 0.05 um lower.
Shown by: signoff run signoff/replica.toml --only drc: no error in the kit's deck; the whole run on commit ede0e5b
      ends SIGNOFF PASS.
```

```
2026-12-26  the lag drawn with one finger left its drain strap under Metal2's minimum area
Seen: the replica drawn with WLAG at 0.3, 0.5, 1.2 and 2.5 um (scratch copies, each with cells/replica.spice's
      XMlag set to the same width): M2.d, a 0.20 x 0.50 um strap, 0.10 um2 against 0.144.
Cause: the drains' Metal2 strap ran from the first drain row to the last, the same row when there is one finger.
Fix: the strap at least 0.72 um long whatever the number of fingers.
Shown by: the same copies at WLAG 0 (no XMlag), 0.3, 0.5, 1.2, 2.5, 3.0, 4.8, 5.0 and 6.0 um: no error in the kit's
      DRC deck and an LVS match at each.
```

```
2026-12-26  a DET stage without positive feedback, for a 1 ns largest step (design review R20)
Seen: with the Schmitt DET stage a 1 ns largest step ('tran 100p tstop 0 1n') stopped 8 of 20 mismatch runs
      (five corners, 4 samples each: 'timestep too small', node vs, 1.8 to 2.8 ns after a read's clock), and the
      whole-macro energy bench at ss_cold (56.77 ns, 3.27 ns after a read's clock). Scratch copies of the decks
      through signoff sim, not committed.
Tried: an inverter whose NMOS source sits on a diode-connected NMOS (PMOS 1.0, NMOS 0.50, diode 0.30 um), no
      feedback: DC rising trip 0.65 to 0.77 VDD over the five corners and the crossings at 1.08 V, 85 C and
      1.32 V, -40 C (a scratch DC sweep; the Schmitt stage 0.66 to 0.73 VDD on the same sweep). In the mismatch
      bench with the 1 ns step, 6 of 20 runs still stopped, now where the DONE latch flips on a slow DET: DETB
      falls only to the diode's level (0.42 V at tt), so DET crossed late and slowly, READ ended 6.29 to 6.43 ns
      after the clock at ss_cold and fs_cold (after the clock's fall: 3 read errors at each) and the read margin
      was 226 to 349%. Also tried with the Schmitt stage: its three inner nets at 2, 2 and 5 fF (3 of 20 stopped,
      two of them nominal runs in the power-up, where the bitcells snap out of balance); trap's xmu at 0.4 (12 of
      20 stopped).
Cause: every snap in the deck (the Schmitt stage, the DONE latch, the bitcells at power-up) that starts after a
      quiet stretch meets a step grown towards 1 ns, and trapezoidal integration does not get through it; a DET
      stage without feedback removes only one of them, and its degraded low level slows DET into the latch.
Kept: the Schmitt stage and ngspice's 100 ps largest step (R20's fallback), with the drawn replica's node
      capacitances once it is drawn. The sign-off run's time comes down by other levers (the next note).
```

```
2026-12-26  the sign-off run over two hours on two cores (design review R10, R24)
Seen: a clean-clone CI of commit cc97dc8 printed 238 core-minutes of simulation (macro 90, mismatch 61 over 251
      runs, bounce 44, model 22, leakage 13, energy 6; as that run reported, its logs not read here); on two cores
      that is past CI's 120 minutes.
Levers taken, each measured in time points ('rusage tranpoints traniter'), no row measuring less:
  mismatch: the leading idle cycle dropped (the power-up's flat stretch already resets the replica before the first
      write) and the run ends 1 ns after the last clock's fall (no figure reads the last low phase; the cells are
      still read for flips after RWL has closed): 1,856 to 1,596 time points at tt, nominal, every figure within
      3 ps. The records outside CI (lowtime, segments, wave) keep the old sequence as 'onecol'.
  bounce: one run in place of two. It stops in cycle 7's low phase, places the six cases' steps from the access
      pattern's switches and gives VDD's source its steps with ngspice's alter, then resumes: the bounced run no
      longer simulates the access pattern's 8 cycles again (28 to 20 cycles a corner, 4,871 to 5,159 time points).
      A source altered in a stopped run got no breakpoints at its new corners until a corner of its own, pending at
      the stop, was kept at cycle 8's start (benches/gen_stimulus.py, bounce_supply): without it the growth moved by
      up to 0.3 points (tt 21.74%); with it tt, ss_cold and fs_cold give run K's figures to the digits the README
      shows (22.01, 44.70, 35.18%; bounced 1.439, 2.767, 2.032 ns).
  leakage: the two 50 us idles at a 200 ns largest step in place of 10 ns, the active stretches still held to
      100 ps by their breakpoints: 14,565 to 5,074 time points at ff_hot, standby 1.1123 uA both ways, the idle
      pairs 2.54 and 2.53 mV from their rails.
  model: the block decks' 20 us idles at a 200 ns largest step likewise (the periphery deck 6,131 and the column
      deck 8,605 time points at tt before); the macro bench without its leading idle cycle (65 to 64 cycles).
Not taken: a 1 ns largest step (the note before); the access sequence's two idle cycles in the model bench
      (about 3 core-minutes, against every model test and record that counts its cycles).
Shown by: run M of README.md, .ci/run on a clean clone of commit de8eb93 held to two cores (taskset -c 0,1):
      exit 0 in 96.9 minutes, 180 core-minutes by CI's own line (macro 76.2, mismatch 44.3, bounce 25.7, model
      19.3, leakage 6.4, energy 6.1, the rest 1.8), the drawn replica's runs included; every figure as run L's.

```
2026-12-26  the drawn replica lagged twice as long as the read needs (design review R35)
Seen: with the replica drawn from the column's cell (RBLB over the sixteen rows with its stacks' drains, then down
      past the ccpc to the band: 12.52 fF of wiring) and the 4.8 um lag, the nominal mismatch bench gave a read
      margin of 70% (ff_hot) to 93% (ss_cold) (signoff sim ... mismatch --samples 0, scratch run); on the schematic
      replica with its typed loads it had been 111 to 130%, and under the 120 mV step at ss_cold READ fell 5.50 ns
      and RWL and RDL 6.27 ns after the clock's rise, after the clock's fall at 6.00 ns (bounce, nominal, the
      printouts of benches/bounce.sp on commit 569b27a's deck).
Cause: the margin is the replica's regeneration plus the gates from DET to RDL's fall (three in the timing block,
      four in the decoder) less the slowest column's rise to 0.9 VDD; with RBLB as heavy as a data column's rising
      line, the gates alone are 0.5 to 1 switch time. A lag device can only add to it: with no lag at all, on the
      schematic, the margin was still 99 to 115%.
Fix: RBLB off the cells: their RBLB-side stacks are gated by Q, held at 0, and never conduct, so the drawing gives
      their drains no Via1 and RBLB no Metal2 over the rows (layout/cells.tcl, tied; cells/replica.spice names the
      nine floating drains NCD0..8). RBLB's wiring 12.52 to 6.80 fF; RBL, the line the fight is on, is left as a
      data column's. The lag then trims the margin: nominal at ff_hot 48.9% with none, 55.4% at 0.6 um, 55.9% at
      1.0, 59.5% at 2.0, 69.9% at 4.8 um (the five corners each, scratch copies with the layout and XMlag changed
      together). Kept: 0.6 um, one cell's read device, which keeps a designed lag (and its layout fault) while
      staying near the floor that RBLB's route from the ccpc to the band sets.
Shown by: mismatch at the five corners, 50 samples each, on the extracted column and replica: no read error, the
      margin at least 43.5% (ff_hot) to 54.6% (ss_cold), READ's end at most 3.11 ns after the clock at ss_cold (a
      scratch run whose onecol still typed the replica's read-line segments). Run L of README.md, on the committed
      design: at least 43.6% (ff_hot) to 54.7% (ss_cold), no read error, READ's end 2.88 to 3.12 ns at ss_cold.
Open: the margin's floor is RBLB's 7 um route down the edge past the ccpc; on Metal4, or with the DET stage at the
      ccpc, it would come nearer the 20% budget.
```

```
2026-12-26  the decoder's row slices against the rails' ties (pSD.i, pSD.j) and poly notches (Gat.b)
Seen: signoff run signoff/decoder.toml --only drc on the first drawing of the read and write slices
      (layout/decoder_rows.tcl): pSD.i and pSD.j at every gate; Gat.b beside the gate contacts.
Cause: the NMOS stood at y 0.40 and the PMOS top 0.40 below the row edge, 0.07 um from the ties: Magic's pSD reaches
      0.30 um past P diffusion but stops at the n-well tie's nSD, and the substrate tie's pSD needs 0.30 um to every
      NMOS gate. A 0.30 um gate-contact pad 0.04 um from its finger left a notch in the poly.
Fix: NMOS from y 0.48 and the PMOS top at H - 0.48, which leaves NMOS fingers of 0.47 um and PMOS fingers of 1.00 um
      at most in the 3.05 um row (XMn3's 3.6 um drawn as 8 x 0.45, the line PMOS's 20 um as 20 x 1.0); the pad runs
      on to the finger.
Shown by: signoff run signoff/decoder.toml (commit c0ab9d7): DRC, LVS and extraction of the three slices pass.
```

```
2026-12-26  the RDL slice's stacks would not fit the row pitch, and its first LVS joined y to RDL
Seen: decoder_dline's NAND3 (3-high 4.5 um NMOS) and NOR2 (2-high 4.5 um PMOS) as vertical fingers needed their
      middle nodes wired across about 8 um; once drawn, its LVS found y and WL (RDL) one net.
Cause: folded series stacks have a middle region per fold, which must be joined; y's Metal1 lane ran on past the line
      inverter's gate contact into WL's lane.
Fix: each stack device one finger of the whole width with horizontal gates (no contacts between series gates, so no
      middle node to wire), in a slice 4.13 um high (RDL's slice sits below row 0, beside the ccpc band, not in the
      row pitch); y's lane ends at the gate pad. The write slice's 3-high NOR3 PMOS stack (1.2 um a device, over the
      1.00 um PMOS band) is three islands of two fingers, their middle nodes joined on Metal2.
Shown by: signoff run signoff/decoder.toml (commit c0ab9d7): LVS of the three slices matches.
```

```
2026-12-26  the read slice's n-well against the column's read stack (NW.d, only once abutted)
Seen: a scratch abutment of four mirrored rows of write|read slices with the drawn column at x = 0 (the kit's KLayout
      deck, not committed): NW.d where the read slice's n-well corner (x = W, y 1.26) came 0.30 um from the bitcell's
      read-stack diffusion (x 0.30, top y 1.25); the slice alone passed.
Cause: the slice's n-well ran to its right edge at the height of its own PMOS row, where the cell's NMOS read stack
      sits just across the edge.
Fix: the n-well's last 0.05 um starts 0.14 um higher (at NT + 0.45).
Shown by: the same scratch abutment: no violation.
```

```
2026-12-26  the planted long line PMOS voided the decoder's run instead of failing its row
Seen: signoff run signoff/decoder.toml with tests/faults/rwl_driver_long.patch applied: the run was void, not a catch.
Cause: with the line PMOS at L 2.5 um RWL never reaches 50% within the read, so its measure failed.
Fix: may_fail on the two far-end measures, and a line that never rises is given the run's end (a lower bound of about
      2.4 ns after READ), which the row's 0.45 ns fails.
Shown by: signoff run signoff/decoder.toml (commit c0ab9d7): the fault caught at 2.362 to 2.384 ns at every corner.
```

```
2026-12-26  the drawn predecoders and switches against the rails' ties (pSD.i, pSD.j), and two diffusion steps (Act.c)
Seen: signoff run with --only drc on the first drawing of decoder_rhead, decoder_nand3, decoder_nand2 and decoder_ainv
      (layout/decoder_pre.tcl): pSD.i on every P gate, pSD.j on every N gate of the three small leaves, Cnt.d at the
      header's gate bus end; Act.c where the NAND3's P row steps from 0.40 to 1.0 um 0.19 um before EN's gate, and
      beside the RSUP inverter's NMOS.
Cause: the rows were spaced from the ties by diffusion and poly rules alone (the n-well tie's nSD 0.22 um above the P
      rows, the substrate tie's pSD 0.23 um below the N rows); a step in diffusion nearer than 0.23 um to a gate ends
      that gate's source or drain.
Fix: P rows end at y 7.45 and N rows start at 0.70; the header's footer gate bus under the VSS rail in place of the
      substrate tie, which moved to the leaf's right end (every N+ within 10 um); the NAND3's 1.0 um part starts
      0.23 um before EN's gate; the RSUP inverter's NMOS inside the footer's row.
Shown by: the four leaves' DRC and LVS (commit 7df18d0), and signoff run signoff/decoder.toml since.
```

```
2026-12-26  the NAND3's N row against the header's n-well in a row of leaves (NW.d)
Seen: a scratch row of the four leaves abutted in every order and flipped (the kit's deck, not committed): NW.d where
      decoder_nand3's VN diffusion, 0.15 um from its edge, met decoder_rhead's n-well, which comes down to y 2.14.
Cause: the small leaves kept diffusion 0.15 um from their sides, assuming every neighbour's n-well starts high.
Fix: every leaf's diffusion 0.31 um from its sides (decoder_nand3 widened to 3.30 um).
Shown by: the scratch row of 17 leaves, both flips, passes the kit's deck.
```

```
2026-12-26  the write driver's and the timing block's first DRC, and folded stacks in LVS
Seen: signoff run --only drc on the first drawings (layout/wdriver.tcl, layout/timing.tcl): NW.c (the PMOS 0.30 um
      from where the n-well ended at the top edge), Act.c (0.18 um of diffusion past a gate where the strip
      narrows), Act.d (0.34 um square n-well ties), pSD.j and pSD.i (ties' implants near gates), Gat.b (a contact
      0.095 um from a gate), M1.c1, M2.c1, V1.c, V1.c1, M2.d, Cnt.c; later Gat.b again where two gate contacts
      stepped toward one narrowed drain. In LVS a 2 + 2 folded series stack extracted as two half-stacks in parallel.
Cause: each a spacing or enclosure drawn at the rule's edge or short of it; a folded stack has a middle region per
      fold.
Fix: the write driver's n-well 0.05 um past its top edge into the ccpc's, the stack's middle region 0.30 um, the
      ties 0.34 x 0.38 um and kept 0.30 um from the gates, contacts moved onto the gate columns, metal extended;
      the timing block's PMOS row 0.10 um lower and tie 0.05 um higher, 0.72 um track pieces, 0.45 um landings, a
      0.54 um drain where two contacts step in. The folded stacks' middle nodes (pa and pb in the write driver; n23,
      n10, n11 and n13 in the timing block) joined on Metal2.
Shown by: signoff run signoff/wdriver.toml and signoff/timing.toml (commit 0aa486d): SIGNOFF PASS each.
```

```
2026-12-26  the read and write line drivers' switches on through a clock stopped high (design review R25)
Seen: make standby-high on commit 23a70ab: 2.566 uA at ff_hot with the clock stopped high after a read, against the
      1.14 uA budget: RSUPB = not CLK kept the decoder's header and footer on for the whole high phase.
Cause: the switches followed the clock, not the access; after a read (DONE), a deselected cycle or in any clock-high
      idle nothing turned them off.
Fix: RSUPB = NAND(CLK, ACC), ACC = RE and not DONE, or WE (cells/timing.spice), so the switches are on only while an
      access needs them; RWL and RDL stay held low by their line NMOS, which hang from VSS. Four tries on the way:
      - CLK's NMOS 10u at L 0.20u on the clock (the review's length for the new device): CLK to READ 18 ps slower at
        ss_cold (make segments, scratch runs), three times the gate area on CLK;
      - CLK's NMOS 6u/0.13u and ACC's 10u/0.20u: READ to the far RWL 12 ps slower at ss_cold;
      - CLK 8u/0.13u and ACC 16u/0.20u: the read no slower, but the clock-high standby 1.225 uA after a read and
        1.236 uA after a deselected cycle, 87 nA of it ACC's NMOS: an off lv NMOS leaks more at a longer channel on
        this kit (1.88 nA/um at 0.13u, 5.41 at 0.20u, 9.91 at 0.30u, ff_hot, 1.32 V across it, a scratch DC deck of
        one 1 um device; an lv PMOS the other way, 4.26 and 1.01 nA/um at 0.13u and 0.20u), so the review's
        'L 0.20 um' holds for a PMOS, not for this NMOS;
      - ACC's NMOS one device of 12 to 14u/0.13u (CLK 10u): 1.141 uA after a read, 1.152 uA after a deselected cycle
        (commit 67f8de7, standby decks at ff_hot, scratch runs).
      Kept: ACC's device split in two in series, 26u/0.13u each, CLK's 10u/0.13u (each off device has the other
      below it); the PMOS 0.8u and 0.6u; WRITE's PMOS 10.5u/0.20u (8.8u/0.15u leaked about twice as much) and
      RSTR's 1.6u/0.20u. The timing block's share of the standby, after a read and after a deselected cycle: 64 and
      68 nA (doc/runs/standby_high.txt) against 148 and 152 nA with ACC's 16u/0.20u (scratch standby runs, ff_hot).
Shown by: make standby-high (doc/runs/standby_high.txt), the four states at ff_hot; make segments (doc/runs/segments.txt)
      against its record on commit 4c9ce74 (doc/runs/segments_before_r25.txt).
Then: the drawn two-device stack made the decoder's lines start later at 0.96 V: READ to the far RWL at ss and 0.96 V
      604 and 592 ps against 537 and 528 ps with the single drawn device (make segments on commits 6a7bed2 and
      67f8de7); at 1.08 V the two were within 1 ps. Cause: ACC, which rises in the low phase into the two devices'
      gates (about 60 fF), was still rising at the next clock through its 1.0u/0.20u PMOS at 0.96 V and -40 C, so
      the stack pulled RSUPB down weakly. Fix: ACC's PMOS 2.0u/0.20u: 543 and 534 ps (make segments on a scratch copy
      of commit 7612791 with the change; the committed record follows).
```

```
2026-12-26  write bitlines joined across two abutted data columns
Seen: two drawn data columns placed side by side at the 5.10 um pitch, as the macro's array will place them, failed
      the kit's DRC (V1.a at x 5.10, y -0.46 in the column's coordinates) and their extraction joined column k's WBLB
      to column k+1's WBL (a scratch abutment made while drawing the write driver); each column alone passed DRC and
      LVS, and the committed pair check abutted only the last column and the replica, which has no write bitlines.
Cause: the write bitline jog in the band above the ccpc took WBL down a Metal2 track at x -0.06..0.14, straddling the
      column's left edge, and its mirror took WBLB down one straddling the right edge.
Fix: WBL crosses RBL on Metal3 (layout/cells.tcl): from its Metal2 stub by a Via2, down beside the VSS pad, across at
      y -0.65..-0.45, down at x 0.20..0.40 and by a Via2 onto the ccpc's WBL track, every shape 0.20 um inside the
      edge (Metal2 has no room left of RBL's edge track, and the ccpc's VSS rail cuts Metal1). WBL and WBLB 12.58 and
      12.87 to 12.12 and 12.41 fF of wiring; rwl_to_cross at ss_cold 0.542 to 0.538 ns. The pair check grew to two
      data columns and the replica (layout/colrep.tcl, cells/colrep.spice).
Shown by: make pair-lvs (doc/runs/pair_lvs.txt, commit 51aed35: a match, 547 devices, 43 ports); on the old jog the
      same check failed with 'the ports WBLB0 and WBL1 are shorted' (a scratch copy); signoff run
      signoff/column.toml and signoff/replica.toml: SIGNOFF PASS.
```
