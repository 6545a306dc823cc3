* wdriver: write-bitline driver of one solidread-linebuffer column.
* Hand-written. Two tri-state inverters drive WBL = D and WBLB = not D while WRITE is high; both
* lines float (hold their charge) while WRITE is low.
* The enable devices sit nearest the output, the data devices nearest the rails: D settles before
* WRITE, so the node between the two devices of each stack is already at its rail when WRITE
* rises and only the line itself has to move (WRITE is the late input). While disabled, a
* toggling D reaches the floating line only through the off enable device, not by charge sharing.
* Load per line (the column's): 16 access-device drains (0.40u) + 9.6 fF wire, about 16 fF, and
* the written cell's 0.15u pull-up fighting through its 0.40u access device.
* WRITE input 5.9 fF (gate and Miller charge, tt); D input about 7.5 fF.
* Devices: 12 (sg13_lv only).
.subckt wdriver D WRITE WBL WBLB VDD VSS
* local enable complement: drives the two 4.6u/0.20u enable PMOS (about 20 fF); NMOS-heavy,
* its fall is the enable edge
XMp1 WRB WRITE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMn1 WRB WRITE VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* local data complement: drives the WBL tri-state inverter. D settles a setup time before WRITE, so
* the PMOS (off in standby where D = 1) is at L 0.30u: an eighth of the leakage of 0.13u.
XMp2 DB D VDD VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 m=1
XMn2 DB D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* WBL = not DB. PMOS stack 2.6u data + 4.6u/0.20u enable for the rising line (it starts one inverter
* after WRITE). The enable PMOS holds off the supply from a floating line in standby: at L 0.20u and
* 4.6u it leaks 70% of 3.0u/0.15u (ff_hot) with 1.2x its drive, which keeps the write within 3% at
* the slow corners (3.8u: 7% at fs_cold). NMOS stack 1.0u enable (on WRITE directly, kept small for
* the WRITE pin) + 1.4u data, strong enough to pull the line down against the cell's 0.15u pull-up.
* Drawn (layout/wdriver.tcl) with the PMOS of each stack in 2 fingers, data 2 x 1.3u and enable 2 x 2.3u: ng=2.
XMp3 pa DB VDD VDD sg13_lv_pmos w=2.6u l=0.13u ng=2 m=1
XMp4 WBL WRB pa VDD sg13_lv_pmos w=4.6u l=0.20u ng=2 m=1
XMn4 WBL WRITE na VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMn3 na DB VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
* WBLB = not D, the same sizes
XMp5 pb D VDD VDD sg13_lv_pmos w=2.6u l=0.13u ng=2 m=1
XMp6 WBLB WRB pb VDD sg13_lv_pmos w=4.6u l=0.20u ng=2 m=1
XMn6 WBLB WRITE nb VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMn5 nb D VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
.ends wdriver
