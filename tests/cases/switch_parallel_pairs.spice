* Pull-up of X by two series pairs in parallel, one of them wider
.subckt switch_parallel_pairs A X VDD VSS
XP1 M1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 X A M1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 M2 A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1
XP4 X A M2 VDD sg13_lv_pmos w=2.24u l=0.13u ng=1
XN1 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends switch_parallel_pairs
