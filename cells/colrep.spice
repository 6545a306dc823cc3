* colrep: the last two data columns with the replica abutted at the second one's right edge, as in the macro's array
* (column, column, replica): the LVS that shows that abutment joins the wordlines, RDL and the rails and nothing else:
* the write wordlines pass from column to column and stop at the replica's edge (design review R26), and each column
* keeps its own write bitlines and DOUT (a column's WBLB and the next one's WBL once met across the edge).
* Hand-written. Drawn by layout/colrep.tcl from the drawn column and replica (make pair-lvs).
* Ports: WWL0..15 RWL0..15 WBL0 WBLB0 DOUT0 WBL1 WBLB1 DOUT1 RDL RSTR DET VDD VSS.
.subckt colrep WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBLB0 DOUT0 WBL1 WBLB1 DOUT1 RDL RSTR DET VDD VSS
Xcol0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBLB0 RDL DOUT0 VDD VSS column
Xcol1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL1 WBLB1 RDL DOUT1 VDD VSS column
Xrep RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RDL RSTR DET VDD VSS replica
.ends colrep
