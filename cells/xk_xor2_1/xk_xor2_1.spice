* Static CMOS XOR2, input inverters and a 4+4 core
.subckt xk_xor2_1 A B X VDD VSS
* input inverters
XP1 AN A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN1 AN A VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XP2 BN B VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN2 BN B VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
* pull-up for A and not B, two series pairs
XP4A UP1A B VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XP3A X AN UP1A VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XP4B UP1B B VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XP3B X AN UP1B VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
* pull-up for B and not A, two series pairs
XP6A UP2A BN VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XP5A X A UP2A VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XP6B UP2B BN VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XP5B X A UP2B VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
* pull-down for A and B
XN3 X A DN1 VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
XN4 DN1 B VSS VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
* pull-down for neither
XN5 X AN DN2 VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
XN6 DN2 BN VSS VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
.ends xk_xor2_1
