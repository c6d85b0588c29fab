* tri-state inverter at twice the x1 drive as two parallel stacks, with A next to the rails and the
* enable devices next to the output, the devices written in another order
.subckt draft_tinv_x2_en_outer Z A EN VDD VSS
XP3 Z ENB mp1 VDD sg13_lv_pmos w=1.19u l=0.13u
XP2 mp1 A VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XN3 Z EN mn1 VSS sg13_lv_nmos w=0.56u l=0.13u
XN2 mn1 A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP1 Z ENB mp0 VDD sg13_lv_pmos w=1.19u l=0.13u
XP0 mp0 A VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XN1 Z EN mn0 VSS sg13_lv_nmos w=0.56u l=0.13u
XN0 mn0 A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP4 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN4 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP5 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN5 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
.ends
