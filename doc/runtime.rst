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
the flow take that many workers), while other work ran on the remaining six cores. It is
the CI run of commit COMMIT2 on 2026-12-20, with the four central cells on the second frame,
three Liberty corners, the demonstrator block and the study benches.

=====================  ========  ===================================================
Step                   Time (s)  What it runs
=====================  ========  ===================================================
TABLE2
=====================  ========  ===================================================

The run stays within the 60 minute limit with MARGIN2 to spare.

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

From the characteriser's own log of the build of commit cb5bd2a on six cores, where each
figure is the sum of the wall time of that cell's ngspice processes:

===================  ==============  =====  ===============  ================  ================
Cell                 Extraction (s)  Decks  typ ngspice (s)  slow ngspice (s)  fast ngspice (s)
===================  ==============  =====  ===============  ================  ================
xk_fill_1            2.4             1      0.7              0.3               0.3
xk_inv_4             2.8             2      21.1             20.9              18.8
xk_xorxnor2_kim22_1  2.8             9      249.9            268.5             220.7
xk_xor2_1            2.6             5      195.8            200.3             167.9
===================  ==============  =====  ===============  ================  ================

On the first frame the typical corner took 251.1 s of ngspice for xk_xorxnor2_kim22_1 and
208.6 s for xk_xor2_1 (CI run of commit 1abec9d); the second frame's cells carry less
wiring, and their arcs cost about the same.
