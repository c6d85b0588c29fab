* cmos_mux2_x2
.subckt cmos_mux2_x2 A0 A1 S X VDD VSS
XN0 SN S VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 SN S VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN1 n0 A0 VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN2 XN SN n0 VSS sg13_lv_nmos w=0.56u l=0.13u
XN3 n1 A1 VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN4 XN S n1 VSS sg13_lv_nmos w=0.56u l=0.13u
XP1 p0 A0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 p0 SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP3 XN A1 p0 VDD sg13_lv_pmos w=1.12u l=0.13u
XP4 XN S p0 VDD sg13_lv_pmos w=1.12u l=0.13u
XN5 X XN VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XP5 X XN VDD VDD sg13_lv_pmos w=1.19u l=0.13u
.ends
