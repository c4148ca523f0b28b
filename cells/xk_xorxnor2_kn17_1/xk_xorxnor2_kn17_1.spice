* XOR-XNOR, Kumar and Nath
.subckt xk_xorxnor2_kn17_1 A B X XN VDD VSS
* input inverter
XP1 AN A VDD VDD sg13_lv_pmos w=2.72u l=0.13u ng=2
XN1 AN A VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
* stage on B
XP2 XN B AN VDD sg13_lv_pmos w=2.72u l=0.13u ng=2
XN2 XN B A VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
* restoring pass pair
XP3 XN AN B VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN3 XN A B VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
* output inverter
XP4 X XN VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN4 X XN VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
.ends xk_xorxnor2_kn17_1
