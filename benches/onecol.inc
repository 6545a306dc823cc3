* onecol: one loaded column with the read and write paths that reach it, for the write and mismatch benches.
* timing makes the strobes from the clock; the decoder's own predecode gates and line drivers make RWL/WWL of
* rows 14 and 15 (A3 = A2 = A1 = 1 held, A0 from the bench) and RDL; the replica ends the read; a wdriver writes.
* The rest of the macro is stood in for by equal loads: the other 15 columns on the accessed lines, the decoder's
* other gates on READ, WRITEB and the read predecode lines, the other 14 read lines' drivers on VR, the other 15
* write drivers on WRITE; wire loads as in the top.
.include ../cells/column.spice
.include ../cells/replica.spice
.include ../cells/decoder.spice
.include ../cells/wdriver.spice
.include ../cells/timing.spice
Xtim CLK RE WE DET READ RSUPB WRITE WRITEB RSTR VDD 0 timing
* predecode: H3 (A3 A2 = 11) is low; L2 and RP2 low when A1 A0 = 10, L3 and RP3 when A1 A0 = 11 (RPk with READ)
Xi0 A0 A0B VDD 0 decoder_ainv
Xl2 VDD A0B L2 VDD 0 decoder_nand2
Xl3 VDD A0 L3 VDD 0 decoder_nand2
Xp2 VDD A0B READ RP2 VDD VN 0 decoder_nand3
Xp3 VDD A0 READ RP3 VDD VN 0 decoder_nand3
Xhd RSUPB VR VN VDD 0 decoder_rhead
Xr14 0 RP2 RWL14 VR VN VDD 0 decoder_rline
Xr15 0 RP3 RWL15 VR VN VDD 0 decoder_rline
Xw14 0 L2 WRITEB WWL14 VR VN VDD 0 decoder_wline
Xw15 0 L3 WRITEB WWL15 VR VN VDD 0 decoder_wline
Xd READ RDL VR VN VDD 0 decoder_dline
Xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWL14 WWL15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL14 RWL15 WBL WBLB RDL Q VDD 0 column
Xrep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL14 RWL15 RDL RSTR DET VDD 0 replica
Xwd D0 WRITE WBL WBLB VDD 0 wdriver
* Q: the kit flip-flop's D pin (1.83 fF, as in benches/qload.inc) and 10 fF of wire
Cq Q 0 11.83f
* the other 15 columns on the accessed lines: read ports 30 x 0.60 um, access devices 30 x 0.40 um,
* ccpc enables 15 x (INV_R 0.60/0.30 um and keeper gate 0.15/2.0 um)
XLr14 0 RWL14 0 0 sg13_lv_nmos w=18u l=0.13u ng=1 m=1
XLr15 0 RWL15 0 0 sg13_lv_nmos w=18u l=0.13u ng=1 m=1
XLw14 0 WWL14 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
XLw15 0 WWL15 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 m=1
XLdp VDD RDL VDD VDD sg13_lv_pmos w=9u l=0.13u ng=1 m=1
XLdn 0 RDL 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1 m=1
XLdk VDD RDL VDD VDD sg13_lv_pmos w=2.25u l=2.0u ng=1 m=1
* the other two read predecode NAND3s' READ inputs (NMOS 4.5 um, PMOS 2.0 um each); the other 14 NOR3 strobe
* inputs on WRITEB (PMOS 1.2 um, NMOS 0.30 um each)
XLrp VDD READ VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
XLrn 0 READ 0 0 sg13_lv_nmos w=9.0u l=0.13u ng=1 m=1
XLwbp VDD WRITEB VDD VDD sg13_lv_pmos w=16.8u l=0.13u ng=1 m=1
XLwbn 0 WRITEB 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=1 m=1
* the other three rows' NOR2 inputs on RP2 and on RP3 (PMOS 2.4 um, NMOS 0.80 um each)
XLp2p VDD RP2 VDD VDD sg13_lv_pmos w=7.2u l=0.13u ng=1 m=1
XLp2n 0 RP2 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XLp3p VDD RP3 VDD VDD sg13_lv_pmos w=7.2u l=0.13u ng=1 m=1
XLp3n 0 RP3 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
* the other 14 read and 14 write lines' off line PMOS on VR (20 um and 2.3/0.20 um each, drain on a low line) and
* their first inverters' off NMOS on VN (3.6 and 0.60 um each, drain on a high node): the switched rails'
* diffusion and leakage
XLvr 0 VDD VR VDD sg13_lv_pmos w=280u l=0.13u ng=1 m=1
XLvw 0 VDD VR VDD sg13_lv_pmos w=32.2u l=0.20u ng=1 m=1
XLvn VDD 0 VN 0 sg13_lv_nmos w=58.8u l=0.13u ng=1 m=1
* the other 15 write drivers' WRITE inputs: an inverter (0.40/1.2 um) and two 1.0 um enable NMOS each
XLwp VDD WRITE VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=1 m=1
XLwn 0 WRITE 0 0 sg13_lv_nmos w=48u l=0.13u ng=1 m=1
* wire loads, typed by cells/gen_linebuffer.py from the drawn column's extraction and the drawn pitches
.include onecol_wires.inc
