* decoder: one read row of the decoder alone, READ's 50% rise to the far end of RWL and of RDL (signoff/decoder.toml,
* the drawn leaves extracted: decoder_rline, decoder_dline, decoder_nand3 and decoder_rhead).
* The clock's edge (a PWL edge, 100 ps) makes RSUPB through a copy of the timing block's RSUPB gate (XMp23, XMp24,
* XMn23, XMn24, XMn30, with ACC high, as in a read's cycle):
* the header and footer (decoder_rhead) turn on one stage after the clock, as in the macro. READB falls as the clock
* crosses 50% (a 50 ps PWL edge: the timing block's NAND3) into a copy of the timing block's READ inverter
* (XMp22/XMn22), so READ's slope is its own into its real load: the selected read predecode NAND3, the three idle ones
* and RDL's own NAND3 (in decoder_dline), with READ's wire. RP drives four rows' NOR2s: the selected row (Hh low) and
* the three rows that share RP with Hh high, all four drawn slices. Loads at the lines' far ends as the drawn
* column's extraction gives them for 17 columns (16 and the replica): RWL 34 read-port gates 0.60/0.13 um and 38 fF of
* wire; RDL 17 ccpc enables (INV_R P 0.60 / N 0.30 um with its own load, TVV 3.0 um and the footer 0.15 um, and the
* keeper gate 0.15/2.0 um) and 64 fF. Each line as a ladder of four sections of a quarter of its gates and wire, with
* the Metal3 track's resistance (0.103 ohm/sq, sg13g2_tech.lef; 86.7 um at 0.20 um: 44.6 ohm) between them; 'far' is
* the last section. The other 12 read lines' and 16 write lines' off drivers load VR and VN as in benches/onecol.inc.
* Two read cycles (clock period 6 ns, high 3 ns, READB low for 1.5 ns of it) after a VDD ramp from 0 V; the second is
* measured, so that VR and VN start where a cycle leaves them.
* Figures (ns): read_to_far_rwl_ns, read_to_far_rdl_ns and read_to_far_rwl_rdl_ns, the later of the two; and the
* switched rails' excursions while the lines rise, vr_sag_mv and vn_lift_mv.
* the decoder's leaves (signoff drops these copies of the drawn ones and supplies their extractions)
.include ../cells/decoder.spice
.csparam v50={vdd/2}
.include supply.inc
Vsrc vsrc 0 pwl(0 0 0.2n 0 3.2n {vdd})
* the clock (after the macro's clock buffer) and READB, rising at 4 and 10 ns
Vclk CLK 0 pwl(0 0 4n 0 4.1n {vdd} 7n {vdd} 7.1n 0 10n 0 10.1n {vdd} 13n {vdd} 13.1n 0)
Vreadb READB 0 pwl(0 0 0.2n 0 3.2n {vdd} 4.05n {vdd} 4.1n 0 5.5n 0 5.55n {vdd} 10.05n {vdd} 10.1n 0 11.5n 0
+ 11.55n {vdd})
* the timing block's RSUPB gate and READ inverter (cells/timing.spice XMp23, XMp24, XMn23, XMn24, XMn30,
* XMp22/XMn22, with their drawn finger counts) and their wires; ACC, the gate's other input, high (a read's cycle)
XMp23 RSUPB CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMp24 RSUPB VDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMn23 RSUPB CLK n23 0 sg13_lv_nmos w=10.0u l=0.13u ng=5 m=1
XMn24 n23 VDD n24 0 sg13_lv_nmos w=26.0u l=0.13u ng=13 m=1
XMn30 n24 VDD 0 0 sg13_lv_nmos w=26.0u l=0.13u ng=13 m=1
XMp22 READ READB VDD VDD sg13_lv_pmos w=10.0u l=0.20u ng=5 m=1
XMn22 READ READB 0 0 sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1
Cw_rsupb RSUPB 0 10.37f
Cw_read READ 0 10.37f
* header and footer
Xhd RSUPB VR VN VDD 0 decoder_rhead
* read predecode: RP0 selected (A1A0 = 00), the three others idle (an address input low); their wire as in
* cells/decoder.spice
Xp0 VDD VDD READ RP0 VDD VN 0 decoder_nand3
Xp1 0 VDD READ RP1 VDD VN 0 decoder_nand3
Xp2 VDD 0 READ RP2 VDD VN 0 decoder_nand3
Xp3 0 0 READ RP3 VDD VN 0 decoder_nand3
Cw_rp0 RP0 0 9.76f
Cw_rp1 RP1 0 9.76f
Cw_rp2 RP2 0 9.76f
Cw_rp3 RP3 0 9.76f
* rows 0, 4, 8, 12 on RP0: row 0 selected (H0 low), the others on H1..H3 high
Xr0 0 RP0 RWL VR VN VDD 0 decoder_rline
Xr4 VDD RP0 RWL4 VR VN VDD 0 decoder_rline
Xr8 VDD RP0 RWL8 VR VN VDD 0 decoder_rline
Xr12 VDD RP0 RWL12 VR VN VDD 0 decoder_rline
* RDL's line
Xd READ RDL VR VN VDD 0 decoder_dline
* RWL across 17 columns: four sections of 8.5 read-port gates (5.1 um) and 9.5 fF, 11.15 ohm apart
Rrwl1 RWL rwl1 11.15
Rrwl2 rwl1 rwl2 11.15
Rrwl3 rwl2 rwl3 11.15
Rrwl4 rwl3 rwl4 11.15
XLr1 0 rwl1 0 0 sg13_lv_nmos w=5.1u l=0.13u ng=1 m=1
XLr2 0 rwl2 0 0 sg13_lv_nmos w=5.1u l=0.13u ng=1 m=1
XLr3 0 rwl3 0 0 sg13_lv_nmos w=5.1u l=0.13u ng=1 m=1
XLr4 0 rwl4 0 0 sg13_lv_nmos w=5.1u l=0.13u ng=1 m=1
Cw_rwl1 rwl1 0 9.5f
Cw_rwl2 rwl2 0 9.5f
Cw_rwl3 rwl3 0 9.5f
Cw_rwl4 rwl4 0 9.5f
* RDL across 17 columns: four sections of 4.25 ccpc enables and 16 fF, 11.15 ohm apart; each section's INV_R drives
* its own share of TVV's and the footer's gates
Rrdl1 RDL rdl1 11.15
Rrdl2 rdl1 rdl2 11.15
Rrdl3 rdl2 rdl3 11.15
Rrdl4 rdl3 rdl4 11.15
XLip1 rdlb1 rdl1 VDD VDD sg13_lv_pmos w=2.55u l=0.13u ng=1 m=1
XLin1 rdlb1 rdl1 0 0 sg13_lv_nmos w=1.275u l=0.13u ng=1 m=1
XLk1 VDD rdl1 VDD VDD sg13_lv_pmos w=0.6375u l=2.0u ng=1 m=1
XLt1 VDD rdlb1 VDD VDD sg13_lv_pmos w=12.75u l=0.13u ng=1 m=1
XLf1 0 rdlb1 0 0 sg13_lv_nmos w=0.6375u l=0.13u ng=1 m=1
XLip2 rdlb2 rdl2 VDD VDD sg13_lv_pmos w=2.55u l=0.13u ng=1 m=1
XLin2 rdlb2 rdl2 0 0 sg13_lv_nmos w=1.275u l=0.13u ng=1 m=1
XLk2 VDD rdl2 VDD VDD sg13_lv_pmos w=0.6375u l=2.0u ng=1 m=1
XLt2 VDD rdlb2 VDD VDD sg13_lv_pmos w=12.75u l=0.13u ng=1 m=1
XLf2 0 rdlb2 0 0 sg13_lv_nmos w=0.6375u l=0.13u ng=1 m=1
XLip3 rdlb3 rdl3 VDD VDD sg13_lv_pmos w=2.55u l=0.13u ng=1 m=1
XLin3 rdlb3 rdl3 0 0 sg13_lv_nmos w=1.275u l=0.13u ng=1 m=1
XLk3 VDD rdl3 VDD VDD sg13_lv_pmos w=0.6375u l=2.0u ng=1 m=1
XLt3 VDD rdlb3 VDD VDD sg13_lv_pmos w=12.75u l=0.13u ng=1 m=1
XLf3 0 rdlb3 0 0 sg13_lv_nmos w=0.6375u l=0.13u ng=1 m=1
XLip4 rdlb4 rdl4 VDD VDD sg13_lv_pmos w=2.55u l=0.13u ng=1 m=1
XLin4 rdlb4 rdl4 0 0 sg13_lv_nmos w=1.275u l=0.13u ng=1 m=1
XLk4 VDD rdl4 VDD VDD sg13_lv_pmos w=0.6375u l=2.0u ng=1 m=1
XLt4 VDD rdlb4 VDD VDD sg13_lv_pmos w=12.75u l=0.13u ng=1 m=1
XLf4 0 rdlb4 0 0 sg13_lv_nmos w=0.6375u l=0.13u ng=1 m=1
Cw_rdl1 rdl1 0 16f
Cw_rdl2 rdl2 0 16f
Cw_rdl3 rdl3 0 16f
Cw_rdl4 rdl4 0 16f
* the other 12 read and 16 write lines' off line PMOS on VR (20 um and 2.3/0.20 um each, drain on a low line) and
* their first inverters' off NMOS on VN (3.6 and 0.60 um each, drain on a high node)
XLvr 0 VDD VR VDD sg13_lv_pmos w=240u l=0.13u ng=1 m=1
XLvw 0 VDD VR VDD sg13_lv_pmos w=36.8u l=0.20u ng=1 m=1
XLvn VDD 0 VN 0 sg13_lv_nmos w=52.8u l=0.13u ng=1 m=1
.control
save v(vdd) v(clk) v(rsupb) v(read) v(rwl) v(rwl4) v(rdl) v(rdl4) v(vr) v(vn) v(rp0)
tran 5p 12.5n uic
let t_read_s = -1
let t_far_rwl_s = -1
let t_far_rdl_s = -1
meas tran t_read_s when v(read)=$&v50 rise=1 from=9.9n
meas tran t_far_rwl_s when v(rwl4)=$&v50 rise=1 from=9.9n
meas tran t_far_rdl_s when v(rdl4)=$&v50 rise=1 from=9.9n
* a line that never reaches 50% (a driver far too weak: tests/faults/rwl_driver_long.patch) is given the run's end,
* 12.5 ns: its figure is then a lower bound, 2.4 ns, past any limit (signoff: may_fail)
if t_far_rwl_s < 0
  let t_far_rwl_s = 12.5e-9
end
if t_far_rdl_s < 0
  let t_far_rdl_s = 12.5e-9
end
let rwl_ns = (t_far_rwl_s - t_read_s)*1e9
let rdl_ns = (t_far_rdl_s - t_read_s)*1e9
let worst_ns = rwl_ns
if rdl_ns > rwl_ns
  let worst_ns = rdl_ns
end
echo "read_to_far_rwl_ns = $&rwl_ns"
echo "read_to_far_rdl_ns = $&rdl_ns"
echo "read_to_far_rwl_rdl_ns = $&worst_ns"
* the switched rails while the lines rise: VR's largest sag below VDD and VN's largest lift (mV)
let t2 = t_read_s + 1n
let dvr = (v(vdd) - v(vr))*1000
let dvn = v(vn)*1000
let vr_sag_mv = -1
let vn_lift_mv = -1
meas tran vr_sag_mv max dvr from=$&t_read_s to=$&t2
meas tran vn_lift_mv max dvn from=$&t_read_s to=$&t2
rusage tranpoints traniter
.endc
.end
