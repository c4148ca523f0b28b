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
the CI run of commit b861ebd on 2026-12-20, with the four central cells on the second frame,
three Liberty corners, the demonstrator block and the study benches.

=====================  ========  ===================================================
Step                   Time (s)  What it runs
=====================  ========  ===================================================
system packages        0         checks make, patch and Icarus, installs what is missing
make -k                740       .venv, layouts, LEF, ring check, Liberty, Verilog,
                                 datasheets, the block
  typ_1p20V_25C        181.5     characterisation of the four cells on 2 workers
  slow_1p08V_125C      203.3     characterisation of the four cells on 2 workers
  fast_1p32V_m40C      186.0     characterisation of the four cells on 2 workers
  block flow           136       ORFS from Verilog to the final GDS
make test              500       pytest (491 passed, 1 listed miss), ring check,
                                 signoff run, of which arcs 401 s and spec with the
                                 benches 409 s, side by side
total                  1240
=====================  ========  ===================================================

The run takes 20 min 40 s and stays within the 60 minute limit with 39 minutes to spare.
Two earlier two-core runs of this change took 1243 s (commit a5abd80, whose characteriser
still started eight workers on the two cores) and 1104 s (commit 6690828, with a 20-site
xk_xor2_1).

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

From the characteriser's own log of the two-core run of commit b861ebd, where each figure
is the sum of the wall time of that cell's ngspice processes:

===================  ==============  =====  ===============  ================  ================
Cell                 Extraction (s)  Decks  typ ngspice (s)  slow ngspice (s)  fast ngspice (s)
===================  ==============  =====  ===============  ================  ================
xk_fill_1            1.6             1      0.2              0.3               0.3
xk_inv_4             1.9             2      13.5             15.1              14.8
xk_xorxnor2_kim22_1  1.6             9      166.7            189.8             165.0
xk_xor2_1            2.4             5      167.4            179.5             167.2
===================  ==============  =====  ===============  ================  ================

Characterisation takes 571 s of the 1240 s. The six cells still to come would add about
that much again at today's cost per arc, so the cost of a characterised arc must come
down before they go in.
