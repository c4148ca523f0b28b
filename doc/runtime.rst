Runtime
=======

.ci/run prints the time of each step. The tables keep the figures of the CI runs that were
read, so that you can see where the 60 minute budget goes. Every run below was made in a
clean clone with an empty HOME (``CI=true HOME=$(mktemp -d) bash .ci/run``) and ended with
``SIGNOFF PASS``.

Two cores
---------

The chip machine is specified with two cores. The run below was restricted to two of this
machine's eight cores with ``taskset -c 0,1`` (``nproc`` gives 2, and the characteriser and
the flow take that many workers), while a six-core run of the same commit used the other
cores. It is the CI run of commit 2846761 on 2026-12-20, with the four central cells on the
second frame, three Liberty corners, the demonstrator block, the study benches and the
dual-output and whole-path benches. It ended with ``SIGNOFF OPEN``: nine XN points of
signoff's arcs check fail under a ``tool:`` row of ``signoff/pending``.

=====================  ========  ===================================================
Step                   Time (s)  What it runs
=====================  ========  ===================================================
system packages        0         checks make, patch and Icarus, installs what is missing
make -k                192       .venv, layouts, LEF, ring check, Liberty, Verilog,
                                 datasheets, the block
  typ_1p20V_25C        29.3      characterisation of the four cells on 2 workers
  slow_1p08V_125C      34.8      characterisation of the four cells on 2 workers
  fast_1p32V_m40C      34.3      characterisation of the four cells on 2 workers
  block flow           73        ORFS from Verilog to the final GDS
make test              276       pytest (559 passed, 8 listed misses), ring check,
                                 signoff run, of which arcs 206 s and spec with the
                                 benches 200 s, side by side
total                  468
=====================  ========  ===================================================

The run takes 7 min 48 s and stays within the 60 minute limit with 52 minutes to spare.
The same CI on two cores took 1240 s at commit b861ebd, before the characteriser let the
truncation error set its step (571 s of characterisation then), and 523 s at commit
017aaca. The six-core run of commit 2846761 took 259 s.

Six cores
---------

The CI run of commit 761c96d on 2026-12-20, restricted to six cores with
``taskset -c 2-7`` while the two-core run of commit a5abd80 used the other two:

=====================  ========  ===================================================
Step                   Time (s)  What it runs
=====================  ========  ===================================================
system packages        0         checks make, patch and Icarus, installs what is missing
make -k                392       .venv, layouts, LEF, ring check, Liberty, Verilog,
                                 datasheets, the block
  typ_1p20V_25C        94.7      characterisation of the four cells
  slow_1p08V_125C      96.7      characterisation of the four cells
  fast_1p32V_m40C      65.8      characterisation of the four cells
  block flow           95        ORFS from Verilog to the final GDS
make test              173       pytest (490 passed, 1 listed miss), ring check,
                                 signoff run
total                  564
=====================  ========  ===================================================

Characterisation per cell
-------------------------

From the characteriser's own log of the two-core run of commit 2846761, where each figure
is the sum of the wall time of that cell's ngspice processes, beside the same figures of
the two-core run of commit b861ebd:

===================  =====  ===============  ================  ================  =================
Cell                 Decks  typ ngspice (s)  slow ngspice (s)  fast ngspice (s)  b861ebd typ (s)
===================  =====  ===============  ================  ================  =================
xk_fill_1            1      0.2              0.1               0.1               0.2
xk_inv_4             2      2.4              3.2               2.4               13.5
xk_xorxnor2_kim22_1  9      27.0             28.0              30.8              166.7
xk_xor2_1            5      23.9             27.8              26.0              167.4
===================  =====  ===============  ================  ================  =================

Extraction took 1.0 to 1.5 s a cell. The ngspice time of each XOR cell fell by a factor of
5.4 to 7.0 at every corner (b861ebd: slow 189.8 and 179.5 s, fast 165.0 and 167.2 s), most
of it because the step now follows the truncation error. The XN decks of
xk_xorxnor2_kim22_1 carry 23.4 fF on X and its X decks 1 fF on XN, which costs little.
Characterisation now takes 98 s of the 468 s.
