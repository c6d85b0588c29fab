* NOR2 with B next to VDD and other sizes
.subckt draft_nor2_b_outer B A Y VDD VSS
XP0 pm B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y A pm VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
