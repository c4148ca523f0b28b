* Inverter with a width that is no number
.subckt switch_garbled_width A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=2
XN1 Y A VSS VSS sg13_lv_nmos
+ w=0.93q l=0.13u ng=3
.ends switch_garbled_width
