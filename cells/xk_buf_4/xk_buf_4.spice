* xk_buf_4 schematic
.subckt xk_buf_4 A X VDD VSS
* first stage
XP1 AN A VDD VDD sg13_lv_pmos w=1.525u l=0.13u ng=1
XN1 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* output stage
XP2 X AN VDD VDD sg13_lv_pmos w=4.575u l=0.13u ng=3
XN2 X AN VSS VSS sg13_lv_nmos w=3.02u l=0.13u ng=2
.ends xk_buf_4
