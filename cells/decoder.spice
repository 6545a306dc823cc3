* decoder: the slices of the row decoder and wordline drivers of solidread-linebuffer, 16 rows.
* Hand-written. The decoder's top, which places them (decoder), is typed by cells/gen_linebuffer.py into
* cells/linebuffer.spice, and with its read predecode lines' wire into cells/linebuffer_wired.spice.
* Static CMOS: local address inverters and two NAND2 predecoders (A1A0 and A3A2, active-low
* one-of-four). Row i = A3A2A1A0 in binary.
* Read path, no PMOS stack over two high: READ (active high, from the timing block) is folded into the A1A0
* predecode: four NAND3(A1x, A0x, READ) give the read predecode lines RPk, low while READ is high and A1A0 = k;
* per row a NOR2(Hh, RPk) and a two-inverter line driver make RWL(4h+k).
* Write path: per row a NOR3(Hh, Lk, WRITEB) and a two-inverter driver make WWL (WRITEB only moves on writes).
* RDL is a read line without address: the same NAND3, NOR2 and two inverters with the address inputs tied to
* their enabling levels (NAND3's to VDD, NOR2's to VSS), so it tracks the selected RWL at both edges; it enables
* the 17 ccpc sense pairs.
* The read lines' last stage and the row NOR2's pull-up take their supply from VR, behind a header PMOS, and the
* first inverter's NMOS from VN, above a footer NMOS; both switches are on while the clock is high (RSUPB from
* the timing block), so in standby the 17 read lines leak through two off switches, not from the rails.
* Loads at each line's far end (the columns and the replica, not here); wire from the drawn column's extraction,
* a column's segment times 17 (read lines) or 16 (write lines):
*   RWLi 34 read-port gates 0.60u/0.13u + 38 fF wire   (about 74 fF)
*   WWLi 32 access gates    0.40u/0.13u + 27 fF wire   (about 49 fF)
*   RDL  17 ccpc enables (INV_R 0.60u/0.30u + keeper gate 0.15u/2.0u) + 64 fF (about 129 fF)
* Inner lines: RPk 4 NOR2 inputs (PMOS 2.4u, NMOS 0.80u) + 9.8 fF of wire down the 16 rows (rows k, k+4, k+8,
* k+12 lie every fourth row, so each read predecode line runs the decoder's height), about 30 fF with the NAND3's
* own drains; READ: 5 NAND3 inputs (NMOS 4.5u, PMOS 2.0u), about 45 fF with its wire (the timing block's load);
* VR and VN: the 33 line drivers' switched rails.
* Devices in the top: 8 + 32 + 24 + 4 + 16 x 8 + 16 x 10 + 14 = 370 (sg13_lv only).

* Predecode NAND2: drives 8 inputs (Hh: 4 read NOR2 and 4 write NOR3; Lk: 4 write NOR3) and the wire along 16
* rows, about 25 fF. Settles during address setup, so 1.0u/1.0u is ample.
* PMOS at L 0.20u: both are off in the two selected predecoders in standby, and at 0.20u they leak a
* quarter of a 0.13u device (ff_hot); the 30% less drive (ss_cold) only spends address setup.
.subckt decoder_nand2 A B Y VDD VSS
XMp1 Y A VDD VDD sg13_lv_pmos w=1.0u l=0.20u ng=1 m=1
XMp2 Y B VDD VDD sg13_lv_pmos w=1.0u l=0.20u ng=1 m=1
* B nearest the output
XMn1 n1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMn2 Y B n1 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ends decoder_nand2

* Read predecode NAND3(A, B, EN), EN = READ. READ, the late input, sits nearest the output, so its fall (the
* read's start) finds the two address NMOS already on and the stack nodes at the foot's level. The stack's foot
* is VN (the footer, on while the clock is high): in standby the one predecoder whose address NMOS are on (and
* RDL's) leaks through the off footer, not from its own rail.
.subckt decoder_nand3 A B EN Y VDD VN VSS
XMp1 Y A VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1   ; moves only between cycles
XMp2 Y B VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1   ; moves only between cycles
XMp3 Y EN VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1   ; RPk's rise at the read's end: RWL falls with RDL
*                                                        ; (ng 2: drawn as two 1.0u fingers, the P row's height)
XMn1 n1 A VN VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 m=1    ; 3-high stack of 4.5u: a 1.5u NMOS, pulls RPk
XMn2 n2 B n1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 m=1    ;   (about 30 fF) down in one stage after READ
XMn3 Y EN n2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 m=1
.ends decoder_nand3

* NOR3 of the write decode: 3-high PMOS stack at 1.2u each (about a 0.4u PMOS, rise fast enough into
* the 1.4u first inverter), NMOS at the 0.30u floor (fall is the line's off edge, not critical).
* Input capacitance about 2.3 fF, so WRITEB fans out to 16 of these without a large buffer.
.subckt decoder_nor3 PA PB EN Y VDD VSS
* PA and PB (predecode, settled before the strobe) on the upper stack devices
* (drawn as 2 fingers of 0.60 each, layout/decoder_rows.tcl: the row's PMOS band holds 1.0 um at most)
XMp1 n1 PA VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2 m=1
XMp2 n2 PB n1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=2 m=1
* EN (the strobe, late) nearest the output
XMp3 Y EN n2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=2 m=1
XMn1 Y PA VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMn2 Y PB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMn3 Y EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends decoder_nor3

* Address inverter: drives two NAND2 and two NAND3 inputs (about 10 fF).
.subckt decoder_ainv A Y VDD VSS
XMp Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMn Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends decoder_ainv

* Supply switches of the 33 line drivers, on while the clock is high (RSUPB low, from the timing block). In
* standby (clock low) the read and write lines' off line PMOS and the row NOR2s' pull-ups leak through one off
* header into VR, and the first inverters' and read predecoders' off NMOS through one off footer from VN: each
* switch then sits with only tens of mV across it, where it leaks a fraction of its own off current.
.subckt decoder_rhead RSUPB VR VN VDD VSS
XMh VR RSUPB VDD VDD sg13_lv_pmos w=80u l=0.20u ng=16 m=1  ; RWL and RDL rise together, 20u/0.13u each: VR sags
*                                                          ; about 0.1 V; L 0.20u leaks a quarter of 0.13u (ff_hot)
XMp1 RSUP RSUPB VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1  ; lifts the footer's gate (26 fF) one stage after RSUPB
XMn1 RSUP RSUPB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1 ; its fall (clock low) only turns the footer off
XMf VN RSUP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1   ; sinks a NAND3 (RPk) and two first inverters at once
*                                                          ; (ng 16: drawn as 1.0u fingers under the header)
.ends decoder_rhead

* Read wordline driver: NOR2(PA, EN) of the A3A2 predecode line and the read predecode line, then a first
* inverter (NMOS-heavy: its fall is the line's on edge), then the line inverter (PMOS-heavy: its rise is the
* line's on edge) for about 74 fF (and the line PMOS's own drains). The NOR2's pull-up and the line PMOS hang
* from VR (the header), the first inverter's NMOS from VN (the footer): all at L 0.13u, as the switches carry
* their standby leakage. Finger counts (ng) are the drawing's (layout/decoder_rows.tcl): in the row's pitch NMOS
* fingers are 0.47 um at most and PMOS fingers 1.0 um.
.subckt decoder_rline PA EN WL VR VN VDD VSS
XMp1 n1 PA VR VDD sg13_lv_pmos w=2.4u l=0.13u ng=3 m=1    ; PA settled low: on at the rail end of the stack
*                                                          ; ng 3: drawn as 3 fingers of 0.80
XMp2 x EN n1 VDD sg13_lv_pmos w=2.4u l=0.13u ng=3 m=1     ; EN (RPk), late, nearest the output; 2-high 2.4u
*                                                          ; lifts x (about 10 fF) as fast as RPk falls
*                                                          ; ng 3: drawn as 3 fingers of 0.80
XMn1 x PA VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1   ; PA moves only between cycles
XMn2 x EN VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=2 m=1   ; x's fall at the read's end, against the PMOS stack
*                                                          ; while RPk rises: 0.40u made RWL's fall slow
*                                                          ; ng 2: drawn as 2 fingers of 0.40
XMp3 y x VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=2 m=1     ; y's rise at the read's end (line PMOS gate, 30 fF)
*                                                          ; ng 2: drawn as 2 fingers of 0.90
XMn3 y x VN VSS sg13_lv_nmos w=3.6u l=0.13u ng=8 m=1      ; y's fall starts RWL: fanout about 8 into the line inverter
*                                                          ; ng 8: drawn as 8 fingers of 0.45
XMp4 WL y VR VDD sg13_lv_pmos w=20.0u l=0.13u ng=20 m=1   ; RWL's rise into 74 fF, fanout 4; off in standby behind the header
*                                                          ; ng 20: drawn as 20 fingers of 1.0 across the row
XMn4 WL y VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=6 m=1    ; RWL's fall at the read's end (1.6u: 90 ps slower)
*                                                          ; ng 6: drawn as 6 fingers of 0.40
.ends decoder_rline

* Write wordline driver: NOR3, then a small inverter and a line inverter for about 49 fF, on the same
* switched rails as the read lines (VR for the line PMOS, VN for the first inverter's NMOS): the switches are
* on for every clock high phase, and a write raises no read line.
* WWL has no budget of its own (it must only rise after the write bitlines have settled), so its
* PMOS is sized for leakage at L 0.20u: the drive of 1.8u/0.15u keeps WWL within 0.35 ns and keeps the
* WWL edge that write_time is measured from (half that drive slowed the write 12%; L 0.25u with a 0.45u
* first-inverter NMOS, 5 to 7%). Finger counts (ng) are the drawing's (layout/decoder_rows.tcl).
.subckt decoder_wline PA PB EN WL VR VN VDD VSS
Xn PA PB EN x VDD VSS decoder_nor3
XMp1 y x VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMn1 y x VN VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
*                                                          ; ng 2: drawn as 2 fingers of 0.30
XMp2 WL y VR VDD sg13_lv_pmos w=2.3u l=0.20u ng=4 m=1   ; 1.8u/0.15u's drive, 57% of its leakage
*                                                          ; ng 4: drawn as 4 fingers of 0.575
XMn2 WL y VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=3 m=1
*                                                          ; ng 3: drawn as 3 fingers of 0.40
.ends decoder_wline

* RDL driver: the read line's path for 129 fF against 74 fF, so RDL tracks RWL at both edges: its own read
* predecode NAND3 (EN = READ, A and B tied to VDD), a NOR2 with PA tied to VSS, two inverters. Its NAND3 drives
* one NOR2 (about 12 fF) where RPk drives four and the wire (about 30 fF), so its first stages are the faster:
* the line inverter is no larger than RWL's and RDL still leads RWL at the far column (mismatch, ss_cold).
* Finger counts (ng) are the drawing's (layout/decoder_rows.tcl): the two stacks (the NAND3's NMOS, the NOR2's
* PMOS) drawn as one finger of the whole width each with horizontal gates; the NAND3's XMp3 as 2 fingers of 1.0.
.subckt decoder_dline EN WL VR VN VDD VSS
Xp VDD VDD EN p VDD VN VSS decoder_nand3
XMp1 n1 VSS VR VDD sg13_lv_pmos w=4.5u l=0.13u ng=1 m=1   ; always on (PA tied low)
XMp2 x p n1 VDD sg13_lv_pmos w=4.5u l=0.13u ng=1 m=1      ; x loaded 1.9x RWL's x: 1.9x the stack
XMn1 x VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1  ; always off: RWL's NOR2's drain load, kept
XMn2 x p VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1     ; x's fall at the read's end, 1.9x RWL's
*                                                          ; ng 2: drawn as 2 fingers of 0.75
XMp3 y x VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=2 m=1     ; y's rise: RDL's fall within tens of ps of RWL's
*                                                          ; ng 2: drawn as 2 fingers of 1.1
XMn3 y x VN VSS sg13_lv_nmos w=4.0u l=0.13u ng=4 m=1      ; y's fall starts RDL
*                                                          ; ng 4: drawn as 4 fingers of 1.0
XMp4 WL y VR VDD sg13_lv_pmos w=20.0u l=0.13u ng=20 m=1   ; as RWL's: RDL's lighter front stages already lead
*                                                          ; ng 20: drawn as 20 fingers of 1.0 across the slice
XMn4 WL y VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=2 m=1    ; RDL's fall at the read's end
*                                                          ; ng 2: drawn as 2 fingers of 1.1
.ends decoder_dline
