* a small extracted-column netlist typed for tests/test_rblload.py: two rows, the ccpc's devices, couplings
.subckt column WWL0 WWL1 RWL0 RWL1 WBL WBLB RDL DOUT VDD VSS
X1 rbl RWL0 xc0_nr VSS capdev w=0.6u
X2 rbl RWL1 xc1_nr VSS capdev w=0.6u
X3 rblb RWL0 xc0_nrb VSS capdev w=0.6u
X4 xc1_nrb RWL1 rblb VSS capdev w=0.6u
X5 xpu_vv rblb rbl VDD capdev w=0.15u
X6 rblb rbl xpu_vv VDD capdev w=0.15u
X7 doutb rbl VDD VDD capdev w=0.6u
X8 DOUT rblb VSS VSS capdev w=1u
Cw1 RDL rbl 2.5f
Cw2 rbl RWL0 1.0e-15
Cw3 rblb RDL 3.5f
+ 
.ends column
