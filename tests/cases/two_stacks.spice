* two-input NAND at twice the x1 drive, its N pull-down written as two stacks side by side
.subckt two_stacks A B Y VDD VSS
XN0 m0 B VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN1 Y A m0 VSS sg13_lv_nmos w=0.56u l=0.13u
XN2 m1 B VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN3 Y A m1 VSS sg13_lv_nmos w=0.56u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends
