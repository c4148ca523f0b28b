* XOR-XNOR, Kumar and Kumar
.subckt xk_xorxnor2_kk14_1 A B X XN VDD VSS
* input inverter
XP1 AN A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN1 AN A VSS VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
* series pull-up
XP2 MP B VDD VDD sg13_lv_pmos w=2.72u l=0.13u ng=2
XP3 X AN MP VDD sg13_lv_pmos w=2.72u l=0.13u ng=2
* pass devices
XN2 X B AN VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
XN3 X AN B VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
* output inverter
XP4 XN X VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN4 XN X VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
.ends xk_xorxnor2_kk14_1
