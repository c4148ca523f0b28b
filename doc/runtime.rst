Runtime
=======

.ci/run prints the time of each step. The table keeps the figures of the last CI run
that was read, so that you can see where the 60 minute budget goes.

CI run of commit 06139d5 in a clean clone with an empty HOME, on 8 cores, with the four
central cells (xk_fill_1, xk_inv_4, xk_xorxnor2_kim22_1, xk_xor2_1) and no Liberty yet:

=================  ===========  =====================================================
Step               Time (s)     What it runs
=================  ===========  =====================================================
system packages    0            checks make and patch, installs what is missing
make -k            20           .venv from the registry, layouts, LEF, ring check
make test          27           pytest (219 passed, 1 listed miss), ring check,
                                signoff run (SIGNOFF OPEN)
total              47
=================  ===========  =====================================================

Characterisation, the study benches and the demonstrator block are not built yet, so
their estimates (9, 20 and 5 minutes on 2 cores) are not measured here.
