* inverter folded into two fingers of each device
.subckt two_finger_inverter A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=2.0u l=0.13u
.ends
