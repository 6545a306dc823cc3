v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell: 10T cell of solidread-linebuffer.
6T core written only through WWL/WBL/WBLB, so it needs no read stability.
Two decoupled NMOS read stacks: the QB-gated stack on RBL, the Q-gated stack on RBLB,
so RBL follows Q (pulled up by the column's ccpc) and WBL writes Q.} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=WWL}
C {iopin.sym} -400 -390 0 0 {name=p2 lab=RWL}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=WBL}
C {iopin.sym} -400 -330 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=RBL}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=RBLB}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p8 lab=VSS}
T {core pull-ups: minimum PMOS, the only device a write fights} -120 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l6 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 -370 0 0 {name=l7 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 -400 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {core pull-downs 0.30 um: twice the PMOS, keeps the stored 0 firm under the read-stack gate load} -120 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=M2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 -260 0 0 {name=l10 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -260 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -260 0 0 {name=M4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 0 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 180 -260 0 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 -230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -260 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {write access 0.40 um: 2.7x the core PMOS, so WBL pulls the 1 side below trip at sf_hot well inside 0.3 ns} -120 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M5 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l17 sig_type=std_logic lab=WBL}
C {lab_pin.sym} -20 -120 0 0 {name=l18 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 20 -90 0 0 {name=l19 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -120 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=M6 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l21 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 180 -120 0 0 {name=l22 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 220 -90 0 0 {name=l23 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 -120 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {read stacks 0.60 um each: two in series must sink over 2.9x the ccpc pull-up current at sf_hot, 0.96 V} -120 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M7 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l25 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -20 20 0 0 {name=l26 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 20 50 0 0 {name=l27 sig_type=std_logic lab=NR}
C {lab_pin.sym} 20 20 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M8 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l29 sig_type=std_logic lab=NR}
C {lab_pin.sym} -20 120 0 0 {name=l30 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 150 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=M9 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l33 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 180 20 0 0 {name=l34 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 220 50 0 0 {name=l35 sig_type=std_logic lab=NRB}
C {lab_pin.sym} 220 20 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M10 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l37 sig_type=std_logic lab=NRB}
C {lab_pin.sym} 180 120 0 0 {name=l38 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 150 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 120 0 0 {name=l40 sig_type=std_logic lab=VSS}
