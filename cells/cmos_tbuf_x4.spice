* cmos_tbuf_x4
.subckt cmos_tbuf_x4 A EN Z VDD VSS
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN1 PG A nd VSS sg13_lv_nmos w=0.56u l=0.13u
XN2 nd EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP1 PG A VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XP2 PG EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN3 NG A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN4 NG ENB VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP3 np ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP4 NG A np VDD sg13_lv_pmos w=1.19u l=0.13u
XN5 Z NG VSS VSS sg13_lv_nmos w=1.12u l=0.13u
XP5 Z PG VDD VDD sg13_lv_pmos w=2.38u l=0.13u
.ends
