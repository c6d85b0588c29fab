* tri-state inverter at twice the x1 drive: two N stacks side by side, the P stack as one device a
* position on one inner node, and one enable inverter at twice the x1 size
.subckt draft_tinv_x2_p_pair A EN Z VDD VSS
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XP0 ENB EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 mn0 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN2 Z A mn0 VSS sg13_lv_nmos w=0.56u l=0.13u
XN3 mn1 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN4 Z A mn1 VSS sg13_lv_nmos w=0.56u l=0.13u
XP1 mp ENB VDD VDD sg13_lv_pmos w=2.38u l=0.13u
XP2 Z A mp VDD sg13_lv_pmos w=2.38u l=0.13u
.ends
