* standby_read: the whole macro's standby current at cycle 18's end state, the clock stopped high after the read of row 15 (RE high, WE low held): DONE ends its one READ pulse and
* holds it ended, and the line drivers' switches turn off with it (R25).
* The body is benches/standby_high.inc; the sequence benches/stim/standby_read.inc (benches/gen_stimulus.py).
.param kst=18
.include stim/standby_read.inc
.include standby_high.inc
.end
