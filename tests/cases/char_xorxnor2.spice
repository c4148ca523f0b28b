* static XOR with an inverted second output, a stand-in for the dual-rail cells
.subckt char_xorxnor2 A B X XN VDD VSS
XPA AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNA AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPB BN B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNB BN B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 P1 A VDD VDD sg13_lv_pmos w=2.24u l=0.13u
XP2 X BN P1 VDD sg13_lv_pmos w=2.24u l=0.13u
XP3 P3 AN VDD VDD sg13_lv_pmos w=2.24u l=0.13u
XP4 X B P3 VDD sg13_lv_pmos w=2.24u l=0.13u
XN1 X A N1 VSS sg13_lv_nmos w=1.48u l=0.13u
XN2 N1 B VSS VSS sg13_lv_nmos w=1.48u l=0.13u
XN3 X AN N3 VSS sg13_lv_nmos w=1.48u l=0.13u
XN4 N3 BN VSS VSS sg13_lv_nmos w=1.48u l=0.13u
XPX XN X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XNX XN X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends char_xorxnor2
