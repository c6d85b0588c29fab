* one-hot mux4: four tri-state inverter branches on one node XN, each with its own select
* inverter, and an output inverter. The selects S0..S3 are one-hot; X = A(k) for the asserted S(k).
* Sizes are those of the x1 tri-state inverter; 26 devices.
.subckt draft_mux4_onehot A0 A1 A2 A3 S0 S1 S2 S3 X VDD VSS
XN0 SN0 S0 VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 SN0 S0 VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN1 n0 S0 VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN2 XN A0 n0 VSS sg13_lv_nmos w=0.56u l=0.13u
XP1 p0 SN0 VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP2 XN A0 p0 VDD sg13_lv_pmos w=1.19u l=0.13u
XN4 SN1 S1 VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP4 SN1 S1 VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN5 n1 S1 VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN6 XN A1 n1 VSS sg13_lv_nmos w=0.56u l=0.13u
XP5 p1 SN1 VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP6 XN A1 p1 VDD sg13_lv_pmos w=1.19u l=0.13u
XN8 SN2 S2 VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP8 SN2 S2 VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN9 n2 S2 VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN10 XN A2 n2 VSS sg13_lv_nmos w=0.56u l=0.13u
XP9 p2 SN2 VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP10 XN A2 p2 VDD sg13_lv_pmos w=1.19u l=0.13u
XN12 SN3 S3 VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP12 SN3 S3 VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN13 n3 S3 VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XN14 XN A3 n3 VSS sg13_lv_nmos w=0.56u l=0.13u
XP13 p3 SN3 VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XP14 XN A3 p3 VDD sg13_lv_pmos w=1.19u l=0.13u
XN16 X XN VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP16 X XN VDD VDD sg13_lv_pmos w=1.19u l=0.13u
.ends
