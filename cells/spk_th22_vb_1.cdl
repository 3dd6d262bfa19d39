* spk_th22_vb_1 van Berkel symmetric TH22 (C-element), X1

.SUBCKT spk_th22_vb_1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B

* output inverter
MN0 Q QB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP0 Q QB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1

* set network, A and B high: two stacks in parallel, A over B and B over A
MN1 QB A set_a VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN2 set_a B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN3 QB B set_b VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN4 set_b A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* hold1, Q high and A or B high: MN5 joins the stacks, so QB-A-set_a-Q-set_b-A-VSS and
* QB-B-set_b-Q-set_a-B-VSS pull QB low through one device of each stack
MN5 set_a Q set_b VSS sg13_lv_nmos w=420.00n l=130.00n ng=1

* reset network, A and B low: two stacks in parallel, A over B and B over A
MP1 QB A reset_a VDD sg13_lv_pmos w=560.00n l=130.00n ng=1
MP2 reset_a B VDD VDD sg13_lv_pmos w=560.00n l=130.00n ng=1
MP3 QB B reset_b VDD sg13_lv_pmos w=560.00n l=130.00n ng=1
MP4 reset_b A VDD VDD sg13_lv_pmos w=560.00n l=130.00n ng=1

* hold0, Q low and A or B low, through MP5 in the same way
MP5 reset_a Q reset_b VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
.ENDS spk_th22_vb_1
