* cmos_wmunit_x1
.subckt cmos_wmunit_x1 LO S R RST Q VDD VSS
XN0 E R VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN1 E EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 a0 R VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP1 E EN a0 VDD sg13_lv_pmos w=1.19u l=0.13u
XN2 EN S VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN3 EN E VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN4 EN RST VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP2 b0 RST VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP3 b1 S b0 VDD sg13_lv_pmos w=1.19u l=0.13u
XP4 EN E b1 VDD sg13_lv_pmos w=1.19u l=0.13u
XN5 Q LO VSS VSS sg13_lv_nmos w=1.12u l=0.13u
XN6 Q E VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP5 c0 E VDD VDD sg13_lv_pmos w=2.24u l=0.13u
XP6 Q LO c0 VDD sg13_lv_pmos w=2.24u l=0.13u
.ends
