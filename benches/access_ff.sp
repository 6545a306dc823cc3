* access_ff: the access deck (benches/access.inc) with each Q driving a kit sg13g2_dfrbpq_1 D pin and 10 fF
* (benches/dut_ff.inc), for the comparison with the capacitance that stands in for the flip-flop (make qload).
.include dut_ff.inc
.include access.inc
.end
