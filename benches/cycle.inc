* cycle: the clock and input timing of the benches that run clock cycles, at the macro's shortest period.
* High phase 5 ns: the self-timed READ ends 4.2 ns after the clock's rise at ss_cold (mismatch, extracted column),
* before the clock's fall. Low phase 3 ns: the replica resets within 10% of its rails in 2.8 ns at ss_cold
* (2.4 ns at sf_hot and fs_cold: make lowtime, doc/runs/lowtime.txt). Inputs change th = 1 ns after the clock's
* fall, so they settle 1.9 ns before the next rise, where the decoder needs none (the strobe comes later).
* t0 is the first rise, after the 3.2 ns power-up ramp (benches/gen_stimulus.py).
.param tper=8n thi=5n th=1n tedge=100p t0=6n
