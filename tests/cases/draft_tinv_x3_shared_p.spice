* tri-state inverter at three times the x1 drive: three N stacks side by side, the P stack as one
* device a position with one internal node
.subckt draft_tinv_x3_shared_p A EN Z VDD VSS
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 ENB EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN1 mn0 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN2 Z A mn0 VSS sg13_lv_nmos w=0.56u l=0.13u
XN3 mn1 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN4 Z A mn1 VSS sg13_lv_nmos w=0.56u l=0.13u
XN5 mn2 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN6 Z A mn2 VSS sg13_lv_nmos w=0.56u l=0.13u
XP1 mp ENB VDD VDD sg13_lv_pmos w=3.57u l=0.13u
XP2 Z A mp VDD sg13_lv_pmos w=3.57u l=0.13u
.ends
