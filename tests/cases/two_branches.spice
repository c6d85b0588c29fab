* one-hot mux2: two tri-state inverter branches on one node XN, each with its own data, select and
* select inverter, and an output inverter
.subckt two_branches A0 A1 S0 S1 X VDD VSS
XN0 SN0 S0 VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 SN0 S0 VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN1 n0 S0 VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN2 XN A0 n0 VSS sg13_lv_nmos w=0.56u l=0.13u
XP1 p0 SN0 VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP2 XN A0 p0 VDD sg13_lv_pmos w=1.19u l=0.13u
XN3 SN1 S1 VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP3 SN1 S1 VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN4 n1 S1 VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN5 XN A1 n1 VSS sg13_lv_nmos w=0.56u l=0.13u
XP4 p1 SN1 VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP5 XN A1 p1 VDD sg13_lv_pmos w=1.19u l=0.13u
XN6 X XN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP6 X XN VDD VDD sg13_lv_pmos w=1.19u l=0.13u
.ends
