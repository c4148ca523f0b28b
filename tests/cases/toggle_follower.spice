* made-up driver and XOR that follow their inputs at once
.subckt sg13g2_buf_2 X A VDD VSS
ebuf X VSS A VSS 1
.ends sg13g2_buf_2

.subckt toggle_follower A B X VDD VSS
bx X VSS v = abs(v(A) - v(B))
.ends toggle_follower
