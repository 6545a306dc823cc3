* qload: each Q's load in the whole-macro benches, 11.83 fF: the kit flip-flop sg13g2_dfrbpq_1's D pin, 1.83 fF (the
* top of its fall_capacitance_range, 0.00182997 pF, in sg13g2_stdcell_fast_1p32V_m40C.lib, the largest D-pin figure
* of the kit's libraries between 1.08 and 1.32 V), and 10 fF of wire. 16 flip-flops were 512 of a whole-macro deck's
* 4,200 devices; clock to Q with either load: make qload (doc/runs/qload.txt). Included by benches/dut.inc and
* benches/leakage.sp.
Cq0 Q0 0 11.83f
Cq1 Q1 0 11.83f
Cq2 Q2 0 11.83f
Cq3 Q3 0 11.83f
Cq4 Q4 0 11.83f
Cq5 Q5 0 11.83f
Cq6 Q6 0 11.83f
Cq7 Q7 0 11.83f
Cq8 Q8 0 11.83f
Cq9 Q9 0 11.83f
Cq10 Q10 0 11.83f
Cq11 Q11 0 11.83f
Cq12 Q12 0 11.83f
Cq13 Q13 0 11.83f
Cq14 Q14 0 11.83f
Cq15 Q15 0 11.83f
