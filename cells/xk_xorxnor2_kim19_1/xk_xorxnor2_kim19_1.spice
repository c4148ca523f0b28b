* XOR-XNOR, Kim 2019
.subckt xk_xorxnor2_kim19_1 A B X XN VDD VSS
* first stage
XP1 MP A VDD VDD sg13_lv_pmos w=2.72u l=0.13u ng=2
XP2 F B MP VDD sg13_lv_pmos w=2.72u l=0.13u ng=2
XN1 F A B VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
XN2 F B A VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
* XOR inverter
XP3 X F VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN3 X F VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
* XNOR inverter
XP4 XN X VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN4 XN X VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
.ends xk_xorxnor2_kim19_1
