* Inverter with a pull-up that never turns off
.subckt switch_short A Y VDD VSS
XP1 Y VSS VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=2
XN1 Y A VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=3
.ends switch_short
