* xk_inv_4 behind 45 kohm, which does not settle on 0.3 pF in the longest window
.subckt xk_inv_4 A Y VDD VSS
XP1 Z A VDD VDD sg13_lv_pmos w=5.44u l=0.13u ng=8
XN1 Z A VSS VSS sg13_lv_nmos w=3.1u l=0.13u ng=10
Rout Z Y 45k
.ends xk_inv_4
