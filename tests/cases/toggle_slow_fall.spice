* made-up XOR with a strong pull-up and a weak pull-down
* From the DC start (X low) the first rise reaches the rail at any rate, but the
* 1 ns fall reaches 10% of VDD only below 1 / (2 ln 10 ns), 0.2171 GHz.
.subckt sg13g2_buf_2 X A VDD VSS
ebuf X VSS A VSS 1
.ends sg13g2_buf_2

.subckt toggle_slow_fall A B X VDD VSS
bxor d VSS v = abs(v(A) - v(B))
sup VDD X d VSS up
sdown X VSS VSS d down
cx X VSS 10f
.model up sw vt=0.6 vh=0 ron=1k roff=1e12
.model down sw vt=-0.6 vh=0 ron=100k roff=1e12
.ends toggle_slow_fall
