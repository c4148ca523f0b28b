* xk_inv_4 schematic
.subckt xk_inv_4 A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=4.575u l=0.13u ng=3
XN1 Y A VSS VSS sg13_lv_nmos w=3.02u l=0.13u ng=2
.ends xk_inv_4
