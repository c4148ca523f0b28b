* xk_inv_4 cut off part way through, as a broken extraction leaves it
.subckt xk_inv_4 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=58.89999f pd=0.69u as=0.1054p ps=1.3u w=0.31u l=0.13u
X1 VDD A Y VDD sg13_lv_pm
