* column: one data column of solidread-linebuffer, 16 x 10T bitcell and one ccpc.
* Hand-written. The drawn and extracted unit of the macro; until it is drawn, its bitlines carry
* estimated Metal2 wire loads: 0.2 fF/um over 16 cell pitches of 2.4 um plus 10 um to the ccpc
* (48 um, 9.6 fF a line), split half at the far cell and half at the ccpc.
* Cell pitch (3.0 um x 2.4 um) is an estimate for a 10T cell under logic rules, to be replaced by layout.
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
* estimated wire loads (to be dropped once the column is drawn and extracted)
Cw_rbl_far RBL VSS 4.8f
Cw_rbl_near RBL VSS 4.8f
Cw_rblb_far RBLB VSS 4.8f
Cw_rblb_near RBLB VSS 4.8f
Cw_wbl_far WBL VSS 4.8f
Cw_wbl_near WBL VSS 4.8f
Cw_wblb_far WBLB VSS 4.8f
Cw_wblb_near WBLB VSS 4.8f
.ends column
