* NOR latch with the outer inputs next to the outputs, other sizes
.subckt draft_srlatch_inner R S QN Q VDD VSS
XP0 p1 Q VDD VDD sg13_lv_pmos w=0.98u l=0.13u
XP1 QN S p1 VDD sg13_lv_pmos w=0.98u l=0.13u
XN0 QN S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN1 QN Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP2 p0 QN VDD VDD sg13_lv_pmos w=0.98u l=0.13u
XP3 Q R p0 VDD sg13_lv_pmos w=0.98u l=0.13u
XN2 Q R VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN3 Q QN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
