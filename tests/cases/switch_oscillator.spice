* Inverter closed on itself
.subckt switch_oscillator A Y VDD VSS
XP1 Y Y VDD VDD sg13_lv_pmos w=1.36u l=0.13u ng=2
XN1 Y Y VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=3
* always-on pass that gives Y its first value
XN2 Y VDD A VSS sg13_lv_nmos w=0.31u l=0.13u ng=1
.ends switch_oscillator
