* two inverters of B on either side of the output of two inverters of A: with the fingers in the order
* B A A B, B and W must cross the strap of Y, which has one N and one P contact row
.subckt wall_crossing A B W Y VDD VSS
XN0 W B VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP0 W B VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN1 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN2 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP2 Y A VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XN3 W B VSS VSS sg13_lv_nmos w=0.56u l=0.13u
XP3 W B VDD VDD sg13_lv_pmos w=0.56u l=0.13u
.ends
