* spk_th22_su_st_1 Sutherland static TH22 (C-element) with a Schmitt-trigger output, X1

.SUBCKT spk_th22_su_st_1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B

* Schmitt-trigger output, series pairs
MN0 schmitt_n QB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN1 Q QB schmitt_n VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP0 schmitt_p QB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP1 Q QB schmitt_p VDD sg13_lv_pmos w=1.12u l=130.00n ng=1

* Schmitt-trigger feedback, Q high lifts schmitt_n and Q low lowers schmitt_p
MN2 schmitt_n Q VDD VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MP2 schmitt_p Q VSS VDD sg13_lv_pmos w=420.00n l=130.00n ng=1

* set network, A and B high
MN3 set1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN4 QB A set1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1

* reset network, A and B low
MP3 reset1 B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP4 QB A reset1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1

* keeper pull-down, gated by HOLD1 (A or B high)
MN5 QB Q keep_n VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN6 keep_n A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN7 keep_n B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* keeper pull-up, gated by HOLD0 (A or B low)
MP5 QB Q keep_p VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP6 keep_p A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP7 keep_p B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
.ENDS spk_th22_su_st_1
