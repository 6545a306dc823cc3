* decoder: row decoder and wordline drivers of solidread-linebuffer, 16 rows.
* Hand-written. Static CMOS: local address inverters, two NAND2 predecoders (A1A0 and A3A2,
* active-low one-of-four), and per line a NOR3 of the two predecode lines and the strobe (READB for
* RWLi, WRITEB for WWLi) followed by a two-inverter wordline driver. Row i = A3A2A1A0 in binary.
* RDL is a read line without address: the same NOR3 with both address inputs tied low, so it tracks
* the selected RWL at both edges; it enables the 17 ccpc sense pairs.
* The strobe sits on the NOR3 input whose PMOS is nearest the output: it arrives last, and the stack
* nodes above it are already charged to VDD by the two selected (low) predecode lines.
* Loads at each line's far end (the columns and the replica, not here); wire from the drawn column's extraction,
* a column's segment times 17 (read lines) or 16 (write lines):
*   RWLi 34 read-port gates 0.60u/0.13u + 33 fF wire   (about 69 fF)
*   WWLi 32 access gates    0.40u/0.13u + 52 fF wire   (about 74 fF)
*   RDL  17 ccpc enables (inverter 0.60u/0.30u + keeper gate 0.15u/2.0u) + 64 fF (about 129 fF)
* (the drivers were sized for the estimate before the column was drawn: 46, 31 and 75 fF)
* Devices: 8 + 32 + 33 x 10 = 370 (sg13_lv only).

* NOR3 of the decode: 3-high PMOS stack at 1.2u each (about a 0.4u PMOS, rise fast enough into
* the 1.4u first inverter), NMOS at the 0.30u floor (fall is the line's off edge, not critical).
* Input capacitance about 2.3 fF, so the strobe nets fan out to 17 of these without a large buffer.
.subckt decoder_nor3 PA PB EN Y VDD VSS
* PA and PB (predecode, settled before the strobe) on the upper stack devices
XMp1 n1 PA VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMp2 n2 PB n1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
* EN (the strobe, late) nearest the output
XMp3 Y EN n2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMn1 Y PA VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMn2 Y PB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMn3 Y EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends decoder_nor3

* Predecode NAND2: drives 8 NOR3 inputs (4 rows x read and write) and the wire along 16 rows,
* about 25 fF. Settles during address setup, so 1.0u/1.0u is ample.
* PMOS at L 0.20u: both are off in the two selected predecoders in standby, and at 0.20u they leak a
* quarter of a 0.13u device (ff_hot); the 30% less drive (ss_cold) only spends address setup.
.subckt decoder_nand2 A B Y VDD VSS
XMp1 Y A VDD VDD sg13_lv_pmos w=1.0u l=0.20u ng=1 m=1
XMp2 Y B VDD VDD sg13_lv_pmos w=1.0u l=0.20u ng=1 m=1
* B nearest the output
XMn1 n1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMn2 Y B n1 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ends decoder_nand2

* Address inverter: drives two NAND2 inputs (4 fF).
.subckt decoder_ainv A Y VDD VSS
XMp Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMn Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends decoder_ainv

* Read wordline driver: NOR3, then a small inverter (NMOS-heavy: its fall is the line's on edge),
* then the line inverter (PMOS-heavy: its rise is the line's on edge) for about 46 fF.
* The line PMOS is off on all 33 lines in standby, the decoder's largest leak. At L 0.25u and 1.48x the
* width it has the drive of 4.6u/0.15u (ss_cold) and leaks 45% as much (ff_hot: 0.68 nA/um against 2.2);
* its larger gate delays RWL by about 60 ps at ss_cold (L 0.20u: 25 ps for 18 nA more over 17 lines).
.subckt decoder_rline PA PB EN WL VDD VSS
Xn PA PB EN x VDD VSS decoder_nor3
XMp1 y x VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMn1 y x VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMp2 WL y VDD VDD sg13_lv_pmos w=6.8u l=0.25u ng=2 m=1   ; 4.6u/0.15u's drive, 45% of its leakage
XMn2 WL y VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
.ends decoder_rline

* Write wordline driver: same NOR3 and first inverter, a smaller line inverter for about 31 fF.
* WWL has no budget of its own (it must only rise after the write bitlines have settled), so its
* PMOS is sized for leakage at L 0.20u: the drive of 1.8u/0.15u keeps WWL within 0.35 ns and keeps the
* WWL edge that write_time is measured from (half that drive slowed the write 12%; L 0.25u with a 0.45u
* first-inverter NMOS, 5 to 7%).
.subckt decoder_wline PA PB EN WL VDD VSS
Xn PA PB EN x VDD VSS decoder_nor3
XMp1 y x VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMn1 y x VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMp2 WL y VDD VDD sg13_lv_pmos w=2.3u l=0.20u ng=1 m=1   ; 1.8u/0.15u's drive, 57% of its leakage
XMn2 WL y VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ends decoder_wline

* RDL driver: the same NOR3-inverter-inverter path scaled 1.6x for the heavier ccpc enable load
* (75 fF against 46 fF), so RDL tracks RWL at both edges. The two address inputs are tied to VSS:
* their PMOS are always on (the stack stays charged, as on a selected row) and their NMOS off.
* The line NMOS is scaled only 1.06x: most of the ccpc load is PMOS gate, which holds less charge
* near VDD than the NMOS gates on RWL, so a 1.6x NMOS let RDL fall 35 ps before RWL (ss_cold).
.subckt decoder_dline PA PB EN WL VDD VSS
XMp1 n1 PA VDD VDD sg13_lv_pmos w=1.9u l=0.13u ng=1 m=1
XMp2 n2 PB n1 VDD sg13_lv_pmos w=1.9u l=0.13u ng=1 m=1
XMp3 x EN n2 VDD sg13_lv_pmos w=1.9u l=0.13u ng=1 m=1
XMn1 x PA VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
XMn2 x PB VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
XMn3 x EN VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1
XMp4 y x VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1
XMn4 y x VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMp5 WL y VDD VDD sg13_lv_pmos w=11.0u l=0.25u ng=4 m=1   ; as on RWL: 7.4u/0.15u's drive, off in standby
XMn5 WL y VSS VSS sg13_lv_nmos w=1.7u l=0.13u ng=1 m=1
.ends decoder_dline

.subckt decoder A0 A1 A2 A3 READB WRITEB
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RDL VDD VSS
* address complements
Xi0 A0 A0B VDD VSS decoder_ainv
Xi1 A1 A1B VDD VSS decoder_ainv
Xi2 A2 A2B VDD VSS decoder_ainv
Xi3 A3 A3B VDD VSS decoder_ainv
* predecode, active low: Lk low when A1A0 = k, Hk low when A3A2 = k
Xl0 A1B A0B L0 VDD VSS decoder_nand2
Xl1 A1B A0 L1 VDD VSS decoder_nand2
Xl2 A1 A0B L2 VDD VSS decoder_nand2
Xl3 A1 A0 L3 VDD VSS decoder_nand2
Xh0 A3B A2B H0 VDD VSS decoder_nand2
Xh1 A3B A2 H1 VDD VSS decoder_nand2
Xh2 A3 A2B H2 VDD VSS decoder_nand2
Xh3 A3 A2 H3 VDD VSS decoder_nand2
* read wordlines: row 4h+l on Hh and Ll
Xr0 H0 L0 READB RWL0 VDD VSS decoder_rline
Xr1 H0 L1 READB RWL1 VDD VSS decoder_rline
Xr2 H0 L2 READB RWL2 VDD VSS decoder_rline
Xr3 H0 L3 READB RWL3 VDD VSS decoder_rline
Xr4 H1 L0 READB RWL4 VDD VSS decoder_rline
Xr5 H1 L1 READB RWL5 VDD VSS decoder_rline
Xr6 H1 L2 READB RWL6 VDD VSS decoder_rline
Xr7 H1 L3 READB RWL7 VDD VSS decoder_rline
Xr8 H2 L0 READB RWL8 VDD VSS decoder_rline
Xr9 H2 L1 READB RWL9 VDD VSS decoder_rline
Xr10 H2 L2 READB RWL10 VDD VSS decoder_rline
Xr11 H2 L3 READB RWL11 VDD VSS decoder_rline
Xr12 H3 L0 READB RWL12 VDD VSS decoder_rline
Xr13 H3 L1 READB RWL13 VDD VSS decoder_rline
Xr14 H3 L2 READB RWL14 VDD VSS decoder_rline
Xr15 H3 L3 READB RWL15 VDD VSS decoder_rline
* write wordlines
Xw0 H0 L0 WRITEB WWL0 VDD VSS decoder_wline
Xw1 H0 L1 WRITEB WWL1 VDD VSS decoder_wline
Xw2 H0 L2 WRITEB WWL2 VDD VSS decoder_wline
Xw3 H0 L3 WRITEB WWL3 VDD VSS decoder_wline
Xw4 H1 L0 WRITEB WWL4 VDD VSS decoder_wline
Xw5 H1 L1 WRITEB WWL5 VDD VSS decoder_wline
Xw6 H1 L2 WRITEB WWL6 VDD VSS decoder_wline
Xw7 H1 L3 WRITEB WWL7 VDD VSS decoder_wline
Xw8 H2 L0 WRITEB WWL8 VDD VSS decoder_wline
Xw9 H2 L1 WRITEB WWL9 VDD VSS decoder_wline
Xw10 H2 L2 WRITEB WWL10 VDD VSS decoder_wline
Xw11 H2 L3 WRITEB WWL11 VDD VSS decoder_wline
Xw12 H3 L0 WRITEB WWL12 VDD VSS decoder_wline
Xw13 H3 L1 WRITEB WWL13 VDD VSS decoder_wline
Xw14 H3 L2 WRITEB WWL14 VDD VSS decoder_wline
Xw15 H3 L3 WRITEB WWL15 VDD VSS decoder_wline
* read line without address: both predecode inputs held low
Xd VSS VSS READB RDL VDD VSS decoder_dline
.ends decoder
