* dut_ff: the whole macro with each Q driving a kit sg13g2_dfrbpq_1 D pin (on the logic supply, clock held low) and
* 10 fF of wire: the load that benches/dut.inc stands in for by a capacitance, kept for the comparison run
* benches/access_ff.sp (make qload, doc/runs/qload.txt). A regular listing.
.include ../cells/linebuffer_wired.spice
Xdut CLK RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 linebuffer_wired
Xff0 ffq0 0 Q0 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq0 Q0 0 10f
Xff1 ffq1 0 Q1 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq1 Q1 0 10f
Xff2 ffq2 0 Q2 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq2 Q2 0 10f
Xff3 ffq3 0 Q3 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq3 Q3 0 10f
Xff4 ffq4 0 Q4 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq4 Q4 0 10f
Xff5 ffq5 0 Q5 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq5 Q5 0 10f
Xff6 ffq6 0 Q6 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq6 Q6 0 10f
Xff7 ffq7 0 Q7 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq7 Q7 0 10f
Xff8 ffq8 0 Q8 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq8 Q8 0 10f
Xff9 ffq9 0 Q9 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq9 Q9 0 10f
Xff10 ffq10 0 Q10 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq10 Q10 0 10f
Xff11 ffq11 0 Q11 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq11 Q11 0 10f
Xff12 ffq12 0 Q12 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq12 Q12 0 10f
Xff13 ffq13 0 Q13 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq13 Q13 0 10f
Xff14 ffq14 0 Q14 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq14 Q14 0 10f
Xff15 ffq15 0 Q15 VLOGIC VLOGIC 0 sg13g2_dfrbpq_1
Cq15 Q15 0 10f
