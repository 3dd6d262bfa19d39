* spk_th22_dangle_1, an AND whose net spare reaches only a gate
.subckt spk_th22_dangle_1 A B Q VDD VSS
X0 qb A mid VSS sg13_lv_nmos w=0.42u l=0.13u
X1 mid B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X2 qb A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
X3 qb B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
X4 Q qb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X5 Q qb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
X6 qb spare VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends spk_th22_dangle_1
