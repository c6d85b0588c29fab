* NAND with series NMOS of unequal width, for diffusion shared between unequal fingers
.subckt unequal_series A B Y VDD VSS
XN0 mid A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XN1 Y B mid VSS sg13_lv_nmos w=0.56u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ends
