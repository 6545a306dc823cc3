* cycle: the clock and input timing of the benches that run clock cycles, at the macro's shortest period.
* High phase 6 ns: the self-timed READ ends (READ's 50% fall) at most 4.08 ns after the clock's rise at ss_cold over 50
* mismatch samples (run J of README.md); on the stage 3 design it ended up to 4.72 ns after the rise, and at 5 ns one
* sample had not ended READ when the clock fell (doc/design_notes.md). Low phase 3.5 ns: the replica resets within
* 10% of its rails in 1.2 ns at most at every corner and crossing, with its reset on both lines (make lowtime,
* doc/runs/lowtime.txt). Inputs change th = 1 ns after the clock's fall and settle 2.4 ns before the next rise, where
* the decoder needs no setup at all (make lowtime). t0 is the first rise, after the 3.2 ns power-up ramp
* (benches/gen_stimulus.py).
.param tper=9.5n thi=6n th=1n tedge=100p t0=6n
