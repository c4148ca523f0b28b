* Pull-up of X through a bridge of PMOS devices
.subckt switch_bridge A X VDD VSS
XP1 X A M1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP2 M1 A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XP3 X A M2 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XP4 M2 A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP5 M1 A M2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN1 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends switch_bridge
