* colrep: the last data column with the replica abutted at its right edge, as in the macro's array: the pair whose
* LVS shows that abutment joins the read wordlines and RDL and nothing else (design review R26). Hand-written.
* Drawn by layout/colrep.tcl from the drawn column and replica (make pair-lvs).
* Ports: WWL0..15 RWL0..15 WBL WBLB DOUT RDL RSTR DET VDD VSS.
.subckt colrep WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL WBLB DOUT RDL RSTR DET VDD VSS
Xcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL WBLB RDL DOUT VDD VSS column
Xrep RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RDL RSTR DET VDD VSS replica
.ends colrep
