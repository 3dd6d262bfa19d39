* Node x with 2 fF and one p diffusion
cx x 0 2f
xp x vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u
