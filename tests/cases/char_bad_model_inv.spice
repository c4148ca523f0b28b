* xk_inv_4 whose devices name a model that the kit does not have
.subckt xk_inv_4 A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos_x w=5.44u l=0.13u ng=8
XN1 Y A VSS VSS sg13_lv_nmos_x w=3.1u l=0.13u ng=10
.ends xk_inv_4
