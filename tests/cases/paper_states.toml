# On/off states listed in "Implementation of a High Performance XOR-XNOR Circuit"
#
# Labelled by reading each case of sections II and III of the paper, for
# AB = 00, 01, 10 and 11. A device appears under a vector only where the text
# names it as turned on or turned off for that vector. A node level appears
# only where the text states it. "Perfect" and "complete" are read as a strong
# level, "poor high" as a degraded 1, and a level with no such word is checked
# for its value alone. AN is the netlists' name for the output of the input
# inverter on A, and F for the first-stage output of the 2019 Kim circuit.

[kim22]
cell = "xk_xorxnor2_kim22_1"
section = "III, proposed circuit"

[kim22.devices]
"AB=00" = { on = ["P2", "P3", "N3"], off = ["N2"] }
"AB=01" = { on = ["P3", "N2", "N3"], off = ["P2"] }
"AB=10" = { on = ["P2"], off = ["P3", "N2", "N3"] }
"AB=11" = { on = ["N2"], off = ["P2", "P3", "N3"] }

[kim22.nodes]
"AB=00" = { AN = "1", X = "0 strong", XN = "1 strong" }
"AB=01" = { AN = "1", X = "1 strong", XN = "0 strong" }
"AB=10" = { AN = "0", X = "1 strong", XN = "0 strong" }
"AB=11" = { AN = "0", X = "0 strong", XN = "1 strong" }

[kk14]
cell = "xk_xorxnor2_kk14_1"
section = "2.1, Kumar and Kumar"

[kk14.devices]
"AB=00" = { on = ["P1", "P2", "N3"], off = [] }
"AB=01" = { on = ["P1", "N2", "N3"], off = ["P2", "P3", "N1"] }
"AB=10" = { on = ["P2", "P3", "N1"], off = [] }
"AB=11" = { on = ["P3", "N1", "N2"], off = [] }

[kk14.nodes]
"AB=00" = { X = "0" }
"AB=01" = { X = "1" }
"AB=10" = { X = "1" }
"AB=11" = { X = "0" }

[kn17]
cell = "xk_xorxnor2_kn17_1"
section = "2.2, Kumar and Nath"

[kn17.devices]
"AB=00" = { on = ["P1", "P2"], off = [] }
"AB=01" = { on = ["P1", "N2"], off = [] }
"AB=10" = { on = ["P2", "P3", "N1", "N3"], off = [] }
"AB=11" = { on = ["P3", "N1", "N2", "N3"], off = [] }

[kn17.nodes]
"AB=00" = { XN = "1" }
"AB=01" = { XN = "0" }
"AB=10" = { XN = "0" }
"AB=11" = { XN = "1" }

[kim19]
cell = "xk_xorxnor2_kim19_1"
section = "2.3, Kim 2019"

[kim19.devices]
"AB=00" = { on = [], off = [] }
"AB=01" = { on = [], off = [] }
"AB=10" = { on = [], off = [] }
"AB=11" = { on = ["N1", "N2"], off = [] }

[kim19.nodes]
"AB=00" = { F = "strong", X = "strong", XN = "strong" }
"AB=01" = { F = "strong", X = "strong", XN = "strong" }
"AB=10" = { F = "strong", X = "strong", XN = "strong" }
"AB=11" = { F = "1 degraded", X = "strong", XN = "strong" }
