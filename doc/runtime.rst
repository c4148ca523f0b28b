Runtime
=======

.ci/run prints the time of each step. The tables keep the figures of the last CI runs
that were read, so that you can see where the 60 minute budget goes.

CI run of commit 1abec9d in a clean clone with an empty HOME, on 8 cores, with the four
central cells, three Liberty corners and the demonstrator block. Two helpers' ngspice runs
shared the machine during this run, so the figures are on the high side:

=====================  ========  ===================================================
Step                   Time (s)  What it runs
=====================  ========  ===================================================
system packages        0         checks make and patch, installs what is missing
make -k                454       .venv, layouts, LEF, ring check, Liberty, Verilog,
                                 the block
  typ_1p20V_25C        95        characterisation of the four cells
  slow_1p08V_125C      114       characterisation of the four cells
  fast_1p32V_m40C      113       characterisation of the four cells
  block flow           112       ORFS from Verilog to the final GDS
make test              74        pytest (261 passed, 1 listed miss), ring check,
                                 signoff run (SIGNOFF PASS of its own checks)
total                  528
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
one-worker run: about 10 minutes a corner), which puts a CI run at about 40 minutes.
