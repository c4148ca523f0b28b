# xorkit

xorkit is a library of double-height, guard-ringed standard cells for the IHP SG13G2
process (open PDK 0.3.0 under `$PDK_ROOT/ihp-sg13g2`). Its centre is a fast dual-rail
XOR-XNOR for PRBS and parity paths on a radar chip, where the cells sit beside LNA and
VCO blocks and every transistor is closed in a tap ring.

Every cell is 7.56 um tall, two kit rows, on its own site `XorkitDoubleSite`
(0.48 by 7.56 um). VSS runs on both outer Metal1 rails and VDD on the shared centre rail,
so the cells place in a kit row pair beside single-height kit cells. Every NMOS device of a
cell sits in one ptap ring in the lower half, whose bottom leg is the tap strip under the
lower VSS rail, and every PMOS device sits in one ntap ring in the upper half, whose bottom
leg is the tap strip under the VDD rail.

## Quick start

On a fresh chip machine, from the checkout:

```
make        # sets up .venv from the registry and builds every cell and view built so far
make test   # pytest, then signoff run signoff/xorkit.toml, then the pending list
```

`make test` fails when pytest or signoff fails. Only a last signoff line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list in `signoff/pending`, which `make test` prints. The rows keyed `todo:`,
`next:` and `switch:` are the project's own: cells, views and figures of the
specification that are not built or not met yet. No release is cut while the list holds
a row.

## Tools you need

| Tool | Used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, abutment, originality, models, benches and faults |
| python3 (3.11 or later) with venv | the generators, the checks and pytest |
| KLayout, Magic, Netgen | called by signoff |
| ngspice 45 | characterisation and benches |
| Icarus Verilog | the demonstrator block's gate-level test |
| OpenROAD, Yosys | the demonstrator block |

The Python packages (klayout, numpy, pytest) come from the registry into `.venv`.

## Cells

| Cell | Function | Sites | Area (um2) | State |
| --- | --- | --- | --- | --- |
| xk_fill_1 | none | 1 | 3.6288 | every signoff check passes |
| xk_inv_4 | Y = !A, X4 | 9 | 32.6592 | every signoff check passes |
| xk_xorxnor2_kim22_1 | X = A ^ B, XN = !(A ^ B), X1 | 14 | 50.8032 | every signoff check passes but nine XN points of arcs, a `tool:` row in `signoff/pending` |
| xk_xor2_1 | X = A ^ B, X1 | 16 | 58.0608 | every signoff check passes |
| xk_xorxnor2_kk14_1 | X = A ^ B, XN = !(A ^ B); X a degraded high at AB = 01, XN weaker than X1 falling | 12 | 43.546 | arcs and swing rows open in `signoff/pending` |
| xk_xorxnor2_kn17_1 | X = A ^ B, XN = !(A ^ B), X1 | 13 | 47.174 | arcs rows open in `signoff/pending` |
| xk_xorxnor2_kim19_1 | X = A ^ B, XN = !(A ^ B); X weaker than X1 falling | 12 | 43.546 | arcs and swing rows open in `signoff/pending` |
| xk_xor2tg_1 | X = A ^ B, X1 | 10 | 36.288 | see `signoff/pending` |
| xk_buf_4 | X = A, X4 | 10 | 36.288 | see `signoff/pending` |

Ports are listed as inputs, outputs, VDD, VSS in the schematic, the LEF and the
Verilog. The areas are the `area_um2` figures of the signoff run. Every other cell of the
library is listed in `signoff/pending` until it is built.

xk_inv_4 has two NMOS fingers of 1.51 um and three PMOS fingers of 1.525 um (3.02 um and
4.575 um, 2% over the 2.96 um and 4.48 um of X4, because at equal widths the extracted cell
drove 0.1% less than sg13g2_inv_4). The finger counts and widths are derived from the rule
table, never typed into the cell.

## Layout

The frame and the rings come from one rule table, `tech/rules.toml`. Each value names the
rule and section of the kit's document "SG13G2 Layout Rules" that it rests on, or the kit
row or kit cell that it matches. `xorkit/rules.py` loads it, stops on a missing key, a
value that is not positive, off the 5 nm grid or below its rule, and a garbled file, and
derives the frame below.

| Region (y from the lower VSS rail centre) | y from (um) | y to (um) |
| --- | --- | --- |
| VSS tap strip, bottom leg of the ptap ring | -0.15 | 0.15 |
| NMOS window | 0.48 | 2.52 |
| ptap ring top leg | 2.85 | 3.15 |
| NWell | 3.39 | 7.17 |
| VDD tap strip, bottom leg of the ntap ring | 3.63 | 3.93 |
| PMOS window | 4.26 | 6.30 |
| ntap ring top leg | 6.63 | 6.93 |
| upper VSS tap strip, no ring | 7.41 | 7.71 |

The side legs of both rings stand 0.55 um in from the cell edges. A kit cell beside the
lower row brings its NWell up to 0.30 um into the cell (sg13g2_dlhq_1, sg13g2_slgcp_1),
and the ptap legs keep NW.f from it. The NWell reaches 0.24 um past the side edges up to
y = 5.81, where it merges with the NWell of a flipped kit cell in the upper row, and keeps
0.31 um inside the edges above that, so that a kit NMOS beside it keeps NW.d and two
abutted xorkit cells leave an NW.b notch. The ntap legs sit NW.e inside it.

A gate contact sits above or below its finger's Activ inside the ring, so one stack holds
any number of devices with shared or broken diffusion. A stack may also put each diffusion
contact and finger at a given centre, for example on a grid of places one Metal2 pitch
apart, so that a strap can stand on any terminal. The kit's LU.d and LU.d1 allow tie Activ at most 6 um from a contact, so a
ring wider than 16 sites has its side legs contacted along their length and tied on Metal1
to its rail, and the PCell refuses a ring that its contacts cannot reach (29 sites and
more even with the legs tied). A finger holds at most 1.93 um
with its contact above, and 1.66 um in a stack with contacts on both sides. The PCells
`MosStack` and `DoubleFrame` in `xorkit/pcells.py` are PCellDeclarationHelper classes of
the KLayout library "xorkit"; they read only the rule table. A device that does not fit
its window stops the build with the cell, the device and its width named.

Every net that joins an NMOS terminal and a PMOS terminal crosses the VDD rail on a short
vertical Metal2 strap with a Via1 on Metal1 in each ring's hole. The LEF shows all
Metal2 as obstruction, and each signal pin is Metal1 with at least two Metal2 access
points clear of it. Because the straps cross the VDD rail, a block that drops power-grid
via stacks onto the VDD rails of xorkit rows must keep them off the straps (see the
design review, X6). The two VSS rails of a cell are separate pieces, joined by the level
above (`joined = ["VSS"]`).

The second frame has no tap leg that two rings share inside a cell. Two abutted cells
share only the tap strips, and a cut through a strip under either cell's ring opens that
ring. The ring check also holds every NMOS gate of a cell in one hole and every PMOS gate
in one hole, as the frame draws them, so a leg parting two holes of one ring would fail
the check before any cut.

xk_fill_1 draws its strip pSD 0.11 um past each side edge, because a one-site strip of the
kit's size is under pSD.k and a taller strip would come within pSD.j of the next row's
NMOS gates. It also carries the kit's PMOS-band pSD across itself, as the kit's own fill
does, so that kit cells on both sides stay clean. It is too narrow for the NWell above the
kit's upper-row band, so its NWell ends at y = 5.81.

Each generator `cells/CELL/layout.py` writes `build/gds/CELL.gds`, flattened to one cell.
Device widths and finger counts come from the cell's schematic and the rule table, never
typed into the generator.

## Views

| View | Path | Made by | Committed |
| --- | --- | --- | --- |
| Schematic | cells/CELL/CELL.spice | hand | yes |
| Layout generator | cells/CELL/layout.py | hand | yes |
| GDS | build/gds/CELL.gds | layout.py | no |
| LEF | lef/xorkit.lef, lef/xorkit_site.lef | xorkit/lef.py from the GDS | yes, generated |
| Extracted netlist | build/extracted/CELL.spice | signoff extract | no |
| Liberty | lib/xorkit_CORNER.lib | xorkit/characterise.py on the extracted netlist | yes, generated |
| Verilog | verilog/xorkit.v | xorkit/verilog.py from the typical Liberty | yes, generated |
| Datasheet | doc/datasheets/CELL.rst, with its delay plot CELL.svg | xorkit/datasheet.py from the committed Liberty and the LEF | yes, generated |

`make` writes views to `build/` only. After a change to a cell, run `make update-views`
to copy the new views over the committed ones; signoff's rebuilt check compares the two.

## Characterisation

`python -m xorkit.characterise --corner CORNER CELL ...` runs `signoff extract` for each
cell on its own, then ngspice on `build/extracted/CELL.spice` with the kit's PSP models,
one ngspice process for each arc in its own folder under `build/char/`, on one worker a
core (`--jobs`). Each process steps through the 49 points of the kit's 7x7 grid (input
slew 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF). The Liberty does not depend on the
worker count. A run or measurement that fails stops that cell with the cell, arc and
point named.

| Corner | Process | VDD | Temperature |
| --- | --- | --- | --- |
| typ_1p20V_25C | tt | 1.20 V | 25 C |
| slow_1p08V_125C | ss | 1.08 V | 125 C |
| fast_1p32V_m40C | ff | 1.32 V | -40 C |

The slow corner does not bound xk_xorxnor2_kk14_1 and xk_xorxnor2_kim19_1. Their weakly
held levels, X of kk14 at AB = 01 and F of kim19 at AB = 11, are lowest at ss, 1.08 V and
-40 C. No Liberty covers that crossing, and there both cells fail as their datasheets say.

Thresholds and units are the kit's: delays at 50%, slews from 20% to 80%, ns, pF and pJ.
An XOR's arc from A to X is split by the state of B with `when`, and a default arc
without `when` carries the slower state. While one output is measured, every other output
carries the grid's smallest load (1 fF). Internal energy follows the kit's convention, the
mean of the charge drawn from VDD and returned to VSS on each edge, less half of each
load's CV2. The module's docstring states the details.

An output that has not settled within 2% of its swing by the end of its window is simulated
again in a window twice as long, up to three times. An output whose levels the cell states
(the catalog's `levels`, and the same in the cell's `[[cell]]` entry of
`signoff/xorkit.toml`) counts as settled once it passes its stated level. Its edges that
reach the rail take the kit's thresholds, and an edge that stops short of the rail (X of
xk_xorxnor2_kk14_1 at AB = 01, highest 0 at VDD/10 and lowest 1 at VDD - 0.55 V) takes its
slew between 20% and 80% of the stated levels.

ngspice sets its own time step from the truncation error, with the tolerance cut from 7
to 0.05 and the largest step a twentieth of the window. Against the fixed step of a
twentieth of the fastest edge that commit 17c68af took, the typical tables of xk_xor2_1
and xk_inv_4 moved by under 2% or 2 ps, and the ngspice time of xk_xorxnor2_kim22_1 and
xk_xor2_1 fell from 100 and 87 s to 44 and 34 s (runs on eight cores). doc/runtime.rst
has the two-core figures.

The Verilog models take their specify delays from the typical tables at 0.0966 ns input
slew and 0.0234 pF load, and a split arc's default is written with `ifnone`.

### Dual-output and pass-driven cells

Three rules in the characteriser follow from the catalog's `max_capacitance`,
`driven_from` and `pass_driven` entries (xorkit/catalog.py).

| Rule | Cells |
| --- | --- |
| A pass-driven output has a max_capacitance, a load of the grid. | X of xk_xorxnor2_kim22_1, xk_xorxnor2_kk14_1 and xk_xor2tg_1, XN of xk_xorxnor2_kn17_1: 0.0234 pF |
| An output driven from another output's node is characterised with that output at its max_capacitance, which bounds its delay from above. | XN with 23.4 fF on X (kim22, kk14, kim19), X with 23.4 fF on XN (kn17) |
| The top of each input's capacitance range is its charge with every pass-driven output at its max_capacitance. The capacitance itself is the pin's own. | A of xk_xorxnor2_kim22_1: 19.6 fF, range top 47.1 fF (typical) |

OpenSTA takes the top of a capacitance range as the pin's load in a max-delay analysis, so
the cell that drives A or B is timed as if it also charged 23.4 fF on X. X at its limit
therefore cannot drive A or B of another such cell: put a buffer between them, as the
demonstrator block does. OpenSTA 3.1.0 reads a table on a third axis of the load on X but
takes that load as zero (`benches/review/related_out`), which is why XN is bounded instead.

An input edge that switches both X and XN books its energy so that the two outputs'
internal energies at their own loads add up to the edge's. The edge at the smallest loads
is shared equally, and each output adds what its own load costs beyond that, taken from its
own arc. A test checks the sum against the supplies' energy at one point.

| Bench | What it compares |
| --- | --- |
| `python -m xorkit.dual_output` | OpenSTA's delay from A and B to XN against ngspice on the extracted cell, at 1 fF on X with 300 fF on XN and at 23.4 fF on X with 1 fF on XN, for each side state and edge |
| `python -m xorkit.path_bench` | one whole path of the block's xk_xorxnor2_kim22_1 tree in ngspice (the launching flip-flop, every level and buffer on its extracted netlist, the routed wiring from the SPEF) against OpenSTA's arrival at the typical corner |

tests/test_dual_output.py and tests/test_path_bench.py run them. The misses and their
figures are rows of `signoff/pending`. At the typical corner, with 96.6 ps and 2.507 ns
input slews, XN's tables are 3.3% to 34.1% slow with 1 fF on X and 300 fF on XN, and 13.9%
to 91.3% slow with 1 fF on both. OpenSTA takes the same tables in a min-delay analysis, so
a hold check through XN is optimistic by that much, and no early Liberty for
`read_liberty -min` is built yet. OpenSTA's whole path is 40.1% (rising) and 29.5%
(falling) over ngspice. OpenSTA's power report books the net that drives A at the top of
A's range, which counts the charge for 23.4 fF on X twice (0.678 against 0.354 uW in the
test), and no Liberty for power analysis is built yet.
Signoff's arcs check simulates an XN point with X no heavier than XN, so it cannot judge a
table made with 23.4 fF on X. Its nine failing XN points are listed as a `tool:` row, and
the dual-output bench stands in for them.

## Checks of the project's own

| Command | What it does |
| --- | --- |
| `make ringcheck` | `python -m xorkit.ring_check` on every built cell: each NMOS gate lies in a hole of a closed ptap ring and each PMOS gate in a hole of a closed ntap ring, all NMOS gates of a cell share one hole and all PMOS gates another, and each ring is contacted and tied through Metal1 to its rail |
| `make pytest` | the tests of the rule table, the PCells, the LEF writer, the ring check, the switch-level model, the load counts, the characteriser, the dual-output and whole-path benches and the study tables |
| `python -m xorkit.switch CELL.spice` | switch-level states of a netlist for every input vector |
| `python -m xorkit.critical_path CELL.spice ...` | gate loads on the critical path, and with `--extracted` the extracted wiring on each node |
| `python -m xorkit.area CELL ...` | the area table of doc/study.rst from signoff's report |

The ring check prints each ring it found and a PASS or FAIL line per cell, and exits
non-zero on any failure. xk_fill_1 has no devices and is named with `--no-devices`.

## Planted faults

Each fault is a patch in `tests/faults/`, applied by signoff to a copy of the project and
listed as a `[[fault]]` entry in `signoff/xorkit.toml`.

| Fault | Patch | Must fail |
| --- | --- | --- |
| a 5 nm gap in the top leg of every ptap ring | tests/faults/ring_gap.patch | `make ringcheck`, with "lies in no closed ptap ring" |
| P3 and N3 deleted from xk_xorxnor2_kim22_1, in schematic and layout | tests/faults/p3n3_deleted.patch | signoff logic (X is degraded at AB = 00 and 01), and the swing row `swing_kim22_x_low` |
| the inverted-A node cut between the input inverter and N2, in schematic and layout | tests/faults/inverted_a_cut.patch | signoff logic (X stays high at AB = 11) |

A circuit fault's build remakes only that cell's GDS, because a degraded cell cannot be
characterised. LVS still matches, since both views carry the fault.

## Study

The benches in `benches/` run as `[[bench]]` entries of signoff on the extracted netlists:
`swing` (the binding full-swing rows of every XOR cell at every corner), `fo4` (delay,
energy, PDP and EDP at FO4), the toggle-rate search (`python -m xorkit.toggle`, at the
typical corner) and `critical_path` (the gate load against extracted wiring). The kit's
sg13g2_xor2_1 runs in the same benches. `make study` writes the ranking table
`doc/ranking.rst` from the values of the last whole signoff run, without simulating again.
It also saves that run's figures of the frame comparison in `doc/frames/second.csv` and
puts them beside those of the first frame (`doc/frames/first.csv`, saved from the signoff
run of commit f45d9f6) in `doc/frames.rst`. `doc/study.rst` discusses the results.

## Demonstrator block

`make block` runs OpenROAD-flow-scripts on `block/prbs_parity` (a PRBS7 generator feeding
one 8-input parity tree of each of xk_xorxnor2_kim22_1, xk_xor2_1, xk_xorxnor2_kk14_1,
xk_xorxnor2_kn17_1, xk_xorxnor2_kim19_1 and xk_xor2tg_1) from Verilog to the final GDS, with
the results in `build/block/`. A kit sg13g2_buf_4 drives the trees from each state bit and
from the feedback. A kit sg13g2_buf_1 restores each X of the first two levels of the
xk_xorxnor2_kim22_1, xk_xorxnor2_kk14_1 and xk_xor2tg_1 trees, whose X is pass-driven, and
of the xk_xorxnor2_kim19_1 tree, whose X falls slowly at AB = 11. The last X of the
xk_xorxnor2_kk14_1 tree is restored as well, because the flip-flop needs far more setup
time for its degraded high than its Liberty gives. Each tree's parity is
registered by a kit flip-flop and leaves inverted, from the flip-flop's Q_N, through an
xk_buf_4. The block has no xk_decap_4, which is not built: a four-site cell on this frame
leaves each ring a hole 0.22 um wide, where a gate needs 0.79 um. It then checks that no Metal2 outside an xorkit cell
comes near a cell's own Metal2, because the cells' straps cross the VDD rail and the
power grid drops via stacks on that rail. The flow keeps cells away from those stacks with
placement blockages over every VDD stripe. Signoff's routed check runs DRC and LVS on the
result.

| Command | What it does |
| --- | --- |
| `make block` | the flow, about 1 to 2 minutes on 8 cores |
| `make prbs-test` | gate-level simulation of the routed netlist in Icarus: 127 PRBS states and both parities |
| `make block-sta` | OpenSTA at the slow corner: worst setup slack at the 4.0 ns clock |

At ss, 1.08 V and -40 C the xk_xorxnor2_kk14_1 and xk_xorxnor2_kim19_1 trees register wrong
parity at the 4.0 ns clock. The slow corner's STA does not bound them.

The flow's own `make lvs` fails as installed, so it is not run.

## Review probes

The decks in `benches/review/` show the faults that two reviews of the plan found
(doc/design_review.rst, X4 and X5). To run one, copy the kit's
`libs.tech/ngspice/.spiceinit` into that folder and run `ngspice -b DECK` there with
`PDK=ihp-sg13g2`. `benches/review/pass_driver.sp` needs xk_xor2tg_1, which is not built
yet. `benches/review/related_out/probe.tcl` runs with `sta -no_init -exit`, and
tests/test_review_probes.py runs it.

## Working on a cell

Run `signoff run signoff/xorkit.toml --only drc,lvs` while you work, and the whole run
before you commit. `signoff extract signoff/xorkit.toml CELL` writes the extracted
netlist to `build/extracted/CELL.spice`.
