* standby_desel: the whole macro's standby current at cycle 19's end state, the clock stopped high after a cycle with RE and WE low (a deselected cycle, an ordinary idle state):
* no READ pulse, and the line drivers' switches stay off (R25).
* The body is benches/standby_high.inc; the sequence benches/stim/standby_desel.inc (benches/gen_stimulus.py).
.param kst=19
.include stim/standby_desel.inc
.include standby_high.inc
.end
