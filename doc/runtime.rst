Runtime
=======

.ci/run prints the time of each step. The tables keep the figures of the last CI runs
that were read, so that you can see where the 60 minute budget goes.

CI run of commit afa95d6 in a clean clone with an empty HOME, on 8 cores, with the four
central cells, three Liberty corners, the demonstrator block and the study benches, on a
machine with nothing else running:

=====================  ========  ===================================================
Step                   Time (s)  What it runs
=====================  ========  ===================================================
system packages        0         checks make and patch, installs what is missing
make -k                392       .venv, layouts, LEF, ring check, Liberty, Verilog,
                                 datasheets, the block
  typ_1p20V_25C        95        characterisation of the four cells
  slow_1p08V_125C      101       characterisation of the four cells
  fast_1p32V_m40C      102       characterisation of the four cells
  block flow           69        ORFS from Verilog to the final GDS
make test              203       pytest (300 passed, 1 listed miss), ring check,
                                 signoff run (SIGNOFF PASS of its own checks), of
                                 which spec with the benches 138 s and arcs 87 s
total                  595
=====================  ========  ===================================================

Characterisation per cell, from the characteriser's own log of the typical corner on
8 workers (86.7 s wall for the four cells, run at 23:58 on 2026-12-19):

===================  ===============  =====  ===============
Cell                 Extraction (s)   Decks  ngspice (s, sum)
===================  ===============  =====  ===============
xk_fill_1            1.5              1      0.3
xk_inv_4             1.7              2      23.7
xk_xorxnor2_kim22_1  1.7              9      251.1
xk_xor2_1            1.8              5      208.6
===================  ===============  =====  ===============

With one worker the typical corner took 586 s for the four cells and gave a Liberty equal
byte for byte to the one from 8 workers.

On 2 cores characterisation takes about four times as long as on 8 (an estimate from the
one-worker run: about 10 minutes a corner), and the toggle bench took 4 min 48 s on 2
cores in its own trial, which puts a CI run at about 45 minutes. That estimate was not
measured as a whole.
