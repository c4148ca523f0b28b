* made-up XOR with no input buffer beside it
.subckt toggle_no_buffer A B X VDD VSS
bx X VSS v = abs(v(A) - v(B))
.ends toggle_no_buffer
