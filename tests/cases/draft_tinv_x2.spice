* tri-state inverter at twice the x1 drive: two fingers a stack device, one internal node a stack
.subckt draft_tinv_x2 A EN Z VDD VSS
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN1 mn EN VSS VSS sg13_lv_nmos w=1.12u l=0.13u
XN2 Z A mn VSS sg13_lv_nmos w=1.12u l=0.13u
XP1 mp ENB VDD VDD sg13_lv_pmos w=2.38u l=0.13u
XP2 Z A mp VDD sg13_lv_pmos w=2.38u l=0.13u
.ends
