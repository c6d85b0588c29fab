* tri-state buffer at twice the x1 drive: two x1 output stacks side by side, each on its own inner
* nodes, and two x1 input and enable inverters
.subckt draft_tbuf_x2 A EN Z VDD VSS
XN0 AN A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 AN A VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN1 AN A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP1 AN A VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN2 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP2 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN3 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP3 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN4 mn0 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN5 Z AN mn0 VSS sg13_lv_nmos w=0.56u l=0.13u
XP4 mp0 ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP5 Z AN mp0 VDD sg13_lv_pmos w=1.19u l=0.13u
XN6 mn1 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN7 Z AN mn1 VSS sg13_lv_nmos w=0.56u l=0.13u
XP6 mp1 ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP7 Z AN mp1 VDD sg13_lv_pmos w=1.19u l=0.13u
.ends
