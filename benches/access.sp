* access: clock 50% to Q 50%, worst switch read of both directions, whole macro.
* Farthest row A = 15 and far row B = 14 hold opposite checkerboard words; read A, A (hold: full rails),
* B (switch: Q falls on the bits where A holds 1), B, A (switch: those Q rise). Every bit switches in cycles 6 and 8.
* VDD from a ramped ideal source through rsupply and lsupply; inputs from kit buffers on vlogic; each Q into a kit
* flip-flop D pin's capacitance and 10 fF (benches/dut.inc). Raw lines for benches/measure.py access: the clock's 50% rise, each Q's first 50%
* crossing after it, and each column's read bitline pair at the rise (its distance from the rails).
.include dut.inc
.include access.inc
.end
