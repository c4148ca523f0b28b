* Pass devices for the switch-level model
.subckt switch_pass A B Y Z W VDD VSS
* NMOS pass of A, continued over two lines
XN1 Y B A VSS
+ sg13_lv_nmos w=0.93u l=0.13u ng=3
* PMOS pass of A
XP1 Z B A VDD sg13_lv_pmos w=1.36u l=0.13u ng=2
* PMOS always on, fed from Y
XP2 W VSS Y VDD sg13_lv_pmos w=1.36u l=0.13u ng=2
.ends switch_pass
