Design review
=============

This table keeps the faults found in reviews of the xorkit plan and in the project's own
runs, with the fix and the test or run that covers each. The first review of the plan
gave R1 to R15. Rows that name a step not built yet have a row of their own in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The first frame budget (NMOS Activ 0.36 to 1.00 um, ptap leg 1.21 to 1.51 um, PMOS
       2.50 to 3.42 um, side legs 0.11 um in) broke Gat.d, pSD.i, pSD.j and pSD.a alone,
       and pSD.b beside sg13g2_inv_1 and sg13g2_dfrbp_1, because pSD.c1 had been used
       where pSD.c, pSD.i and pSD.j govern and the gate end cap had no room.
     - serious
     - The frame of the rule table: NMOS Activ 0.48 to 0.79 um, ptap top leg 1.12 to
       1.42 um, PMOS 2.62 to 3.30 um, side legs 0.19 um in, no pSD at the side edges, gate
       contacts inside the rings.
     - signoff drc and abutment on every cell, with sg13g2_fill_1, sg13g2_fill_2,
       sg13g2_dfrbp_1 and sg13g2_buf_2 in library.abuts: in the CI run of commit 06139d5
       (doc/runtime.rst) drc passed 4 of 4 cells and abutment was clean for xk_fill_1,
       xk_inv_4, xk_xorxnor2_kim22_1 and xk_xor2_1 with those kit cells; the routed block
       once it is built.
   * - R2
     - Four fingers each way gave an X4 inverter only 1.5 to 2.2 um NMOS and 2.6 to
       3.4 um PMOS, and the 8T cell's series XOR pull-down was slower than sg13g2_inv_1.
     - serious
     - Drive is defined by path strength; finger counts are derived from the rule table;
       series devices are sized up or the weaker drive is stated.
     - tests/test_cells.py checks xk_inv_4's derived fingers (10 NMOS, 3.10 um; 8 PMOS,
       5.44 um) against X4 and its schematic; tests/test_drive.py compares the output
       resistance of every central output in the slow Liberty with sg13g2_inv_1 (X1) or
       sg13g2_inv_4 (X4), and all pass.
   * - R3
     - The block used ADDITIONAL_LIBS, which the ihp-sg13g2 platform never adds to its
       Liberty list, so synthesis stopped at the first xorkit cell.
     - serious
     - ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS.
     - The block's synthesis in make: all 22 xorkit instances survive into the routed
       netlist of block/prbs_parity.
   * - R4
     - filler_placement places no double-height filler, and synthesis removes cells with
       no output, so a block could not use every row cell.
     - serious
     - xk_fill_1 and xk_decap_4 instantiated with (* keep *) and set_dont_touch; kit fill
       cells only in FILL_CELLS.
     - signoff routed on block/prbs_parity: every row cell used as drawn, 482 devices
       match in LVS.
   * - R5
     - sg13g2_dfrbp_1 resets to 0 and XOR feedback of zeros stays zero, so the PRBS7
       never ran.
     - serious
     - XNOR feedback from XN, whose lock-up state (all ones) reset never loads.
     - tests/test_block.py runs block/prbs_parity/tb_prbs_parity.v on the routed netlist:
       127 distinct states, period 127.
   * - R6
     - FO4 energy depended on the unstated side-input state of the load copies, and the
       integral of v times i at a pin missed the driver's own losses.
     - serious
     - Drivers on their own supply; the cell's energy is its VDD energy plus the drivers'
       extra energy; loads at their heaviest state, both states reported; VDD times the
       rising-edge input charge as a second method.
     - benches/fo4.sp runs this way; its second method prints VDD times the charge drawn
       through each input (see X12 for pass-transistor cells).
   * - R7
     - A shaping copy of the cell fed a 99 ps edge where a real driver gave 869 ps, so
       the ranking rested on the driver.
     - serious
     - Every input driven by one kit sg13g2_buf_2; delay reported from the pin and from
       the buffer's input.
     - benches/fo4.sp and benches/swing.sp drive every input through sg13g2_buf_2 and
       report delays from the pin and from the buffer's input.
   * - R8
     - The toggle bench judged the whole run, where the DC start crossed both levels,
       and reported a cell that never switched as 0.1 GHz.
     - serious
     - Bounds tested first and reported as such; only the last two of at least eight
       periods judged.
     - tests/test_toggle.py: a cell that never switches is reported below 0.1 GHz, one
       that always does above 20 GHz, and a start-up transient that crosses both levels
       in the first period does not count.
   * - R9
     - 49 parallel copies in one deck took 26 to 38 s an edge, which put
       characterisation at 25 to 35 min on 2 cores.
     - serious
     - One process per arc stepping through its 49 points, each with its own stop time
       and time step.
     - doc/runtime.rst: 87 to 114 s a corner for the four central cells on 8 cores.
   * - R10
     - The toggle bench ran twice (study and signoff) and pushed CI past 60 minutes.
     - serious
     - ``make study`` reads signoff's values; 8 log steps; toggle rows at the typical
       corner.
     - The toggle search runs at the typical corner only, in about 90 s on 8 cores;
       ``make study`` reads signoff's values.
   * - R11
     - A fault build that characterises fails on a degraded cell, which signoff counts as
       no catch.
     - serious
     - A fault's build remakes layouts only. The ring-gap fault builds with ``make cells``.
     - signoff faults (ring_gap caught); the circuit faults come with the study benches.
   * - R12
     - A failing cell stopped ``make`` before signoff ran.
     - serious
     - .ci/run runs ``make -k`` and then ``make test``, so signoff always runs and the
       pending list decides; extraction and characterisation run a cell at a time.
     - .ci/run in CI.
   * - R13
     - A pending row under the configuration's name for a cell not built yet ended the run
       as SIGNOFF ERROR.
     - serious
     - Items not built yet are keyed ``todo:`` and ``next:``.
     - signoff run in CI ends SIGNOFF OPEN with those rows.
   * - R14
     - The first steps carried several sessions' worth of work each.
     - serious
     - Steps split to one deliverable each; ``signoff run --only`` while working.
     - The order of work; no test.
   * - R15
     - At DC the degraded nodes of the P3/N3 fault creep towards the rails, so a DC swing
       check barely catches it.
     - minor
     - The swing row is judged 2 ns after each edge; DC is a second figure.
     - The p3n3_deleted_swing fault is caught by the swing row of xk_xorxnor2_kim22_1 (X
       low 46.6 to 52.3% of VDD at 2 ns).
   * - X1
     - A one-site xk_fill_1 with a taller strip pSD (y = -0.205 to 0.205 um) met pSD.k
       but came 0.275 um from the NMOS gates of the cell in the next row across the shared
       VSS rail (pSD.j), and left a 0.09 um notch beside the pSD of a neighbour's ptap ring
       (pSD.b). Found by signoff drc and abutment.
     - serious
     - The strip pSD keeps the kit's height and reaches 0.11 um past each side edge
       (0.70 by 0.36 um, 0.252 um2).
     - signoff drc and abutment; tests/test_cells.py checks the strip's area.
   * - X2
     - sg13g2_buf_2's PMOS-band pSD reaches 0.16 um past its right edge. With a one-site
       xk_fill_1 between it and sg13g2_dfrbp_1, the two bands were 0.24 um apart (pSD.b,
       found by the sg13g2_maximal deck in signoff abutment).
     - serious
     - xk_fill_1 carries the kit's PMOS-band pSD across itself, as sg13g2_fill_1 does.
     - signoff abutment with sg13g2_buf_2 and sg13g2_dfrbp_1 in library.abuts.
   * - X3
     - A signal used in both halves cannot cross the centre VDD rail: Metal1 is blocked by
       the rail and poly by the ntap strip under it, so xk_inv_4's A and Y would be two
       nets each (second review, case 1).
     - serious
     - Each such signal is joined by a vertical Metal2 strap over the rail with a Via1 at
       each end; the LEF shows the strap as a Metal2 obstruction and each half's Metal1
       piece as a pin shape.
     - signoff lvs on xk_inv_4 (2 devices and 4 ports match); tests/test_cells.py counts
       the Metal2 access points of each pin clear of the straps.
   * - X4
     - The XN output of the dual-output cells is driven from the X node, so its delay
       depends on the load on X, which a two-axis table leaves out (second review,
       case 2). benches/review/xn_load.sp on the xk_xorxnor2_kim22_1 schematic at mos_tt,
       1 fF on XN, A rising with B low: A to XN took 47 ps with 1 fF on X and 786 ps
       with 300 fF on X.
     - serious
     - XN is characterised with X at X's max_capacitance of 23.4 fF, which bounds its delay
       from above for every legal load on X, because OpenSTA 3.1.0 takes a table on the
       load on X at zero load on X (benches/review/related_out, tests/test_review_probes.py).
     - tests/test_dual_output.py runs xorkit.dual_output: with 23.4 fF on X and 1 fF on XN,
       OpenSTA's delay from A and B to XN is within 0.1% of ngspice on the extracted cell at
       every side state and edge; with 1 fF on X and 300 fF on XN it is 5.9% to 16.0% slow,
       a listed miss (``xnload:xk_xorxnor2_kim22_1:x1f_xn300f``), and never fast. Signoff's
       arcs check cannot judge these XN tables (``tool:`` row
       ``xorkit:arcs:xk_xorxnor2_kim22_1/*-XN*``). Figures from the runs of commit 017aaca.
   * - X5
     - A pass-driven output loads the input pin's driver, which OpenSTA does not see, so a
       cascade of pass stages is slower than the sum of Liberty delays (second review,
       case 3). benches/review/pass_driver.sp, xk_xor2tg_1 schematic at mos_tt with B low
       and 100 fF on X, A driven by sg13g2_buf_1: the buffer's input to X took 633 ps,
       against 307 ps for the buffer's own delay (58 ps) plus the cell's delay from a
       stiff ramp (250 ps). The buffer's output slew grew from 72 ps (1 fF on X) to
       313 ps.
     - serious
     - X of xk_xorxnor2_kim22_1 has max_capacitance 23.4 fF, and the top of each input's
       capacitance range is its charge with that load on X, which OpenSTA takes as the
       driver's load in a max-delay analysis. The block restores each tree level's X with a
       kit buffer, since no X could drive the next level within its own limit.
     - tests/test_path_bench.py runs xorkit.path_bench on the block's tree path (flip-flop,
       three levels and two buffers on extracted netlists, SPEF wiring): OpenSTA is 45.8%
       (rising) and 30.0% (falling) over ngspice, a listed miss (``path:kim22_tree:typ``).
       The pass-driven rule for xk_xor2tg_1, on which benches/review/pass_driver.sp was run,
       comes with that cell. Figures from the runs of commit 017aaca.
   * - X6
     - A Metal2 strap over a cell's VDD rail lies under a VDD TopMetal1 stripe of the
       platform's power grid, whose via stack puts a 1.84 by 0.29 um Metal2 pad on the
       rail: the strap is shorted to VDD. A trial placement of 40 xk_inv_4 among
       sg13g2_buf_2 shorted 2 of them. Neither the router nor the kit's DRC sees it;
       block LVS does. Found by the review of the Metal2 straps, with OpenROAD's power
       grid and the kit's KLayout LVS.
     - serious
     - block/prbs_parity/strap_blockages.tcl blocks placement over every VDD stripe and
       1.23 um beside it (at least 1.13 um is needed).
       block/prbs_parity/strap_check.py fails the block when any Metal2 outside an xorkit
       cell comes within 0.21 um of the cell's own Metal2. Without the blockages, a trial
       with an xk_inv_4 pinned under the stripe failed both strap_check and signoff's
       LVS (VDD shorted to rst), while DRC passed.
     - ``make block`` runs strap_check (nearest foreign Metal2 0.215 um); signoff routed
       does the block's LVS; tests/test_block.py has a short, a spacing miss and a clear
       case for strap_check.
   * - X7
     - The kit's Magic reader joins Via1 cuts that are exactly V1.b (0.22 um) apart into
       one cut, so two tracks 0.41 um apart in xk_xor2_1 shorted DN1 to X in the
       extracted netlist while the GDS was correct, and extraction hung. Found by signoff
       lvs.
     - serious
     - The rule table asks 0.23 um between Via1 cuts (V1.b plus one grid step), and the
       generators keep their straps at least 0.42 um apart.
     - signoff lvs on every cell.
   * - X8
     - In the 0.31 um NMOS window a contacted column leaves no room for Metal1 below the
       devices, so the two signal nets of a multi-finger device (N2 of the section III
       cell, the series pairs of xk_xor2_1) cannot both be wired on Metal1: their columns
       interleave.
     - serious
     - On the first frame each half routed on a Metal2 channel between the rings. The
       second frame's window holds a device in one finger with room for Metal1 tracks, so
       the channel was removed with it.
     - signoff drc, lvs and lef on both XOR cells; the routed block.
   * - X9
     - The Metal2 channel adds more capacitance than the gates it serves. Extracted
       wiring on the inverted-A node of xk_xorxnor2_kim22_1 is 7.30 fF against 1.59 fF of
       gate, and 8.90 fF on X against 3.52 fF; 3.38 fF of it couples the inverted-A node
       to X, which switch in opposite directions. At tt with 4 fF load, A to X rises in
       164 ps with the wiring and 89 ps without it (sg13g2_xor2_1 in the same bench: 110
       ps). Found by the review of the channel, with Magic extraction and ngspice.
     - serious
     - The second frame holds every NMOS device in one ring and every PMOS device in
       another, so the cells join their devices on Metal1 in each half and cross the VDD
       rail on straight Metal2 straps; the channel is gone. The extracted wiring on the
       inverted-A node is 3.37 fF and on X 4.81 fF.
     - The critical_path bench in signoff (the frame comparison in the study).
   * - X10
     - Two stubs 0.42 um apart give a Metal2 track of 0.71 by 0.20 um, under Mn.d
       (0.144 um2). The built cells were clean only because their closest stubs were
       0.435 um apart. Found by the review of the channel on a drawn case.
     - minor
     - The channel lengthened every track to Mn.d; the second frame has no channel, and
       its straps cross the VDD rail, which makes each longer than Mn.d asks.
     - signoff drc on every cell.
   * - X11
     - The LEF carries no ANTENNAGATEAREA or ANTENNADIFFAREA, and all Metal2 inside a cell
       is an obstruction, so OpenROAD's antenna check cannot see xorkit gates. The cells'
       own ratios are small (at most 39.9 on the inverted-A node of
       xk_xorxnor2_kim22_1, which has diffusion) and the kit deck with antenna rules is
       clean on them. Found by the review of the channel.
     - minor
     - xorkit/lef.py writes ANTENNAGATEAREA and ANTENNADIFFAREA for each signal pin, from
       a connectivity extraction of the GDS through Cont, Metal1, Via1 and Metal2.
     - tests/test_cells.py checks the gate area of xk_inv_4's A against the hand figure
       (1.1102 um2).
   * - X12
     - VDD times the charge drawn through each input on its rising edge undercounts the
       energy of a pass-transistor cell: an input held high also feeds the pass devices on
       the other input's edges. For xk_xorxnor2_kim22_1 at FO4 it gives 145.3 fJ against
       192.1 fJ from the supplies. Found by the fo4 bench.
     - minor
     - benches/fo4.sp prints both second methods; counting the charge over all the time
       each input is high agrees within 0.5% (191.2 fJ).
     - benches/fo4.sp.
   * - X13
     - At ss, 1.08 V and -40 C, which no Liberty covers, xk_xorxnor2_kk14_1 and
       xk_xorxnor2_kim19_1 fail, and their block trees register wrong parity at 4.0 ns.
     - serious
     - Stated in the README and both datasheets.
     - Pending ``next:corner_sweep``.

Review of the second frame
--------------------------

The second frame (every NMOS device of a cell in one ptap ring below the VDD rail, every
PMOS device in one ntap ring above it) was reviewed in the plan as S1 to S3. After it was
built, one fresh reviewer got the specification and the change alone, drew xk_inv_4 and
xk_fill_1 beside all 84 kit cells in both rows and four orientations (4,048 cases), beside
and above themselves, and ran both of the kit's decks, which found no error in the frame.
That review gave S4 to S9. S10 was found by signoff while the cells were built, and S11
by a random draw of ring gaps on the first frame. A second fresh reviewer got the
specification and the later change alone (legs tied along their length, terminals at
given centres, xk_xor2_1 on a grid of places, the drive of parallel paths) and gave S12
to S15.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - With the ptap side legs 0.50 um in, a kit cell in the lower row whose NWell reaches
       0.29 or 0.30 um past its edge (sg13g2_o21ai_1, sg13g2_dlhq_1, sg13g2_slgcp_1) broke
       NW.f in sg13g2_maximal.drc, and the abutment check laid none of them.
     - serious
     - The rule table holds the widest kit NWell intrusion (0.30 um, sg13g2_dlhq_1 and
       sg13g2_slgcp_1) beside the frame's 0.24 um overhang, and the side legs stand 0.55 um
       in. sg13g2_o21ai_1 and sg13g2_dlhq_1 are in library.abuts.
     - signoff abutment with both in library.abuts; tests/test_rules.py measures the
       widest intrusions from the kit's GDS against the table.
   * - S2
     - An X1 PMOS pair in series needs 2.24 um a device, over the 1.93 um that one finger
       holds with its gate contact, so xk_xor2_1 is at least 14 sites.
     - minor
     - Two fingers for the series pull-ups of xk_xor2_1.
     - The drawn cells' area_um2 in signoff (the frame comparison in the study).
   * - S3
     - Ten cells at three corners were estimated at 60 to 100 minutes of CI on 2 cores.
     - serious
     - CI is timed on 2 cores with a budget per step.
     - doc/runtime.rst, from a run restricted to two cores.
   * - S4
     - At the commit that brought the frame, both XOR generators and the Metal2 channel
       still called builder methods that the frame had removed, so ``make cells`` stopped.
     - serious
     - Both XOR cells were redrawn on the frame before the change was submitted, and the
       channel was removed with the last cell that used it.
     - ``make`` in CI.
   * - S5
     - At the same commit the rule, cell and channel tests still expected the first frame
       (15 failures).
     - serious
     - The tests were rewritten for the second frame: windows of 2.04 um, side legs 0.55 um
       in, the derived checks on the kit's intrusions, and every rule entry one grid step
       under its rule.
     - ``make pytest`` in CI.
   * - S6
     - The committed LEF and Liberty still described the first frame's xk_inv_4.
     - serious
     - Every view was rebuilt from the new layouts and committed.
     - signoff rebuilt.
   * - S7
     - A finger narrower than the contacts beside its gate contact need (0.37 um with a
       contact on one side, 0.44 um with contacts on both) stopped with "a diffusion span
       holds no contact", naming no device or width.
     - minor
     - StackPlan checks each diffusion beside a gate contact and names the cell, the
       device, its width and the width it needs.
     - tests/test_cells.py, at each limit and one grid step under it.
   * - S8
     - The README still described the mirrored halves of the first frame.
     - minor
     - The README describes the second frame.
     - Read before the change was submitted.
   * - S9
     - With the rail at its table minimum of 0.16 um (M1.a), a one-site rail is 0.077 um2,
       and sg13g2_maximal.drc reported M1.d three times on xk_fill_1.
     - minor
     - The rail width's minimum is M1.d over one site width (0.19 um).
     - tests/test_rules.py (every entry one grid step under its rule fails).
   * - S10
     - Two xk_fill_1 side by side between kit cells in the lower row left 0.48 um of no
       NWell between the kit cells' bands, an NW.b notch, because the frame's NWell starts
       at y = 3.39. Found by signoff's abutment check.
     - serious
     - A cell with no devices carries the kit row's NWell band from y = 1.75.
     - signoff abutment; tests/test_cells.py checks the fill's NWell.
   * - S11
     - The ring check passed a cut through a leg that parts two holes of one ring, because
       every gate still lay in a closed ring. A random draw of 40 gaps on the first frame's
       cells left 4 such cuts, each through the VDD strip between two ntap rings or a leg
       between neighbouring stacks.
     - serious
     - The second frame has no such leg inside a cell, and the ring check holds every
       NMOS gate of a cell in one hole and every PMOS gate in one hole, so a layout with a
       parting leg fails before any cut.
     - tests/test_ring_check.py: a parting leg fails, cuts through the shared strips of an
       abutted pair open the ring above them, and a cut between the pair opens none.
   * - S12
     - Legs tied along their length reach only 28 sites: a stack of 29 and 30 sites built
       without error, and the kit's maximal deck gave LU.d and LU.d1 in the middle of both
       top legs beside kit cells.
     - serious
     - StackPlan computes how far tie Activ lies from a contact, along the top leg where the
       legs are tied, and stops above the rule table's 6.00 um (LU.d, LU.d1), naming the
       cell and the ring's width.
     - tests/test_cells.py builds 28 sites tied and fails 29.
   * - S13
     - Without ties the generator built a ring of any width, and with a gate contact near
       the top leg the kit's deck grew its 6 um from that contact and found no error on 20
       and 24 sites, although 1.18 and 3.1 um of top leg lay beyond reach of a tap contact.
     - serious
     - The same check counts tap contacts only, up a side leg and along the top leg.
     - tests/test_cells.py builds 16 sites untied and fails 17.
   * - S14
     - xk_xor2_1's B pin on its PMOS bar could be reached only where the die's Metal2
       tracks fall on the cell at one of seven site positions; at the other six offsets no
       Via1 site cleared the straps. The access test took the cell origin on a track.
     - serious
     - The access test counts every pin at all seven track offsets. xk_xor2_1 was then
       redrawn in 16 sites with one PMOS diffusion, and each of its pins has at least two
       access points at every offset.
     - tests/test_cells.py (at least two access points a pin at each offset).
   * - S15
     - Terminal centres off the 5 nm grid were accepted and gave GatPoly, Cont and Metal1
       edges off the grid, which signoff's deck, run with its grid check off, passed.
     - minor
     - StackPlan refuses a centre whose gate or contact edges fall off the grid.
     - tests/test_cells.py.

Review of the Liberty rules for dual-output and pass-driven cells
-----------------------------------------------------------------

XN of xk_xorxnor2_kim22_1 is characterised with X at its max_capacitance of 23.4 fF, the
top of each input's capacitance range is its charge with that load on X, an edge that
switches both outputs books its energy so that the outputs add up, the characteriser's
step follows the truncation error, and the block restores each tree level's X with a kit
buffer. One fresh reviewer got the specification and this change alone. The reviewer swept
all eight input states at seven slews and seven XN loads with 0, 1 and 23.4 fF on X at the
typical and slow corners, timed the routed block's hold path through the feedback gate,
ran OpenSTA's power report and closed the energy over whole cycles, and gave L1 to L4.
The reviewer found no XN delay above its table by more than 2 ps for a legal load on X, no
pin charge above its range top, and no step-control error over 2.35 ps in delay or 3.5%
in slew against a fixed 0.5 ps step, on four decks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - OpenSTA takes the same XN tables in a min-delay analysis, where a bound from above
       is optimistic. With 1 fF on both outputs OpenSTA's delay to XN is 13.9% to 91.3%
       (31 to 291 ps) over ngspice at the typical corner. In the routed block the hold
       path through the feedback gate took 201.3 ps in OpenSTA against 147.8 ps in ngspice
       with X unloaded (typical), and its hold slack of 0.354 ns at the fast corner still
       passes.
     - serious
     - Not built: an early Liberty with XN characterised at X's smallest load, read with
       ``read_liberty -min``.
     - tests/test_dual_output.py, the rows with 1 fF on both outputs; pending
       ``xnload:xk_xorxnor2_kim22_1:x1f_xn1f``.
   * - L2
     - OpenSTA's report_power books the net that drives A at the top of A's range (47.1 fF,
       its charge with 23.4 fF on X), while X's own net and the internal power already
       hold that charge: 0.678 uW against 0.354 uW at A's rise capacitance for
       sg13g2_buf_1 driving A at 20 M edges a second.
     - ordinary
     - Not built: a Liberty for power analysis whose range tops are the pins' own
       capacitance.
     - tests/test_dual_output.py; pending ``power:range_top:xk_xorxnor2_kim22_1``.
   * - L3
     - With A switching and B low, 12.43 fC a cycle passes from A through X into B. It is
       in A's rise capacitance (24.59 against 14.63 fF falling) and, as charge sunk into a
       held-low input, in the internal energy as well, so internal energy plus the loads'
       CV2 plus 24.59 fF times VDD squared for A's net exceeds the supplies and A's driver
       by 7.2 fJ a cycle.
     - ordinary
     - None: a power tool books A's net at half of C V2 on each edge with its rise and its
       fall capacitance, so that the net takes 28.24 fJ of the driver's 35.52 fJ, and the
       rest is the half of the passed charge that the internal energy holds.
     - tests/test_dual_output.py closes that sum within 0.1% (149.70 against 149.76 fJ at
       174 ps, 1 fF on X and 64.8 fF on XN), and the B edges with A high within 1.1%.
   * - L4
     - XN's transition tables are not a bound: a lighter X gives a slower XN edge in 42 of
       392 points at the typical corner, up to 81.0 against 114.3 ps.
     - minor
     - Not built: each XN slew as the largest over the loads on X. Delays through XN stay
       pessimistic at those points.
     - tests/test_dual_output.py (8 of its 48 rows); pending ``xnslew:xk_xorxnor2_kim22_1``.

Review of the block with five trees
-----------------------------------

The block gained the trees of the three predecessor cells, a kit sg13g2_buf_4 that drives
the trees from each state bit and from the feedback, and kit sg13g2_buf_1 that restore the
levels of the xk_xorxnor2_kim22_1, xk_xorxnor2_kk14_1 and xk_xorxnor2_kim19_1 trees. One
fresh reviewer got the specification and this change alone, ran OpenSTA on the routed
block with its SPEF at every corner, simulated the whole routed block at transistor level
(kit SPICE, extracted xorkit cells, lumped SPEF wiring) for 129 PRBS cycles at clock periods
from 4.0 ns down to 2.6 ns, and gave B1 to B4. The reviewer found no max-capacitance,
max-slew or fanout violation at any corner, a worst hold slack of 0.149 ns at the fast
corner, every registered parity right at 4.0, 3.5 and 3.2 ns, and every tree cell driven
through all four input states by the PRBS.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The last cell of the xk_xorxnor2_kk14_1 tree drove the parity flip-flop's D with its
       degraded high: at the slow corner D sat at 0.65 to 0.70 V at the capture edge in 21
       of 127 cycles, the flip-flop needed D's 50% point 0.91 ns before the clock to capture
       that level against 0.214 ns of Liberty setup, and at a 2.6 ns clock it captured wrong
       in 4 cycles while STA still gave +0.173 ns.
     - ordinary
     - A kit sg13g2_buf_1 restores the last X of that tree as well.
     - The block netlist (kk14_restore_6); the PRBS test and the slow-corner STA of the
       rebuilt block.
   * - B2
     - The restore buffers of the xk_xorxnor2_kim22_1 tree answer the top of its input
       capacitance range, which holds 23.4 fF on the next cell's X: without them STA reports
       six max-capacitance violations, while the simulated block reaches the rail every cycle
       and settles 0.165 ns earlier (1.626 against 1.791 ns), so the block's STA measures the
       kit buffers more than the cell.
     - ordinary
     - None in this change: the range top is the rule for pass-driven outputs (X5), which
       bounds the driver's load. The study ranks the topologies from its own benches, not
       from the block's STA.
     - Pending ``path:kim22_tree:typ`` and ``power:range_top:xk_xorxnor2_kim22_1``.
   * - B3
     - On the routed parasitics the xk_xorxnor2_kim19_1 tree met timing without its restore
       buffers (slack 0.182 ns), and STA's arrival at its register was 1.07 ns over the
       simulated one, because the non-unate B to X arc applies the slow AB = 11 fall at every
       level.
     - minor
     - None: the buffers stay, since the flow's repair_design stopped on the unbuffered
       level-2 net in the first build with five trees, and the slowest state's default arc
       is the library's rule for split arcs.
     - Not covered by a test.
   * - B4
     - STA does not rank the five trees the way the transistor-level simulation does (STA
       0.09 ns optimistic to 1.14 ns pessimistic per tree).
     - ordinary
     - None: the block shows that every cell routes and works in a real block. The ranking
       comes from the FO4 and toggle benches of the study.
     - The study's ranking table, from the fo4 and toggle benches.
