* small inverter for generator tests
.subckt tiny_inverter A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ends
