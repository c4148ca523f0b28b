XOR topology study
==================

The study compares the XOR topologies of the library on SG13G2. Every 8T XOR-XNOR cell
is recovered from "Implementation of a High Performance XOR-XNOR Circuit" (sections II
and III), and the paper argues its ranking from the gate load on each circuit's critical
path. This section recounts that load from the project's own netlists.

Ranking
-------

Every topology is drawn with the same rings and frame, extracted, and run in the same
benches with every input driven through a kit sg13g2_buf_2 and each output loaded by four
copies of its own cell (FO4). The kit's sg13g2_xor2_1 runs in the same benches. The
toggle rate is the highest rate of a square wave on one input, with the other held at 0
or 1, at which every output still reaches 10% and 90% of the 1.2 V rail in the last two
of eight periods; the table gives the slowest of the four cases and outputs. The FO4
delay is the average of tPLH and tPHL from the buffer's input (X, then XN), and the
energy is drawn per input transition from the cell's own supply plus the extra energy
that the buffers draw because the cell is there. Regenerate the table with ``make study``
after a whole signoff run.

.. include:: ranking.rst

The published gains are context and not pass marks. On SG13G2 the kit's single-output
XOR2 is faster and smaller than every xorkit cell. Of the two central cells the section III
cell is the slower: its XN output follows X through an inverter, and X is passed from the
input pins, so the FO4 load of the pass paths falls on the inputs' buffers. Its rows in the
benches, from the signoff run of commit f93e141:

=========================  ======  =======  =======
Figure                     typ     slow     fast
=========================  ======  =======  =======
FO4 delay to X (ps)        226.0   347.5    156.2
FO4 delay to XN (ps)       619.3   974.0    411.6
Energy (fJ)                158.5   125.5    195.9
X high at 2 ns (% VDD)     99.90   96.82    99.999
XN low at 2 ns (% VDD)     0.001   0.031    0.0001
=========================  ======  =======  =======

The swing rows (each output low at most 10% and high at least 90% of VDD 2 ns after each
edge, in all four input states) are binding for every xorkit XOR at every corner and
pass. The section III cell's lowest high level at the slow corner is 96.82% of VDD, against
90.21% in the signoff run of commit f45d9f6 on the first frame. The low point comes from
the FO4 copies, which pull X towards their own B through P2 and N3 until their inverters
switch.

The transmission-gate XOR
-------------------------

xk_xor2tg_1 is the six-transistor XOR of "Investigation on Power, Delay and Area
optimization of XOR Gate" (section 2.4) in its textbook form, the first six devices of the
section III cell without its output inverter. In the signoff run of commit 51d16f7 it is
the smallest xorkit XOR (10 sites, 36.29 um2) and, of the xorkit cells, the fastest at FO4
(185 ps at the typical corner, 285 ps slow and 128 ps fast) with 53.7 fJ a transition, and
its output reaches the rails in every swing row (at least 99.97% high and at most 0.0003%
low 2 ns after an edge). Its toggle rate of 0.843 GHz is still under the kit's
sg13g2_xor2_1 (1.5 GHz), because X is passed from A and B, so the FO4 load falls on the
inputs' buffers. Its critical path, A > AN > X, is one stage shorter than those of the 8T
cells, which the table of gate load against extracted wiring below counts in the same way.

The predecessor cells
---------------------

The three circuits of section II are drawn on the second frame in the same way as the
section III cell, from their recovered netlists at the widths of those netlists, and run in
the same benches and runs as the others. Their figures from the signoff run of commit
e1d67f5:

==========================  =================  =================  =================
Figure (typ / slow / fast)  Kumar-Kumar        Kumar-Nath         Kim 2019
==========================  =================  =================  =================
Sites                       12                 13                 12
FO4 delay to X (ps)         229 / 375 / 143    536 / 851 / 360    333 / 521 / 203
FO4 delay to XN (ps)        544 / 3549 / 322   219 / 338 / 150    607 / none / 362
Energy (fJ)                 69.6 / 46.4 / 89.6 98.6 / 77.6 / 123  91.5 / 56.5 / 117
X high at 2 ns (% VDD)      60.3 / 55.1 / 65.6 100 / 100 / 100    99.96 / 99.84 / 99.98
X low at 2 ns (% VDD)       0.004 / 0.01 / 0   0 / 0 / 0          2.5 / 37.4 / 0.4
XN high at 2 ns (% VDD)     100 / 100 / 100    100 / 99.99 / 100  99.4 / 28.7 / 99.98
XN low at 2 ns (% VDD)      7.5 / 60.0 / 0.7   0 / 0.02 / 0       0 / 0 / 0
==========================  =================  =================  =================

The Kumar-Nath cell is the fastest of the four 8T circuits, with a toggle rate of 0.729 GHz
against 0.482 GHz for the section III cell, so on SG13G2 the ranking of the paper does not
hold for it. Its pass devices drive XN, and X is its inverter, so the slow output is X
rather than XN. The Kim 2019 cell misses the swing rows at the slow corner, because X falls
at AB = 11 through N3, whose gate F is passed high by N1 and N2 only to VDD less a
threshold. The Kumar-Kumar cell's X is a degraded high at AB = 01 at every corner, as the
recovered netlist predicts, so its toggle search finds no rate down to 0.1 GHz for X and
the table ranks it last. Its XN then falls through an N4 whose gate sees that degraded high,
which takes 3.5 ns at FO4 at the slow corner. The cells keep the widths of the recovered
netlists, and the misses stand in ``signoff/pending`` with their figures. The FO4 delay to
XN of the Kim 2019 cell is given at the typical and fast corners only, since at the slow
corner XN does not cross half the supply within the bench's 2 ns between edges.

Two frames
----------

The library was first drawn on a frame that mirrored one half into the other, so that each
half held an NMOS row under its VSS rail and a PMOS row under the VDD rail, every device
in a ring of its own, and the XOR cells routed each half on a Metal2 channel. The second
frame gives the lower half to every NMOS device of a cell in one ptap ring and the upper
half to every PMOS device in one ntap ring, joins NMOS and PMOS terminals over the VDD
rail on straight Metal2 straps, and routes each half on Metal1. The table puts the four
central cells of both frames side by side with the kit's sg13g2_xor2_1 from the same runs.
The wiring is the extracted capacitance on each node of the section III cell's critical
path, and the FO4 delay is taken from the driving buffer's input. ``make study`` writes it
from the figures that each run saved.

.. include:: frames.rst

The second frame replaces the first, because for both XOR cells it is smaller and its
worst toggle rate is not lower. xk_xorxnor2_kim22_1 takes 14 sites instead of 17, the
wiring on its inverted-A node falls from 7.30 to 3.37 fF, and its worst toggle rate rises
from 0.400 to 0.482 GHz. xk_xor2_1 takes 16 sites instead of 24 at the same device
widths, and its worst toggle rate rises from 0.935 to 1.33 GHz. Two earlier drawings of
xk_xor2_1 on the second frame stood its terminals on a grid of places one Metal2 pitch
apart and took 20 sites: with 1.15 um pull-up pairs it toggled at 0.879 GHz (the signoff
run of commit d0bdf42), and with the first frame's widths at 0.974 GHz (the CI run of
commit 6690828). The 16-site drawing runs every PMOS device on one diffusion whose series
nodes are contacted and joined, which carries less wiring and a lighter input load. The library carries the second frame
only. The first frame's figures come from the signoff run of commit f45d9f6 and are kept
in ``doc/frames/first.csv``.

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
in the Kumar-Nath cell, which a gate count leaves out.

Gate load against extracted wiring
----------------------------------

The layout of each XOR-XNOR cell adds wiring to every node on its critical path. The
table below puts the gate load of each node, counted from the schematic as above, beside
the capacitance of the capacitors on that node in the netlist that ``signoff extract``
writes (build/extracted/CELL.spice, Magic's wiring capacitance to every other net). The
figures come from the critical_path benches of the signoff run of commit e1d67f5 (the
section III cell's equal those of commit f93e141, since its layout has not changed), which run for each
cell::

    python -m xorkit.critical_path \
        --extracted build/extracted/xk_xorxnor2_kk14_1.spice \
        cells/xk_xorxnor2_kk14_1/xk_xorxnor2_kk14_1.spice

===================  ====  =====  =======  ===================
Cell                 Node  Gates  Gate fF  Extracted wiring fF
===================  ====  =====  =======  ===================
xk_xorxnor2_kim22_1  A     P1 N1  6.20     2.70
xk_xorxnor2_kim22_1  AN    N3     1.86     3.37
xk_xorxnor2_kim22_1  X     P4 N4  4.96     4.81
xk_xorxnor2_kk14_1   A     P1 N1  6.20     3.11
xk_xorxnor2_kk14_1   AN    P3 N3  8.06     2.93
xk_xorxnor2_kk14_1   X     P4 N4  4.96     2.91
xk_xorxnor2_kn17_1   A     P1 N1  8.06     2.52
xk_xorxnor2_kn17_1   AN    P3     3.10     2.69
xk_xorxnor2_kn17_1   XN    P4 N4  4.96     3.64
xk_xorxnor2_kim19_1  A     P1 N1  8.06     2.81
xk_xorxnor2_kim19_1  F     P3 N3  4.96     3.19
xk_xorxnor2_kim19_1  X     P4 N4  4.96     3.71
xk_xor2tg_1          A     P1 N1  6.20     1.91
xk_xor2tg_1          AN    N3     1.86     1.69
===================  ====  =====  =======  ===================

On AN of the section III cell the wiring still outweighs the gate, by 1.8 times, and on X it
about equals it. AN runs from N1's drain over a Metal2 strap to P1's drain and on a Metal1
track to N3's gate, and X joins diffusions and gates in both halves. The first frame's
Metal2 channel put 7.30 fF on AN and 8.90 fF on X. The three predecessor cells, drawn the
same way and one or two sites narrower, carry 2.5 to 3.7 fF of wiring on every node, so
on their second node (AN or F) the wiring is 0.36 to 0.87 times the gate load, against 1.8
times in the section III cell, whose AN has the least gate load. This comparison is
reported and not gated.

Area
----

Every xorkit cell is 7.56 um tall, two kit rows, and closes its devices in tap rings. The
table gives each cell's ``area_um2`` from the signoff run of commit f93e141 beside the
kit's sg13g2_xor2_1 and sg13g2_xnor2_1 (14.5152 um2 each, from the kit's LEF) and their
sum, which gives the same two outputs as xk_xorxnor2_kim22_1. The last column is the share
of the cell that the tap rings take together with their clearances, that is the tap Activ
with its holes filled, less the bounding box of each device stack, over the cell area. It
was made with ``python -m xorkit.area xk_fill_1 xk_inv_4 xk_xorxnor2_kim22_1 xk_xor2_1``.

==============================  ==========  ======================  ====================
Cell                            Area (um2)  Against the kit's pair  Rings and clearances
==============================  ==========  ======================  ====================
xk_fill_1                       3.6288      0.12                    8%
xk_inv_4                        32.6592     1.12                    47%
xk_xorxnor2_kim22_1             50.8032     1.75                    51%
xk_xor2_1                       58.0608     2.00                    43%
sg13g2_xor2_1                   14.5152     0.50                    none
sg13g2_xnor2_1                  14.5152     0.50                    none
sg13g2_xor2_1 + sg13g2_xnor2_1  29.0304     1.00                    none
==============================  ==========  ======================  ====================

In the second frame one ring encloses every device of a half, so the ring share counts the
room between the devices and the ring, and the open stretches of the window where the
cells run their Metal1 tracks, which is why it is higher than the first frame's 32% and 34%
for the XOR cells while the cells are smaller.

Demonstrator block
------------------

block/prbs_parity holds a PRBS7 generator (x^7 + x^6 + 1) of seven sg13g2_dfrbp_1 with
XNOR feedback from an xk_xorxnor2_kim22_1, and two 8-input parity trees, one of
xk_xorxnor2_kim22_1 and one of xk_xor2_1, each registered by an sg13g2_dfrbp_1 and driven
out through an xk_inv_4. ORFS places and routes it on the ihp-sg13g2 platform with
XorkitDoubleSite rows. The die is 141.12 by 151.2 um and the core 100.8 by 105.84 um at
17% utilisation. The routed block has 22 xorkit instances (8 xk_xorxnor2_kim22_1, 7
xk_xor2_1, 3 xk_inv_4, 4 xk_fill_1) and 15 kit logic cells (9 sg13g2_dfrbp_1, 3
sg13g2_buf_4 and one sg13g2_inv_1 in the clock tree, 2 sg13g2_buf_1 added by the flow).

At the slow corner (the kit's and xorkit's slow_1p08V_125C Liberty, the flow's
6_final.spef) the worst setup slack is +1.986 ns at a 4.0 ns clock. That figure comes from
``make block-sta`` on the block run of commit f93e141 (2026-12-20, 6 cores); it is
reported and not gated. At ss, 1.08 V and -40 C the xk_xorxnor2_kk14_1 and
xk_xorxnor2_kim19_1 trees register wrong parity at the 4.0 ns clock. The slow corner's STA
does not bound them. The Liberty does not yet carry the effects of
design review rows X4 and X5, so the slack of the pass-transistor tree is optimistic.
