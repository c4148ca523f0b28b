Runtime
=======

.ci/run prints the time of each step. The tables keep the figures of the CI runs that were
read, so that you can see where the 60 minute budget goes. Every run below was made in a
clean clone with an empty HOME (``CI=true HOME=$(mktemp -d) bash .ci/run``) and passed.
Since the predecessor cells came in, signoff ends with ``SIGNOFF OPEN``, because the arcs
and spec items that fail are rows of ``signoff/pending``.

Two cores
---------

The chip machine is specified with two cores. The run below was restricted to two of this
machine's eight cores with ``taskset -c 0,1`` (``nproc`` gives 2, and the characteriser and
the flow take that many workers), with no other run beside it. It is the CI run of commit
77ed084 on 2026-12-20, with nine cells (the four central cells, the three predecessor
XOR-XNOR cells, xk_xor2tg_1 and xk_buf_4), three Liberty corners, the demonstrator block
with six parity trees, the study benches and the dual-output and whole-path benches. It
ended with ``SIGNOFF OPEN``.

=====================  ========  ========  ==============================================
Step                   77ed084   6950eb7   What it runs
=====================  ========  ========  ==============================================
system packages        0         0         checks make, patch and Icarus, installs what
                                           is missing
make -k                816       534       .venv, layouts, LEF, ring check, Liberty,
                                           Verilog, datasheets, the block
  typ_1p20V_25C        163.8     129.3     characterisation of the nine cells on 2 workers
  slow_1p08V_125C      170.9     115.7     characterisation of the nine cells on 2 workers
  fast_1p32V_m40C      183.2     112.3     characterisation of the nine cells on 2 workers
  block flow           188       100       ORFS from Verilog to the final GDS
make test              1102      812       pytest (594 passed, 10 listed misses), ring
                                           check, signoff run
  pytest               138       73
  signoff arcs         844       646       side by side with spec
  signoff spec         838       644       with the benches
total                  1919      1346
=====================  ========  ========  ==============================================

The run of commit 77ed084 takes 31 min 59 s and stays within the 60 minute limit with
28 minutes to spare. Commit 77ed084 changes only documents and the datasheet notes, so
the two runs build and check the same cells, Liberty and block. Every step of it is 1.3 to
1.9 times slower than the same step of commit 6950eb7 in an earlier session, although a
six-core run shared the machine with that one, so the machine's own speed varies by that
much. Budget for the slower figure. The six-core run of commit 6950eb7 took 619 s. The two-core run of
commit ac2768a, with the same cells, took 1352 s; with seven cells that of commit 95122a5
took 1308 s, and with the four central cells that of commit 2846761 took 468 s and that of
commit b861ebd 1240 s, before the characteriser let the truncation error set its step.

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

From the characteriser's own log of the two-core run of commit 6950eb7, where each figure
is the sum of the wall time of that cell's ngspice processes, beside the typical figure of
the two-core run of commit b861ebd:

===================  =====  ===============  ================  ================  =================
Cell                 Decks  typ ngspice (s)  slow ngspice (s)  fast ngspice (s)  b861ebd typ (s)
===================  =====  ===============  ================  ================  =================
xk_fill_1            1      0.2              0.1               0.2               0.2
xk_inv_4             2      3.3              3.1               2.3               13.5
xk_xorxnor2_kim22_1  9      35.8             40.4              29.1              166.7
xk_xor2_1            5      35.3             32.7              31.0              167.4
xk_xorxnor2_kk14_1   9      49.8             46.9              44.0
xk_xorxnor2_kn17_1   9      46.0             38.4              43.6
xk_xorxnor2_kim19_1  9      50.7             41.1              46.3
xk_xor2tg_1          5      14.4             10.2              13.7
xk_buf_4             2      5.0              3.0               3.0
===================  =====  ===============  ================  ================  =================

The ngspice time of each of the two XOR cells of commit b861ebd fell by a factor of 4.6 to
5.7 at every corner (b861ebd: slow 189.8 and 179.5 s, fast 165.0 and 167.2 s), most of it
because the step now follows the truncation error. The XN decks of the dual-output cells
carry 23.4 fF on X (X on XN in xk_xorxnor2_kn17_1). Characterisation of the nine cells
takes 357 s of the 1346 s.
