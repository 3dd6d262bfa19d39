* spk_th22_su_1 Sutherland static TH22 (C-element), X1

.SUBCKT spk_th22_su_1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B

* output inverter
MN0 Q QB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP0 Q QB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1

* set network, A and B high
MN1 set1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN2 QB A set1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1

* reset network, A and B low
MP1 reset1 B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP2 QB A reset1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1

* keeper pull-down, gated by HOLD1 (A or B high)
MN3 QB Q keep_n VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN4 keep_n A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN5 keep_n B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* keeper pull-up, gated by HOLD0 (A or B low)
MP3 QB Q keep_p VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP4 keep_p A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP5 keep_p B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
.ENDS spk_th22_su_1
