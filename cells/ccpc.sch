v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccpc: cross-coupled pull-up circuit of one column, with its output inverters.
No precharge. RDL high: TVV feeds VV, and TP1/TP2, each draining into the bitline opposite its gate,
regenerate the pair that a read stack starts. RDL low: a weak keeper (long PMOS onto VV, a minimum
NMOS cross pair with a footer) makes the pair a full latch, so idle bitlines never float.
DOUT = not RBLB (follows the cell's Q), DOUTB = not RBL: equal loads on the pair.} -440 -660 0 0 0.3 0.3 {}
C {iopin.sym} -440 -480 0 0 {name=p1 lab=RDL}
C {iopin.sym} -440 -450 0 0 {name=p2 lab=RBL}
C {iopin.sym} -440 -420 0 0 {name=p3 lab=RBLB}
C {iopin.sym} -440 -390 0 0 {name=p4 lab=DOUT}
C {iopin.sym} -440 -360 0 0 {name=p5 lab=DOUTB}
C {iopin.sym} -440 -330 0 0 {name=p6 lab=VDD}
C {iopin.sym} -440 -300 0 0 {name=p7 lab=VSS}
T {INV_R: drives TVV and the keeper footer gates and 2.7 fF of wire (the drawn column, extracted)} -160 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=M1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -480 0 0 {name=l2 sig_type=std_logic lab=RDL}
C {lab_pin.sym} 20 -450 0 0 {name=l3 sig_type=std_logic lab=RDLB}
C {lab_pin.sym} 20 -480 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=M2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l5 sig_type=std_logic lab=RDLB}
C {lab_pin.sym} -20 -380 0 0 {name=l6 sig_type=std_logic lab=RDL}
C {lab_pin.sym} 20 -350 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -380 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {TVV 3.0 um: in series with the rising line's TP; at 1.0 um VV sagged 60 mV and that line lost 0.12 ns (ss_cold)} 160 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -480 0 0 {name=M3 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -510 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -480 0 0 {name=l10 sig_type=std_logic lab=RDLB}
C {lab_pin.sym} 320 -450 0 0 {name=l11 sig_type=std_logic lab=VV}
C {lab_pin.sym} 320 -480 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {TP1, TP2 0.15/0.16 um: weak enough that a read stack wins the fight (pull-up to stack current 0.32, under 0.35, at sf_hot, 0.96 V),
strong enough to lift the rising line past DOUT's trip in budget at fs_cold} 160 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -320 0 0 {name=M4 l=0.16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -350 0 0 {name=l13 sig_type=std_logic lab=VV}
C {lab_pin.sym} 280 -320 0 0 {name=l14 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 -290 0 0 {name=l15 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 320 -320 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 0 {name=M5 l=0.16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -350 0 0 {name=l17 sig_type=std_logic lab=VV}
C {lab_pin.sym} 480 -320 0 0 {name=l18 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 520 -290 0 0 {name=l19 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 520 -320 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {keeper PMOS 0.15/2.0 um: a few uA at most, off during the read; holds the high line against leakage} 160 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=M6 l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -180 0 0 {name=l22 sig_type=std_logic lab=RDL}
C {lab_pin.sym} 320 -150 0 0 {name=l23 sig_type=std_logic lab=VV}
C {lab_pin.sym} 320 -180 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {keeper NMOS cross pair, minimum: holds the low line; footer gated by RDLB opens it during the read} 160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l25 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 280 -40 0 0 {name=l26 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 320 -10 0 0 {name=l27 sig_type=std_logic lab=NF}
C {lab_pin.sym} 320 -40 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l29 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 480 -40 0 0 {name=l30 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 520 -10 0 0 {name=l31 sig_type=std_logic lab=NF}
C {lab_pin.sym} 520 -40 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l33 sig_type=std_logic lab=NF}
C {lab_pin.sym} 380 60 0 0 {name=l34 sig_type=std_logic lab=RDLB}
C {lab_pin.sym} 420 90 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 60 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {output inverters P 0.60 / N 1.0 um: trip low (about 0.4 VDD) so Q falls early on the slow pull-up-driven rise; drive a flip-flop D pin and 10 fF} -160 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M10 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -180 0 0 {name=l38 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 20 -150 0 0 {name=l39 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 20 -180 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l41 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} -20 -80 0 0 {name=l42 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 20 -50 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -80 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=M12 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 20 0 0 {name=l46 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 20 50 0 0 {name=l47 sig_type=std_logic lab=DOUTB}
C {lab_pin.sym} 20 20 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l49 sig_type=std_logic lab=DOUTB}
C {lab_pin.sym} -20 120 0 0 {name=l50 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 20 150 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l52 sig_type=std_logic lab=VSS}
