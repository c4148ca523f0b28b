* xk_fill_1 schematic
.subckt xk_fill_1 VDD VSS
.ends xk_fill_1
