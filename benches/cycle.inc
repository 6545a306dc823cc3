* cycle: the clock and input timing of the benches that run clock cycles, at the macro's shortest period.
* High phase 6 ns: the self-timed READ ends (READB's 50% rise) up to 4.72 ns after the clock's rise at ss_cold over
* 50 mismatch samples, and READB then needs about 0.25 ns more to pass 0.9 VDD; at 5 ns one such sample had not
* ended READ when the clock fell (doc/design_notes.md). Low phase 3.5 ns: the replica resets within 10% of its
* rails in 2.8 ns at ss_cold and 3.5 ns at ss, 85 C, 1.08 V (make lowtime, make crossings: doc/runs/). Inputs
* change th = 1 ns after the clock's fall and settle 2.4 ns before the next rise, where the decoder needs 0.2 ns
* at most. t0 is the first rise, after the 3.2 ns power-up ramp (benches/gen_stimulus.py).
.param tper=9.5n thi=6n th=1n tedge=100p t0=6n
