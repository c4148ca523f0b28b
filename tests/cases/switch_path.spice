* Inverter, NAND and inverter in a chain
.subckt switch_path A B X VDD VSS
* input inverter
XP1 M1 A VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=2
XN1 M1 A VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=3
* NAND of M1 and B
XP2 M2 M1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=2
XP3 M2 B VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=2
XN2 M2 M1 S VSS sg13_lv_nmos w=0.62u l=0.13u ng=2
XN3 S B VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=2
* MOS capacitor on M1
XP5 VDD M1 VDD VDD sg13_lv_pmos w=0.68u l=0.26u ng=1
* output inverter
XP4 X M2 VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=2
XN4 X M2 VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=3
.ends switch_path
