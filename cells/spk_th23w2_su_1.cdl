* spk_th23w2_su_1 Sutherland static TH23w2 (threshold 2, weights A=2, B=1, C=1), X1

.SUBCKT spk_th23w2_su_1 A B C Q VDD VSS
*.PININFO A:I B:I C:I Q:O VDD:B VSS:B

* output inverter
MN0 Q QB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP0 Q QB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1

* set network, A high or B and C high: A + BC
MN1 QB A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN2 QB B set1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN3 set1 C VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1

* reset network, A, B and C low
MP1 QB A reset1 VDD sg13_lv_pmos w=1.00u l=130.00n ng=1
MP2 reset1 B reset2 VDD sg13_lv_pmos w=1.00u l=130.00n ng=1
MP3 reset2 C VDD VDD sg13_lv_pmos w=1.00u l=130.00n ng=1

* keeper pull-down, gated by HOLD1 (A, B or C high), the complement of reset
MN4 QB Q keep_n VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN5 keep_n A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN6 keep_n B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN7 keep_n C VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* keeper pull-up, gated by HOLD0 (A low, and B or C low), the complement of set
MP4 QB Q keep_p VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP5 keep_p A hold0 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP6 hold0 B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP7 hold0 C VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
.ENDS spk_th23w2_su_1
