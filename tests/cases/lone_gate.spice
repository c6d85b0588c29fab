* an N gate alone in its column beside a wide P finger
.subckt lone_gate A G Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.19u l=0.13u
XN1 Y G VSS VSS sg13_lv_nmos w=0.35u l=0.13u
.ends
