* mux2 as an AND-OR-invert with the data inputs next to the output node, and an output inverter
.subckt draft_mux2_aoi A0 A1 S X VDD VSS
XN0 SN S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP0 SN S VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN1 XN A0 n0 VSS sg13_lv_nmos w=0.42u l=0.13u
XN2 n0 SN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN3 XN A1 n1 VSS sg13_lv_nmos w=0.42u l=0.13u
XN4 n1 S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 XN A0 p0 VDD sg13_lv_pmos w=0.84u l=0.13u
XP2 XN SN p0 VDD sg13_lv_pmos w=0.84u l=0.13u
XP3 p0 A1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP4 p0 S VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN5 X XN VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XP5 X XN VDD VDD sg13_lv_pmos w=1.19u l=0.13u
.ends
