* char_srlatch: a NOR set-reset latch for the characteriser's tests
.subckt char_srlatch S R Q QN VDD VSS
XN0 Q R VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN1 Q QN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 a R VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP1 Q QN a VDD sg13_lv_pmos w=1.19u l=0.13u
XN2 QN S VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN3 QN Q VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP2 b S VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP3 QN Q b VDD sg13_lv_pmos w=1.19u l=0.13u
.ends
