* replica: the 17th column, at the far end of every read wordline, that ends the self-timed read.
* Hand-written. 16 bitcells hold a fixed 0 (write port tied: WWL high, WBL low, WBLB high), so the selected
* row's QB-gated stack always pulls RBL down and the ccpc pulls RBLB up. While RSTR is high (clock low) a reset
* NMOS on RBLB and a reset PMOS on RBL flip the pair to the opposite state (RBLB low, RBL high), so every read is
* one full switch through the real far-end wordline. DET watches the rising, pull-up-driven line RBLB through a
* Schmitt stage that trips near 0.75 VDD. RBL, the line the read's fight is on, carries what a data column's does;
* RBLB carries no cell, so the replica regenerates sooner than a data column, and the DET stage's high trip and the
* gates from DET to RDL's fall (three in the timing block, four in the decoder) set how long after the slowest
* column's rising line RDL falls: the read margin, at least 20% of the switch time with mismatch at every corner.
* Devices only: drawn by layout/replica.tcl (make layout), which carries the real wiring; a bench that simulates
* the replica with its layout gets RBL's, RBLB's and the DET stage's wire loads from that drawing's extraction
* (signoff/replica.toml).
* Ports: RWL0..15 RDL RSTR DET VDD VSS.
.subckt replica RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RDL RSTR DET VDD VSS
* fixed-data cells: WWL tied to VDD, WBL to VSS, WBLB to VDD: Q held at 0 through the always-on access devices.
* Their RBLB-side read stacks, gated by Q, never conduct: the drawing leaves their drains off RBLB (NCD0..8, one for
* each drain that two mirrored rows share, rows 0 and 15 alone), so RBLB carries no stack drains and no wire over the
* rows, and the replica's regeneration is quicker than a data column's; the lag below sets how much.
Xr0 VDD RWL0 VSS VDD RBL NCD0 VDD VSS bitcell
Xr1 VDD RWL1 VSS VDD RBL NCD1 VDD VSS bitcell
Xr2 VDD RWL2 VSS VDD RBL NCD1 VDD VSS bitcell
Xr3 VDD RWL3 VSS VDD RBL NCD2 VDD VSS bitcell
Xr4 VDD RWL4 VSS VDD RBL NCD2 VDD VSS bitcell
Xr5 VDD RWL5 VSS VDD RBL NCD3 VDD VSS bitcell
Xr6 VDD RWL6 VSS VDD RBL NCD3 VDD VSS bitcell
Xr7 VDD RWL7 VSS VDD RBL NCD4 VDD VSS bitcell
Xr8 VDD RWL8 VSS VDD RBL NCD4 VDD VSS bitcell
Xr9 VDD RWL9 VSS VDD RBL NCD5 VDD VSS bitcell
Xr10 VDD RWL10 VSS VDD RBL NCD5 VDD VSS bitcell
Xr11 VDD RWL11 VSS VDD RBL NCD6 VDD VSS bitcell
Xr12 VDD RWL12 VSS VDD RBL NCD6 VDD VSS bitcell
Xr13 VDD RWL13 VSS VDD RBL NCD7 VDD VSS bitcell
Xr14 VDD RWL14 VSS VDD RBL NCD7 VDD VSS bitcell
Xr15 VDD RWL15 VSS VDD RBL NCD8 VDD VSS bitcell
* pull-ups enabled by RDL (the read) or RSTR (the reset): OR2 as NOR2 + inverter, small (one ccpc enable)
XMo1 ON1 RDL VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1      ; NOR2 series PMOS, 2x a single inverter's
XMo2 OE RSTR ON1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMo3 OE RDL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMo4 OE RSTR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMo5 EN OE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1       ; drives the ccpc's INV_R, as RDL does in a column
XMo6 EN OE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Xpu EN RBL RBLB DOUT DOUTB VDD VSS ccpc
* reset, both lines, while RSTR is high (clock low): the PMOS lifts RBL, which TP1 alone (0.15/0.16 um) took the
* whole 3.5 ns low phase to do at ss, 85 C, 1.08 V; with RBL up TP2 is off and the NMOS discharges RBLB unopposed.
* No crowbar: the read stacks pull only RBL, and the PMOS is on only while RWL and RDL are low, since RSTR rises at
* the clock's fall, after DONE has ended READ; at the clock's rise RSTRB rises in the fourth stage from the clock,
* RWL in the sixth (READB, READ, the read predecode NAND3, the row NOR2 and two inverters): the lowtime bench prints
* that gap and the one at the clock's fall (reset_clear_ns). Each line has one reset device.
* Junctions: 0.70 um NMOS and 0.50 um PMOS in place of the one 1.0 um NMOS, sized so that the replica reads no
* slower than before at the five corners (nominal mismatch bench, on the schematic replica of that time).
XMri1 RSTRB RSTR VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1 m=1  ; off in standby: L 0.20 um, a third of L 0.13's leak
XMri2 RSTRB RSTR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ; local inverter for the PMOS gate, ports unchanged
XMrst RBLB RSTR VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMrsp RBL RSTRB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1   ; lifts RBL itself (R17)
* designed lag: drain junction load on the rising line, one cell's read device; it sets the read margin with the
* drawn RBLB's wiring (the margin's least, ff_hot, goes up about 5 points an um); drawn as WLAG in layout/replica.tcl,
* whose value must stay this width
XMlag RBLB VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* DET: a Schmitt stage on RBLB whose rising threshold is near 0.75 VDD (0.69 to 0.71 VDD over the five corners,
* DC sweep); a plain inverter can't trip that high at 1.08 V, where its PMOS would be below threshold.
* The feedback NMOS (0.8 um) holds the stack's mid node high until the 0.15 um bottom NMOS overcomes it.
XMs1 SP RBLB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMs2 DETB RBLB SP VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMs3 SP DETB VSS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1     ; falling hysteresis only, minimum
XMs4 DETB RBLB SN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMs5 SN RBLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1     ; bottom NMOS weak against XMs6: sets the high trip
XMs6 SN DETB VDD VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
* second stage restores the edge and drives the DONE latch's NOR input and its wire
XMd3 DET DETB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMd4 DET DETB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends replica
