* xk_inv_4 with its output held low, so that it never crosses 50%
.subckt xk_inv_4 A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=5.44u l=0.13u ng=8
XN1 Y A VSS VSS sg13_lv_nmos w=3.1u l=0.13u ng=10
Rhold Y VSS 100
.ends xk_inv_4
