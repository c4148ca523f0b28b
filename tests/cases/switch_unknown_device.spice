* Inverter with a device from no kit
.subckt switch_unknown_device A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=2
XN1 Y A VSS VSS nokit_nmos w=0.93u l=0.13u ng=3
.ends switch_unknown_device
