* Inverter with a device line short of nodes
.subckt switch_garbled A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=2
* drain, gate and source only
XN1 Y A VSS sg13_lv_nmos w=0.93u l=0.13u ng=3
.ends switch_garbled
