* Inverter whose supply is no port
.subckt switch_no_supply A Y VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=2
XN1 Y A VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=3
.ends switch_no_supply
