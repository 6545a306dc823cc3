* timing: clock buffer, read and write strobes and the read-done latch of solidread-linebuffer.
* Hand-written. Static CMOS.
*   READ   = CLK and RE and not WE and not DONE         a write (WE) wins over a read
*   WRITE  = CLK and WE,  WRITEB = not WRITE
*   RSTR   = not CLK                                     resets the replica and clears DONE
*   RSUPB  = not (CLK and (RE and not DONE, or WE))      the decoder's line drivers' supply switches: on while an
*                                                        access needs them, off once a read is DONE, through a
*                                                        deselected cycle and while the clock is low (R25)
*   DONE   : set by DET rising, cleared by RSTR, RSTR dominant; static, so it holds through a
*            clock stopped high (one read pulse a cycle).
* READ is active high and the clock reaches it in two stages with no PMOS stack at all:
*   CLK -> READB = NAND3(CLK, ENR, X) -> READ (inverter)
* ENR and X settle before the clock rises, so only CLK moves READB. The latch is two NOR2: X = NOR(DONE,
* DET) is DONE's complement and goes straight into the READB NAND3, so DET ends the read in three gate
* delays (X falls, READB rises through X's own PMOS, READ falls).
* Loads assumed (outside):
*   CLK    from a kit sg13g2_buf_2; input here about 20 fF (the READB NAND3, the CLKB inverter and the RSUPB NAND2)
*   READ   5 decoder NAND3 READ inputs (4 read predecoders and RDL's: NMOS 4.5u, PMOS 2.0u) + 10.4 fF wire,
*          about 41 fF
*   WRITEB 16 decoder NOR3 strobe inputs + 15 fF wire, about 50 fF
*   WRITE  16 wdriver WRITE inputs (5.9 fF each) + 15 fF wire, about 110 fF
*   RSUPB  the decoder's read-line header gate (80u/0.20u) and footer inverter + wire, about 125 fF
*   RSTR   replica reset NMOS (about 1 um) + a NOR2 input, about 5 fF
*   DET    input here about 4 fF (DET NMOS 1.5u, PMOS 1.0u)
* Devices: 53 (sg13_lv only).
.subckt timing CLK RE WE DET READ RSUPB WRITE WRITEB RSTR VDD VSS
* clock buffer of the write strobes and RSTR: CLKB, then CLKW (the read takes CLK straight into its NAND3, and
* RSUPB has its own NAND2).
*   CLKB drives only the CLKW inverter (3 fF): small, NMOS-heavy as before
*   CLKW drives the WRITEB and WRITE NAND2s and the RSTR inverter (about 12 fF)
XMp1 CLKB CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMn1 CLKB CLK VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
* RSUPB = NAND2(CLK, ACC), ACC = RE and X, or WE (X = not DONE): turns the decoder's line drivers' supply switches on
* for an access's high phase, one stage after the clock as before (ACC settles before the clock rises: RE and WE
* are set up, and X rises in the low phase when RSTR clears DONE), well before the first read-line stage that draws
* from them (READ, then the NAND3). ACC falls when DET sets DONE (X falls): the switches turn off after the read,
* while RWL and RDL are already falling through their line NMOS, which hang from VSS. With the clock stopped high
* after a read or a deselected cycle they stay off (design review R25); after a write they stay on (WE).
* (RE and not WE and not DONE, or WE) is (RE and X, or WE): a write needs the switches either way.
* RSUPB drives the header's gate (80u/0.20u) and the footer's inverter, about 125 fF.
* ACC's device is the new one off in standby with the clock stopped high after a read or a deselected cycle (ACC
* low, CLK's NMOS on above it). It is split in two in series, so that each off device has the other below it: the
* timing block alone drew 27 nA more with the clock stopped high than low with a single 12u/0.13u device, 14 nA more
* with two of 24u (ff_hot, a scratch DC deck of the block); 16u at L 0.20u had cost 87 nA in the whole macro's
* standby run (doc/design_notes.md). L 0.13u: an off lv NMOS
* leaks least at the shortest length on this kit (ff_hot, 1.32 V across it, a 1 um device: 1.88 nA/um at 0.13u,
* 2.69 at 0.15u, 5.41 at 0.20u, 9.91 at 0.30u; an lv PMOS the other way, 4.26 nA/um at 0.13u and 1.01 at 0.20u).
* CLK's NMOS 10u/0.13u, nearest the output so its rise finds the stack's nodes at VSS: the three in series pull RSUPB
* down a little harder than the 5.0u inverter they replace, so the switches come on as early (READ to the far RWL at
* ss_cold: doc/runs/segments.txt). PMOS 0.8u and 0.6u: their rise, after the clock's fall or DONE, only turns the
* switches off, and the smaller drains and CLK's smaller gate give RSUPB's fall and CLK back what the stack costs.
* Drawn (layout/timing.tcl): CLK's device in 5 fingers, ACC's two in 13 each, all 2.0u.
XMp23 RSUPB CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMp24 RSUPB ACC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMn23 RSUPB CLK n23 VSS sg13_lv_nmos w=10.0u l=0.13u ng=5 m=1
XMn24 n23 ACC n24 VSS sg13_lv_nmos w=26.0u l=0.13u ng=13 m=1
XMn30 n24 ACC VSS VSS sg13_lv_nmos w=26.0u l=0.13u ng=13 m=1
* ACC = NAND2(AXB, WEB), AXB = NAND2(RE, X), WEB = not WE: static through the cycle but for DONE. ACC rises in the
* low phase, once RSTR has cleared DONE, into RSUPB's two ACC devices (about 60 fF with its wire): its PMOS 2.0u at
* L 0.20u (off in standby, where they leak a quarter of 0.13u's), since at 1.0u ACC was still rising at the next
* clock at ss, -40 C and 0.96 V and READ reached the far RWL 60 ps late there (doc/design_notes.md). The other
* devices minimum, PMOS at L 0.20u where they sit off in standby.
XMp25 AXB RE VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1 m=1
XMp26 AXB X VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1 m=1
XMn25 AXB RE n25 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMn26 n25 X VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMp27 WEB WE VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1 m=1
XMn27 WEB WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMp28 ACC AXB VDD VDD sg13_lv_pmos w=2.0u l=0.20u ng=1 m=1
XMp29 ACC WEB VDD VDD sg13_lv_pmos w=2.0u l=0.20u ng=1 m=1
XMn28 ACC AXB n28 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMn29 n28 WEB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMp19 CLKW CLKB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMn19 CLKW CLKB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1

* read enable ENR = RE and not WE, static during the cycle (minimum devices)
XMp3 REB RE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMn3 REB RE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMp4 n4 WE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMp5 ENR REB n4 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMn4 ENR WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMn5 ENR REB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* done latch. X = NOR(DONE, DET): the DET NMOS is wide, it pulls X (about 6 fF) down fast;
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

* READB = NAND3(CLK, ENR, X): CLK, the late input, nearest the output; ENR and X settle high before the
* clock's rise, so the nodes below it are already at VSS and READB falls in one stage from the pin.
* NMOS 3.6u each: pulls READB (the READ inverter, about 15 fF) down fast. X PMOS 1.5u: READB's rise
* after DET (the read's end) is the fast edge; CLK PMOS 1.0u (the read's end by the clock falling);
* ENR PMOS small (it only moves between cycles).
XMp10 READB CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMp11 READB ENR VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMp12 READB X VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
* Drawn as 2 fingers of 1.8u each, the stack folded about its VSS contact: ng=2.
XMn10 READB CLK n10 VSS sg13_lv_nmos w=3.6u l=0.13u ng=2 m=1
XMn11 n10 X n11 VSS sg13_lv_nmos w=3.6u l=0.13u ng=2 m=1
XMn12 n11 ENR VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=2 m=1
* READ = not READB, driving about 50 fF: a single PMOS lifts it (no stack on the read's start). It is off
* in standby (clock low): 10u at L 0.20u has about the drive of 6.8u/0.13u and leaks a quarter as much (ff_hot).
* NMOS 2.0u: READ's fall ends the read.
* Drawn as 5 fingers of 2.0u (PMOS, ng=5) and 2 of 1.0u (NMOS, ng=2).
XMp22 READ READB VDD VDD sg13_lv_pmos w=10.0u l=0.20u ng=5 m=1
XMn22 READ READB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1

* WRITEB = NAND2(CLKW, WE) driving about 50 fF; falling edge (write start) is the sized one
XMp13 WRITEB CLKW VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMp14 WRITEB WE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMn13 WRITEB CLKW n13 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1
XMn14 n13 WE VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1
* WRITE = not NAND2(CLKW, WE): a separate small NAND2 keeps WRITE off the WRITEB node.
* The inverter drives about 110 fF with an edge sharp enough for the wdriver budget (the drivers'
* delay grows with WRITE's slope). Its PMOS is off in standby: at L 0.20u it leaks about half of 8.8u/0.15u
* with about its drive (10.5u: 5 fingers of 2.1u, drawn).
XMp15 WRN CLKW VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMp16 WRN WE VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMn15 WRN CLKW n15 VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMn16 n15 WE VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMp17 WRITE WRN VDD VDD sg13_lv_pmos w=10.5u l=0.20u ng=5 m=1
XMn17 WRITE WRN VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=2 m=1

* RSTR = not CLKW, about 5 fF outside plus the DONE NOR2 input. Its PMOS is off with the clock high: 1.6u at L 0.20u
* leaks a third of 1.2u/0.13u; RSTR's rise at the clock's fall starts the replica's reset, which has the low phase.
XMp18 RSTR CLKW VDD VDD sg13_lv_pmos w=1.6u l=0.20u ng=1 m=1
XMn18 RSTR CLKW VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ends timing
