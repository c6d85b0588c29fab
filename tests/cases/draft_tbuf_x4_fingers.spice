* tri-state buffer at four times the x1 drive: stacks of four fingers a device on one inner node, with its own input and enable inverters
.subckt draft_tbuf_x4_fingers A EN Z VDD VSS
XN0 AN A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP0 AN A VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XN1 ENB EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP1 ENB EN VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XN2 mn EN VSS VSS sg13_lv_nmos w=2.24u l=0.13u
XN3 Z AN mn VSS sg13_lv_nmos w=2.24u l=0.13u
XP2 mp ENB VDD VDD sg13_lv_pmos w=4.76u l=0.13u
XP3 Z AN mp VDD sg13_lv_pmos w=4.76u l=0.13u
.ends
