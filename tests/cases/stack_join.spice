* NOR2 whose series PMOS share one internal node over two fingers of A
.subckt stack_join A B Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN1 Y B VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 p A VDD VDD sg13_lv_pmos w=2.38u l=0.13u
XP1 Y B p VDD sg13_lv_pmos w=1.19u l=0.13u
.ends
