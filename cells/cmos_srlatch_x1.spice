* cmos_srlatch_x1
.subckt cmos_srlatch_x1 S R Q QN VDD VSS
XN0 Q R VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN1 Q QN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 net1 R VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP1 Q QN net1 VDD sg13_lv_pmos w=1.19u l=0.13u
XN2 QN S VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN3 QN Q VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP2 net2 S VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP3 QN Q net2 VDD sg13_lv_pmos w=1.19u l=0.13u
.ends
