* cmos_nor2_x4
.subckt cmos_nor2_x4 A B Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XN1 Y B VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XP0 net1 A VDD VDD sg13_lv_pmos w=4.96u l=0.13u
XP1 Y B net1 VDD sg13_lv_pmos w=4.96u l=0.13u
.ends
