* made-up XOR whose output swings between 25% and 75% of the rail
.subckt sg13g2_buf_2 X A VDD VSS
ebuf X VSS A VSS 1
.ends sg13g2_buf_2

.subckt toggle_stuck A B X VDD VSS
bx X VSS v = 0.3 + 0.5 * abs(v(A) - v(B))
.ends toggle_stuck
