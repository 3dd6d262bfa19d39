* Node x with 2 fF and one n diffusion
cx x 0 2f
xn x vss vss vss sg13_lv_nmos w=0.15u l=0.13u
