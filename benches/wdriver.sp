* wdriver: the drawn write driver alone, WRITE 50% to WBL 50% in both directions.
* signoff/wdriver.toml simulates the driver's extracted netlist (wiring capacitance from the drawing).
* WRITE comes from a copy of the timing block's WRITE inverter (cells/timing.spice XMp17/XMn17) driven by a PWL
* edge on its input WRN, and carries the other 15 drivers' WRITE inputs (each the local inverter P 0.40 / N 1.2 um
* and the two 1.0 um enable NMOS) and 16.3 fF of wire. WBL and WBLB each carry a column's load: 15 off access
* devices (0.40/0.13 um), the written cell's own access device (the 16th) and 9.6 fF of wire (the column's
* extraction). One real 10T cell (build/cells/bitcell.spice) sits on the pair with its write wordline high, so each
* falling line fights the cell's pull-up until the cell flips.
* VDD from an ideal source ramped from 0 V through the bench supply network (supply.inc).
* Sequence: D = 1, write (cell to Q = 1); D = 0, write (WBL falls against the cell); D = 1, write (WBL rises,
* WBLB falls against the cell). WRITE is high 1.5 ns each time; D moves 2 ns before WRITE.
.param tedge=100p
.csparam v50={vdd/2}
.include supply.inc
* the 10T cell from its xschem netlist (make cells)
.include ../build/cells/bitcell.spice
Vsrc vsrc 0 pwl(0 0 0.2n 0 3.2n {vdd})
Xdut D WRITE WBL WBLB VDD 0 wdriver
* data, set first
Vd D 0 pwl(0 0 0.2n 0 3.2n {vdd} 8n {vdd} {8n+tedge} 0 13n 0 {13n+tedge} {vdd})
* the timing block's WRITE inverter (P 8.8/0.15 um in 4 fingers, N 3.6 um in 2) from a PWL edge on WRN
Vwrn WRN 0 pwl(0 0 0.2n 0 3.2n {vdd} 5n {vdd} {5n+tedge} 0 6.5n 0 {6.5n+tedge} {vdd} 10n {vdd} {10n+tedge} 0
+ 11.5n 0 {11.5n+tedge} {vdd} 15n {vdd} {15n+tedge} 0 16.5n 0 {16.5n+tedge} {vdd})
XMp17 WRITE WRN VDD VDD sg13_lv_pmos w=8.8u l=0.15u ng=4 m=1
XMn17 WRITE WRN 0 0 sg13_lv_nmos w=3.6u l=0.13u ng=2 m=1
* the other 15 drivers' WRITE inputs and the strobe's wire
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
Cwrite WRITE 0 16.3f
* a write bitline's other 15 cells: their access devices, off (write wordline low), drains on the line
.subckt lineload L VSS
XMa0 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa1 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa2 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa3 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa4 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa5 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa6 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa7 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa8 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa9 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa10 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa11 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa12 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa13 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMa14 L VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ends lineload
Xlb WBL 0 lineload
Xlbb WBLB 0 lineload
Cwbl WBL 0 9.6f
Cwblb WBLB 0 9.6f
* the cell being written: write wordline high, read wordline low, read bitlines at VDD
Xcell VDD 0 WBL WBLB VDD VDD VDD 0 bitcell
.control
save v(write) v(wbl) v(wblb) v(d) v(xcell.q) v(xcell.qb)
tran 5p 18n uic
* write 2: WBL falls; write 3: WBL rises (each from WRITE's 50% rise)
let tw = -1
let tb = -1
meas tran tw when v(write)=$&v50 rise=1 from=9.9n
meas tran tb when v(wbl)=$&v50 fall=1 from=9.9n
let tfall = (tb - tw)*1e9
let tw = -1
let tb = -1
meas tran tw when v(write)=$&v50 rise=1 from=14.9n
meas tran tb when v(wbl)=$&v50 rise=1 from=14.9n
let trise = (tb - tw)*1e9
let tworst = tfall
if trise > tfall
  let tworst = trise
end
echo "write_to_wbl_fall_ns = $&tfall"
echo "write_to_wbl_rise_ns = $&trise"
echo "write_to_wbl_ns = $&tworst"
* the cell written: Q - QB after each write (volts; negative after write 2, positive after write 3)
let q2 = 0
let q3 = 0
meas tran q2 find v(xcell.q) at=13n
let qb2 = 0
meas tran qb2 find v(xcell.qb) at=13n
meas tran q3 find v(xcell.q) at=18n
let qb3 = 0
meas tran qb3 find v(xcell.qb) at=18n
let dq2 = q2 - qb2
let dq3 = q3 - qb3
echo "cell_q_after_write0_v = $&dq2"
echo "cell_q_after_write1_v = $&dq3"
rusage tranpoints traniter
.endc
.end
