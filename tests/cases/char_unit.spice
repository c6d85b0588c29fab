* char_unit: a NOR latch holding E, with a third input RST on the NOR that drives EN, and Q = !(LO | E),
* for the characteriser's tests
.subckt char_unit LO S R RST Q VDD VSS
XN0 E R VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN1 E EN VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 a R VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP1 E EN a VDD sg13_lv_pmos w=1.19u l=0.13u
XN2 EN S VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN3 EN E VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN4 EN RST VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP2 b RST VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP3 c S b VDD sg13_lv_pmos w=1.19u l=0.13u
XP4 EN E c VDD sg13_lv_pmos w=1.19u l=0.13u
XN5 Q LO VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN6 Q E VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP5 d E VDD VDD sg13_lv_pmos w=2.24u l=0.13u
XP6 Q LO d VDD sg13_lv_pmos w=2.24u l=0.13u
.ends
