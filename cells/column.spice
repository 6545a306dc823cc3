* column: one data column of solidread-linebuffer, 16 x 10T bitcell and one ccpc.
* Hand-written. Drawn by layout/column.tcl (make layout); its wiring comes from extraction of that drawing
* (signoff/column.toml), so this netlist holds devices only: no estimated wire loads.
* Ports: WWL0..15 RWL0..15 WBL WBLB RDL DOUT VDD VSS. DOUT follows the selected cell's Q.
.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL WBLB RDL DOUT VDD VSS
* row 0 sits next to the ccpc, row 15 at the far end
Xc0 WWL0 RWL0 WBL WBLB RBL RBLB VDD VSS bitcell
Xc1 WWL1 RWL1 WBL WBLB RBL RBLB VDD VSS bitcell
Xc2 WWL2 RWL2 WBL WBLB RBL RBLB VDD VSS bitcell
Xc3 WWL3 RWL3 WBL WBLB RBL RBLB VDD VSS bitcell
Xc4 WWL4 RWL4 WBL WBLB RBL RBLB VDD VSS bitcell
Xc5 WWL5 RWL5 WBL WBLB RBL RBLB VDD VSS bitcell
Xc6 WWL6 RWL6 WBL WBLB RBL RBLB VDD VSS bitcell
Xc7 WWL7 RWL7 WBL WBLB RBL RBLB VDD VSS bitcell
Xc8 WWL8 RWL8 WBL WBLB RBL RBLB VDD VSS bitcell
Xc9 WWL9 RWL9 WBL WBLB RBL RBLB VDD VSS bitcell
Xc10 WWL10 RWL10 WBL WBLB RBL RBLB VDD VSS bitcell
Xc11 WWL11 RWL11 WBL WBLB RBL RBLB VDD VSS bitcell
Xc12 WWL12 RWL12 WBL WBLB RBL RBLB VDD VSS bitcell
Xc13 WWL13 RWL13 WBL WBLB RBL RBLB VDD VSS bitcell
Xc14 WWL14 RWL14 WBL WBLB RBL RBLB VDD VSS bitcell
Xc15 WWL15 RWL15 WBL WBLB RBL RBLB VDD VSS bitcell
Xpu RDL RBL RBLB DOUT DOUTB VDD VSS ccpc
.ends column
