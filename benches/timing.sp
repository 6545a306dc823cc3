* timing: the drawn timing block alone, CLK 50% to READ 50% rising (the read strobe's start).
* signoff/timing.toml simulates the block's extracted netlist (wiring capacitance from the drawing).
* CLK comes from a kit sg13g2_buf_2 on vlogic, its input a 100 ps PWL edge; RE high and WE low from the start, DET
* held low by a kit sg13g2_buf_1 through its 17.3 fF line. Each output carries the gates it drives in the macro
* (real devices) and its wire from the floorplan:
*   READ    the decoder's five NAND3 READ inputs, PMOS 2.0 / NMOS 4.5 um each, and 10.4 fF
*   RSUPB   the read-line header's gate (PMOS 80/0.20 um) and the footer inverter's (PMOS 4.0, NMOS 0.60 um), 10.4 fF
*   WRITEB  16 write-decode NOR3 strobe inputs, PMOS 1.2 / NMOS 0.30 um each, and 9.8 fF
*   WRITE   16 write drivers' WRITE inputs (local inverter P 0.40 / N 1.2 um and two 1.0 um enable NMOS), 16.3 fF
*   RSTR    the replica's reset NMOS (1 um) and 17.3 fF
* VDD from an ideal source ramped from 0 V through the bench supply network (supply.inc). Two clock cycles: the
* clock rises at 5 ns and 11 ns (high 3 ns); the figure is the worse of the two rises.
.param tedge=100p
.csparam v50={vdd/2}
.include supply.inc
Vsrc vsrc 0 pwl(0 0 0.2n 0 3.2n {vdd})
Vlogic VLOGIC 0 pwl(0 0 0.2n 0 3.2n {vlogic})
Xdut CLK RE WE DET READ RSUPB WRITE WRITEB RSTR VDD 0 timing
Vs_clk s_clk 0 pwl(0 0 5n 0 {5n+tedge} {vlogic} 8n {vlogic} {8n+tedge} 0 11n 0 {11n+tedge} {vlogic} 14n {vlogic}
+ {14n+tedge} 0)
Xb_clk CLK s_clk VLOGIC 0 sg13g2_buf_2
Vre RE 0 pwl(0 0 0.2n 0 3.2n {vlogic})
Vwe WE 0 0
Xb_det DET 0 VLOGIC 0 sg13g2_buf_1
Cdet DET 0 17.3f
* READ: the five read-predecode NAND3 inputs
.subckt nand3in EN VDD VSS
XMp y EN VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMn y EN VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 m=1
.ends nand3in
Xr1 READ VDD 0 nand3in
Xr2 READ VDD 0 nand3in
Xr3 READ VDD 0 nand3in
Xr4 READ VDD 0 nand3in
Xr5 READ VDD 0 nand3in
Cread READ 0 10.4f
* RSUPB: the header and the footer inverter
XMh VDD RSUPB VDD VDD sg13_lv_pmos w=80u l=0.20u ng=16 m=1
XMfp rsup RSUPB VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
XMfn rsup RSUPB 0 0 sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
Crsupb RSUPB 0 10.4f
* WRITEB: 16 NOR3 strobe inputs
.subckt nor3in EN VDD VSS
XMp y EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMn y EN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends nor3in
Xb1 WRITEB VDD 0 nor3in
Xb2 WRITEB VDD 0 nor3in
Xb3 WRITEB VDD 0 nor3in
Xb4 WRITEB VDD 0 nor3in
Xb5 WRITEB VDD 0 nor3in
Xb6 WRITEB VDD 0 nor3in
Xb7 WRITEB VDD 0 nor3in
Xb8 WRITEB VDD 0 nor3in
Xb9 WRITEB VDD 0 nor3in
Xb10 WRITEB VDD 0 nor3in
Xb11 WRITEB VDD 0 nor3in
Xb12 WRITEB VDD 0 nor3in
Xb13 WRITEB VDD 0 nor3in
Xb14 WRITEB VDD 0 nor3in
Xb15 WRITEB VDD 0 nor3in
Xb16 WRITEB VDD 0 nor3in
Cwriteb WRITEB 0 9.8f
* WRITE: 16 write drivers' WRITE inputs
.subckt wload WRITE VDD VSS
XMp1 wrb WRITE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMn1 wrb WRITE VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMn4 VSS WRITE VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMn6 VSS WRITE VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ends wload
Xw1 WRITE VDD 0 wload
Xw2 WRITE VDD 0 wload
Xw3 WRITE VDD 0 wload
Xw4 WRITE VDD 0 wload
Xw5 WRITE VDD 0 wload
Xw6 WRITE VDD 0 wload
Xw7 WRITE VDD 0 wload
Xw8 WRITE VDD 0 wload
Xw9 WRITE VDD 0 wload
Xw10 WRITE VDD 0 wload
Xw11 WRITE VDD 0 wload
Xw12 WRITE VDD 0 wload
Xw13 WRITE VDD 0 wload
Xw14 WRITE VDD 0 wload
Xw15 WRITE VDD 0 wload
Xw16 WRITE VDD 0 wload
Cwrite WRITE 0 16.3f
* RSTR: the replica's reset NMOS
XMrst 0 RSTR 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
Crstr RSTR 0 17.3f
.control
save v(clk) v(read)
tran 5p 16n uic
let tc = -1
let tr = -1
meas tran tc when v(clk)=$&v50 rise=1 from=4.9n
meas tran tr when v(read)=$&v50 rise=1 from=4.9n
let d1 = (tr - tc)*1e9
let tc = -1
let tr = -1
meas tran tc when v(clk)=$&v50 rise=1 from=10.9n
meas tran tr when v(read)=$&v50 rise=1 from=10.9n
let d2 = (tr - tc)*1e9
let dw = d1
if d2 > d1
  let dw = d2
end
echo "clk_to_read_first_ns = $&d1"
echo "clk_to_read_second_ns = $&d2"
echo "clk_to_read_ns = $&dw"
rusage tranpoints traniter
.endc
.end
