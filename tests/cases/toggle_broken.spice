* made-up XOR whose switch names a model that no file defines
.subckt sg13g2_buf_2 X A VDD VSS
ebuf X VSS A VSS 1
.ends sg13g2_buf_2

.subckt toggle_broken A B X VDD VSS
bxor d VSS v = abs(v(A) - v(B))
sup VDD X d VSS nosuchmodel
rdown X VSS 10k
.ends toggle_broken
