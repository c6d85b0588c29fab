* cmos_tinv_x2
.subckt cmos_tinv_x2 A EN Z VDD VSS
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN1 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP1 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN2 mn0 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN3 Z A mn0 VSS sg13_lv_nmos w=0.56u l=0.13u
XP2 mp0 ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP3 Z A mp0 VDD sg13_lv_pmos w=1.19u l=0.13u
XN4 mn1 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN5 Z A mn1 VSS sg13_lv_nmos w=0.56u l=0.13u
XP4 mp1 ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP5 Z A mp1 VDD sg13_lv_pmos w=1.19u l=0.13u
.ends
