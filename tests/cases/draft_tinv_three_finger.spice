* tri-state inverter with three-finger stacks, the enable devices next to the output
.subckt draft_tinv_three_finger A EN Z VDD VSS
XP0 ENB EN VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 mp A VDD VDD sg13_lv_pmos w=3.57u l=0.13u
XP2 Z ENB mp VDD sg13_lv_pmos w=3.57u l=0.13u
XN1 mn A VSS VSS sg13_lv_nmos w=1.68u l=0.13u
XN2 Z EN mn VSS sg13_lv_nmos w=1.68u l=0.13u
.ends
