* timing: clock buffer, read and write strobes and the read-done latch of solidread-linebuffer.
* Hand-written. Static CMOS.
*   READB  = not (CLK and RE and not WE and not DONE)   a write (WE) wins over a read
*   WRITE  = CLK and WE,  WRITEB = not WRITE
*   RSTR   = not CLK                                     resets the replica and clears DONE
*   DONE   : set by DET rising, cleared by RSTR, RSTR dominant; static, so it holds through a
*            clock stopped high (one read pulse a cycle).
* The latch is two NOR2: X = NOR(DONE, DET) is DONE's complement and goes straight into the READB
* NAND3, so DET ends the read in two gate delays (X falls, READB rises through X's own PMOS).
* Loads assumed (outside):
*   CLK    from a kit sg13g2_buf_2; input here 2.4 fF (gate and Miller charge, tt)
*   READB  17 decoder NOR3 strobe inputs (1.2u/0.30u) + 15 fF wire, about 52 fF
*   WRITEB 16 decoder NOR3 strobe inputs + 15 fF wire, about 50 fF
*   WRITE  16 wdriver WRITE inputs (5.9 fF each) + 15 fF wire, about 110 fF
*   RSTR   replica reset NMOS (about 1 um) + a NOR2 input, about 5 fF
*   DET    input here about 4 fF (DET NMOS 1.5u, PMOS 1.0u)
* Devices: 38 (sg13_lv only).
.subckt timing CLK RE WE DET READB WRITE WRITEB RSTR VDD VSS
* clock buffer. The first inverter keeps the CLK pin near 2 fF and is skewed (NMOS-heavy) for the
* rising clock edge that starts a read; it feeds two branches so the READB NAND3 has its own:
*   CLKI (PMOS-heavy, rise is the critical edge) drives only the READB NAND3 clock input (10 fF)
*   CLKW drives the WRITEB and WRITE NAND2s and the RSTR inverter (about 12 fF)
XMp1 CLKB CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMn1 CLKB CLK VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMp2 CLKI CLKB VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2 m=1
XMn2 CLKI CLKB VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XMp19 CLKW CLKB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMn19 CLKW CLKB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1

* read enable ENR = RE and not WE, static during the cycle (minimum devices)
XMp3 REB RE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMn3 REB RE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMp4 n4 WE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMp5 ENR REB n4 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMn4 ENR WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMn5 ENR REB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* done latch. X = NOR(DONE, DET): the DET NMOS is wide, it pulls X (about 13 fF) down fast;
* X rises only in the clock low phase, through the 2-high PMOS stack.
XMp6 n6 DONE VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMp7 X DET n6 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMn6 X DONE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMn7 X DET VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
* DONE = NOR(RSTR, X): light load (two gates), small devices
XMp8 n8 RSTR VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMp9 DONE X n8 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMn8 DONE RSTR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMn9 DONE X VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* READB = NAND3(CLKI, ENR, X) driving about 52 fF directly.
* NMOS stack 4.5u each: falls in one stage after CLKI (the CLK path); CLKI is nearest the output,
* ENR and X are settled high first, so the nodes below it are already at VSS.
* X PMOS 3.0u: READB rise after DET (end of read) is the fast edge; CLKI PMOS 1.5u (read end by
* the clock falling); ENR PMOS small (it only moves between cycles).
XMp10 READB CLKI VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMp11 READB ENR VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMp12 READB X VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2 m=1
XMn10 READB CLKI n10 VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
XMn11 n10 X n11 VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
XMn12 n11 ENR VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1

* WRITEB = NAND2(CLKW, WE) driving about 50 fF; falling edge (write start) is the sized one
XMp13 WRITEB CLKW VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMp14 WRITEB WE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMn13 WRITEB CLKW n13 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1
XMn14 n13 WE VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1
* WRITE = not NAND2(CLKW, WE): a separate small NAND2 keeps WRITE off the WRITEB node.
* The inverter drives about 110 fF with an edge sharp enough for the wdriver budget (the drivers'
* delay grows with WRITE's slope). Its PMOS is off in standby: L 0.15u halves its leakage.
XMp15 WRN CLKW VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMp16 WRN WE VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMn15 WRN CLKW n15 VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMn16 n15 WE VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMp17 WRITE WRN VDD VDD sg13_lv_pmos w=8.8u l=0.15u ng=4 m=1
XMn17 WRITE WRN VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=2 m=1

* RSTR = not CLKW, about 5 fF outside plus the DONE NOR2 input
XMp18 RSTR CLKW VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMn18 RSTR CLKW VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ends timing
