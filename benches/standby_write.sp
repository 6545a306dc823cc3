* standby_write: the whole macro's standby current at cycle 19's end state, the clock stopped high after a write of row 15 (WE high held): its write wordline stays up while the
* clock is high, and with it the line drivers' switches (the state the datasheet names).
* The body is benches/standby_high.inc; the sequence benches/stim/standby_write.inc (benches/gen_stimulus.py).
.param kst=19
.include stim/standby_write.inc
.include standby_high.inc
.end
