* spk_th33_su_1 Sutherland static TH33 (3-input C-element), X1

.SUBCKT spk_th33_su_1 A B C Q VDD VSS
*.PININFO A:I B:I C:I Q:O VDD:B VSS:B

* output inverter
MN0 Q QB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP0 Q QB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1

* set network, A, C and B high
MN1 QB A set1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN2 set1 C set2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN3 set2 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1

* reset network, A, C and B low
MP1 reset1 A VDD VDD sg13_lv_pmos w=1.00u l=130.00n ng=1
MP2 reset2 C reset1 VDD sg13_lv_pmos w=1.00u l=130.00n ng=1
MP3 QB B reset2 VDD sg13_lv_pmos w=1.00u l=130.00n ng=1

* keeper pull-down, gated by HOLD1 (A, B or C high), the complement of reset
MN4 QB Q keep_n VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN5 keep_n A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN6 keep_n B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN7 keep_n C VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* keeper pull-up, gated by HOLD0 (A, B or C low), the complement of set
MP4 QB Q keep_p VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP5 keep_p A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP6 keep_p B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP7 keep_p C VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
.ENDS spk_th33_su_1
