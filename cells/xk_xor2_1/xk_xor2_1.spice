* Static CMOS XOR2, 12 devices
.subckt xk_xor2_1 A B X VDD VSS
* input inverters
XP1 AN A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN1 AN A VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XP2 BN B VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN2 BN B VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
* pull-up for A and not B
XP3 UP1 AN VDD VDD sg13_lv_pmos w=2.72u l=0.13u ng=2
XP4 X B UP1 VDD sg13_lv_pmos w=2.72u l=0.13u ng=2
* pull-up for B and not A
XP5 UP2 A VDD VDD sg13_lv_pmos w=2.72u l=0.13u ng=2
XP6 X BN UP2 VDD sg13_lv_pmos w=2.72u l=0.13u ng=2
* pull-down for A and B
XN3 X A DN1 VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
XN4 DN1 B VSS VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
* pull-down for neither
XN5 X AN DN2 VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
XN6 DN2 BN VSS VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
.ends xk_xor2_1
