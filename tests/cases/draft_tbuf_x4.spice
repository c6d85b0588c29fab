* tri-state buffer at four times the x1 drive, as cells/ would hold cmos_tbuf_x4: four x1 output stacks
* side by side, each N and P stack on its own inner node, and four x1 input and enable inverters
.subckt draft_tbuf_x4 A EN Z VDD VSS
XN0 AN A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 AN A VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN1 AN A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP1 AN A VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN2 AN A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP2 AN A VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN3 AN A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP3 AN A VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN4 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP4 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN5 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP5 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN6 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP6 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN7 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP7 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN8 mn0 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN9 Z AN mn0 VSS sg13_lv_nmos w=0.56u l=0.13u
XP8 mp0 ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP9 Z AN mp0 VDD sg13_lv_pmos w=1.19u l=0.13u
XN10 mn1 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN11 Z AN mn1 VSS sg13_lv_nmos w=0.56u l=0.13u
XP10 mp1 ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP11 Z AN mp1 VDD sg13_lv_pmos w=1.19u l=0.13u
XN12 mn2 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN13 Z AN mn2 VSS sg13_lv_nmos w=0.56u l=0.13u
XP12 mp2 ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP13 Z AN mp2 VDD sg13_lv_pmos w=1.19u l=0.13u
XN14 mn3 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN15 Z AN mn3 VSS sg13_lv_nmos w=0.56u l=0.13u
XP14 mp3 ENB VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP15 Z AN mp3 VDD sg13_lv_pmos w=1.19u l=0.13u
.ends
