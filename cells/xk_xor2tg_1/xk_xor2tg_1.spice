* Transmission-gate XOR2, 6 devices
.subckt xk_xor2tg_1 A B X VDD VSS
* inverter on A
XP1 AN A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN1 AN A VSS VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
* inverter on B supplied by A and AN
XP2 X B A VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN2 X B AN VSS sg13_lv_nmos w=1.55u l=0.13u ng=1
* transmission gate passing B
XP3 X A B VDD sg13_lv_pmos w=1.36u l=0.13u ng=1
XN3 X AN B VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
.ends xk_xor2tg_1
