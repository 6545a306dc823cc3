* standby_low: the whole macro's standby current at cycle 18's end state, the clock stopped low after the read of row 15: the datasheet's standby state, as the leakage bench's,
* here on the adverse pattern alone.
* The body is benches/standby_high.inc; the sequence benches/stim/standby_low.inc (benches/gen_stimulus.py).
.param kst=18
.include stim/standby_low.inc
.include standby_high.inc
.end
