XOR topology study
==================

The study compares the XOR topologies of the library on SG13G2. Every 8T XOR-XNOR cell
is recovered from "Implementation of a High Performance XOR-XNOR Circuit" (sections II
and III), and the paper argues its ranking from the gate load on each circuit's critical
path. This section recounts that load from the project's own netlists.

Gate load on the critical path
------------------------------

The critical path of each cell is the longest chain of gate stages from an input pin to
an output pin. In all four cells it starts at A, passes the input inverter (the first
stage in the 2019 Kim circuit), then the pass stage to the first output, and ends after
the output inverter at the second output. A path from B is one stage shorter.

Two counts are given for each path. The internal count takes every gate that hangs on a
node between the input and the last output. The count with the first stage also takes
the gates of the path's first stage on pin A (P1 and N1 in every cell). A pass device
that A drives elsewhere, such as P3 of the section III cell, is left out of both. The
capacitance in fF is the oxide capacitance over the drawn gate area of each device, with
15.41 fF/um2 for sg13_lv_nmos and 17.53 fF/um2 for sg13_lv_pmos from toxo and epsroxo of
the kit's model cards at mos_tt. Overlap and fringe capacitance are not included.

You can rebuild the table from the schematics with this command, which prints it
exactly as below::

    python -m xorkit.critical_path \
        cells/xk_xorxnor2_kim22_1/xk_xorxnor2_kim22_1.spice \
        cells/xk_xorxnor2_kk14_1/xk_xorxnor2_kk14_1.spice \
        cells/xk_xorxnor2_kn17_1/xk_xorxnor2_kn17_1.spice \
        cells/xk_xorxnor2_kim19_1/xk_xorxnor2_kim19_1.spice

===================  ===============  =======================  =========  ===========  ===========  ================  ===================  =========
Cell                 Path             Gates on internal nodes  Internal   Internal fF  First stage  With first stage  With first stage fF  Table 1
===================  ===============  =======================  =========  ===========  ===========  ================  ===================  =========
xk_xorxnor2_kim22_1  A > AN > X > XN  AN (N3), X (P4 N4)       1Cgp+2Cgn  6.83         P1, N1       2Cgp+3Cgn         13.03                2Cgp+3Cgn
xk_xorxnor2_kk14_1   A > AN > X > XN  AN (P3 N3), X (P4 N4)    2Cgp+2Cgn  13.02        P1, N1       3Cgp+3Cgn         19.23                3Cgp+2Cgn
xk_xorxnor2_kn17_1   A > AN > XN > X  AN (P3), XN (P4 N4)      2Cgp+1Cgn  8.06         P1, N1       3Cgp+2Cgn         16.12                3Cgp+2Cgn
xk_xorxnor2_kim19_1  A > F > X > XN   F (P3 N3), X (P4 N4)     2Cgp+2Cgn  9.92         P1, N1       3Cgp+3Cgn         17.98                3Cgp+3Cgn
===================  ===============  =======================  =========  ===========  ===========  ================  ===================  =========

The paper's Table 1 matches the count with the first stage for the section III cell, the
Kumar-Nath cell and the 2019 Kim cell. For the Kumar-Kumar cell the netlist carries one
Cgn more than Table 1, because N3 has its gate on AN. The text of section 2.1 fixes that
gate, since N3 is on at AB = 00 and 01 and nothing else in the circuit is high in both
cases. In fF the section III cell carries the smallest load (13.03 fF against 16.12 to
19.23 fF), which agrees with the paper's ranking. The figures depend on the drawn widths,
so a cell sized up for X1 drive, such as the 1.55 um N1 of the section III cell, shifts
them. Note that AN also carries the diffusion of N2 in the section III cell and of P2
in the Kumar-Nath cell, which a gate count leaves out. The extracted node capacitance
comes with the critical_path bench, which is still on the pending list.
