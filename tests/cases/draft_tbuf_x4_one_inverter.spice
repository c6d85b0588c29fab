* tri-state buffer at four times the x1 drive: four x1 output stacks on their own inner nodes, and the
* input and enable inverters each written as one device at four times the x1 widths
.subckt draft_tbuf_x4_one_inverter A EN Z VDD VSS
XN0 AN A VSS VSS sg13_lv_nmos w=1.40u l=0.13u
XP0 AN A VDD VDD sg13_lv_pmos w=2.24u l=0.13u
XN1 ENB EN VSS VSS sg13_lv_nmos w=1.40u l=0.13u
XP1 ENB EN VDD VDD sg13_lv_pmos w=2.24u l=0.13u
XN2 mn0 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN3 Z AN mn0 VSS sg13_lv_nmos w=0.56u l=0.13u
XP2 mp0 ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP3 Z AN mp0 VDD sg13_lv_pmos w=1.19u l=0.13u
XN4 mn1 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN5 Z AN mn1 VSS sg13_lv_nmos w=0.56u l=0.13u
XP4 mp1 ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP5 Z AN mp1 VDD sg13_lv_pmos w=1.19u l=0.13u
XN6 mn2 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN7 Z AN mn2 VSS sg13_lv_nmos w=0.56u l=0.13u
XP6 mp2 ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP7 Z AN mp2 VDD sg13_lv_pmos w=1.19u l=0.13u
XN8 mn3 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN9 Z AN mn3 VSS sg13_lv_nmos w=0.56u l=0.13u
XP8 mp3 ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP9 Z AN mp3 VDD sg13_lv_pmos w=1.19u l=0.13u
.ends
