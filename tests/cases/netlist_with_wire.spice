* A product netlist that types a wire as a capacitor, which LVS refuses (design review R27): the check must name it.
.subckt inv_wired A Y VDD VSS
XMp Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMn Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Cw_y Y VSS 5f
.ends inv_wired
