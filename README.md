<!--
==============================================================================
README.md  IBRIC cell library for IHP SG13G2
==============================================================================
-->

# IBRIC

IBRIC (Interface Bias, Receive and Interconnect Cells) is a library of
low-swing differential link cells for IHP SG13G2. Its cells move sampled data
from a fast comparator bank to slow CMOS logic over short current-mode links,
from the 1.2 V supply, using only sg13_lv_nmos, sg13_lv_pmos and rppd. Every
cell is a double-height row cell on the kit's CoreSite, so it abuts the kit's
standard cells and is placed by OpenROAD in ordinary rows. The offsets of the
cell template are given once in `doc/template.rst`.

## 1 Commands

Two commands do the whole set-up on a fresh machine of this project's kind.
Both run `scripts/setup.sh` first, which installs the Debian packages the
project uses and stops with a message when one of the EDA tools below is
missing.

| command | what it does |
|---|---|
| `make` | rebuilds every view (GDS, LEF, extracted netlists and the routed block) and runs `signoff run signoff/ibric.toml` |
| `make test` | rebuilds every view, runs the static currents (`make currents`), the sign-off, the routed block's current-density and IR-drop checks (`make block-checks`), the cells' strap-site and line-pin check (`make site-check`), the metal spacing check of cells in stacked rows (`make row-check`) and the project's own tests (`tclsh tests/all.tcl`, closing line `N passed, N failed`), whose hand checks read the sign-off's bench runs and the current runs |

`make mag` redraws the layouts from `scripts/draw_*.tcl`, and `make lef-update`
copies freshly written LEF into `lef/`. The sign-off compares the committed
`lef/` with the LEF built in each run. `make currents` runs `char/currents.tcl`,
which finds the static current of every cell's supply and line pins from
ngspice operating points on the extracted netlists at tt and ff, into
`build/currents`. `make currents-update` copies its two tables into `flow/`,
and an own test fails while a committed table differs from a new one by more
than 1%. `make datasheet` writes
`doc/datasheet.rst` from the last sign-off run's `spec/values.csv`.

## 2 Tools

The following tools are needed. They come with the machine image, and
`scripts/setup.sh` checks that each is there.

| tool | use |
|---|---|
| Magic 8.3 | layouts (`mag/`), GDS and LEF |
| netgen | LVS, run by `signoff` |
| KLayout 0.30 with its Python module | the kit's DRC, and EXTBlock added to the GDS (`scripts/add_extblock.py`) |
| ngspice 45 | benches in `bench/` |
| OpenROAD and OpenROAD-flow-scripts (`FLOW_HOME`, default `/opt/orfs/flow`) | the routed block in `flow/` and its current-density and IR-drop checks |
| IHP SG13G2 kit under `PDK_ROOT` | tech files, device models, standard cells |
| `signoff` | the project's sign-off |
| tclsh 8.6 with tcltest, GNU make, patch | own code and tests, build, fault patches |

## 3 Sign-off

`signoff run signoff/ibric.toml` judges DRC, LVS, extraction, LEF, abutment,
originality, the routed block, logic, Liberty, arcs, the specification rows,
the rebuilt views and the faults. Only a last line of `SIGNOFF PASS` is signed
off. While any item stands in `signoff/pending`, the best verdict is
`SIGNOFF OPEN`, and no release is cut. The limits are in
`signoff/ibric.limits.toml`, a locked copy that is never edited.

## 4 Release 1

Release 1 holds the five central cells, a routed block that uses every one of
them beside the kit's standard cells, and the datasheet `doc/datasheet.rst`.
Every cell has at least one VDD strap site, and a cell that draws more than
0.4 mA from a rail has sites over the points where it draws it
(`doc/template.rst` section 5 lists them by x). The following table gives the
state of each cell. Figures are from the CI run of commit 8194635 (section 7),
TERM50's from that of commit 7bbdc5d and TXDRV_X1's, RXAMP's and C2S's from
that of commit 5282b6e, on the netlists that `signoff extract` writes with wire resistance and
capacitance (`parasitics = "rc"`).

| cell | size (um) | strap sites | state |
|---|---|---|---|
| TERM50 | 10.56 x 7.56 | one VDD, the supply piece VDDT | DRC, LVS, LEF, abutment and original pass. Legs 51.70 and 51.60 ohm at tt and 54.12 and 54.02 ohm at ss as the bench reads them, both legs drawing through the piece's shared 0.785 ohm stack, 0.19% apart. Line pins on Metal4, 1.80 um wide |
| BIASMIR | 25.92 x 7.56 | one VDD | DRC, LVS, LEF, abutment and original pass. Unit current 49.7 uA at tt and 36.5 uA at ss, supply 107 uA at tt |
| TXDRV_X1 | 172.32 x 7.56 | two VDD, ten VSS pairs | DRC, LVS, LEF, abutment, original and logic pass. Into one TERM50 and 200 fF a leg: swing 110.5 mV at tt and 73.4 mV at ss, delay 51.1 ps at tt and 58.5 ps at ss, rate 8 Gb/s at tt and 3.2 Gb/s at ss, supply 3043 uA and energy 1452 fJ at tt. Line pins on Metal4, 2.60 um wide. Every row is met |
| RXAMP | 46.08 x 7.56 | two VDD, two VSS pairs | DRC, LVS, LEF, abutment, original and logic pass. From a 70 mV line input into 20 fF a leg: swing 224.2 mV at tt and 146.6 mV at ss, delay 60.0 ps at tt and 67.6 ps at ss, rate 8 Gb/s at tt and 6.4 Gb/s at ss, supply 661 uA and energy 317 fJ at tt, input offset -16.2 to 14.6 mV (three sigma of 30 samples about the mean). Every row is met |
| C2S | 16.80 x 7.56 | one VDD | DRC, LVS, LEF, abutment, original and logic pass. From a 240 mV CML input into a kit `sg13g2_inv_1`: output share of VDD 99.98% at tt and 99.96% at ss, delay 137.7 ps at tt and 190.9 ps at ss, rate 8 Gb/s at tt and 6.4 Gb/s at ss, supply 132.7 uA with A low and energy 69.2 fJ at tt. Every row is met |

The delays of TXDRV_X1, RXAMP and C2S come from a separate run of the PRBS7
pattern's first 15 bits held to a 10 ps step, while swing, energy and rate
come from the pattern runs at a step of a tenth of a bit. At that coarser
step RXAMP's delay read 68.9 ps at tt against 60.0 ps at 10 ps and 59.6 ps
at 2 ps, and two extractions of one TXDRV_X1 layout, which place two resistor
groups and a capacitance on other nodes, moved its delay at ss by 0.4 ps
(design review record BR-15). `char/repro.tcl` extracts the three cells
twice and compares their delay runs at tt (`tests/repro.test`), and the
datasheet gives the precision of delays, swings and energies.

The static currents of every cell at tt and at ff (mos_ff, res_bcs, 1.32 V,
-40 C) are taken by `char/currents.tcl` from ngspice operating points on the
extracted netlists and committed as `flow/currents_tt.txt` and
`flow/currents_ff.txt`, which name the run that made them. Every data pair
is held at the largest level of its kind that the library's outputs give in
the same run, so that each pair steers its whole tail. A CML input takes the
largest of the bench's CML stage (S2C's output stage), RXAMP's output and a
transparent RXLATCH's output (469.5 mV at ff and 316.6 mV at tt, both
RXAMP's), and RXAMP's input takes the line level that TXDRV_X1 gives into
TERM50 (146.6 mV at ff). A TXDRV_X1 leg then carries 3.14 mA at ff, 2.5%
under 48 units of the same run's 67.1 uA unit current, because the 32-finger
output pair's gate voltage puts the tail node where a unit loses part of its
current (design review record BR-4). `scripts/check_sites.tcl` (`make site-check`) judges every cell's
sites and line pins against these tables and passes on every cell. Its
figures for the cells that draw more than 0.4 mA from a rail are given in the
following table.

| cell | rail or pin | ff current | capacity | stack drop at tt |
|---|---|---|---|---|
| TERM50 | VDDT (supply piece) | 3.14 mA | 12.0 mA (30 Via2, 30 Via3 and 35 Via4 cuts), 5.6 mA on four TopVia1 cuts | not judged (the 2 mV budget is on VSS) |
| TERM50 | P, N | 3.14 mA | 3.6 mA (1.80 um Metal4), 24 Via2 and 24 Via3 cuts, 20 Via1 cuts, 12 contacts | |
| TXDRV_X1 | VDD | 1.15 mA | 8.0 mA | not judged |
| TXDRV_X1 | VSS | 4.28 mA | 48 mA | 0.73 mV at 3.05 mA |
| TXDRV_X1 | Y, Y_N | 3.14 mA | 5.2 mA (2.60 um Metal4), 10 Via3 cuts | |
| RXAMP | VDD | 0.92 mA | 8.0 mA | not judged |
| RXAMP | VSS | 0.92 mA | 9.6 mA | 0.80 mV at 0.66 mA |

TERM50's P-side Metal2 plate is 1.65 um wide between its pin column and the
piece, and 1.30 um under the piece, where it carries at most 71% of the leg
current (`scripts/draw_TERM50.tcl`). At 3.14 mA it runs at 95% of its 3.3 mA
and 86% of its 2.6 mA there. No own check judges that plate, so these figures
are by reading the drawn widths against the ff table.

`flow/neighbour.tcl` judges each cell that draws more than 0.4 mA from a rail
at ff beside its worst neighbours, an ideal stack at each shared edge. It
draws the cell's ff current as the block checks draw it and takes its sites'
stacks from its LEF and layout. Every such cell passes
(`tests/neighbour.test`, TXDRV_X1's VSS rail at 76% of the limit). TERM50's
legs draw from its supply piece VDDT, a column of its own under a strap with
no Via1 onto the rail, so its VDD rail carries no current of its own, and a
case of its own judges the piece's stack at its ff row.

Everything that is not built or not met yet is a row of `signoff/pending`
with its reason, and CI prints that list. For Release 1 these are the tail
unit's compliance, and Liberty with its arcs, which come in Release 2. No release is cut while the list holds a row.

## 5 Release 2: RXLATCH and RXMSFF

RXLATCH is a CML latch with clocked tails, open while CLK is high: a track
pair on D and D_N and a cross-coupled hold pair, fed by TAILB tails of 6 and
7 units through sg13_lv_nmos switches between the tails' drains and the
pairs, driven by the CMOS clock CLK or CLK_N, with 1 kohm rppd loads. The
hold tail's seventh unit lets the slave of RXMSFF take hold after a long
clock phase before the master's new value reaches it. Each pair's
source node also holds a charge-cancelling device, its source and drain tied
to the node and its gate on the opposite clock (22 fingers on the track side,
28 on the hold side), which takes back the charge that a full-swing clock
edge puts on the node through its switch. RXMSFF is two latches, the master
open while CLK is low, so that Q takes D at the rising edge of CLK. The slave
is RXLATCH, and the master is RXMSFF_M, RXLATCH with a hold tail of 6 units
and loads of 7/6 of RXLATCH's resistance (drawn by
`scripts/draw_RXMSFF_M.tcl`, no library cell), so that RXMSFF draws 12 units
with CLK high and 13 with CLK low and the master holds its output at
RXLATCH's swing. Its schematic places the
latches by position. Both cells have Verilog models (`verilog/RXLATCH.v`,
`verilog/RXMSFF.v`) and pass signoff's logic check at tt and ss. The fault
`rxlatch_d_clk_swapped` exchanges D and CLK in the RXLATCH schematic's
`.subckt` line and is caught by LVS.

CLK and CLK_N swing from VSS to VDD. In the rxlatch and rxmsff benches each
clock pin has its own kit `sg13g2_inv_16`, driven by ideal pulses with 20 ps
edges. The rxmsff_fullclk bench drives RXMSFF with ideal complementary clocks
from 0 V to VDD with 30 ps edges, and the rxmsff_kitclk and rxlatch_kitclk
benches with the routed block's clock cells (section 6), at ss. The
rxmsff_clkenergy bench reads RXMSFF's energy per bit at tt and ss on the
last two drives. The following table gives the state of each cell from the
sign-off run of the CI run of commit 4c1fdef.

| cell | size (um) | strap sites | state |
|---|---|---|---|
| RXLATCH | 93.12 x 7.56 | one VDD, two VSS pairs | DRC, LVS, LEF, abutment, original and logic pass. From a 240 mV CML input into a second RXLATCH, with the data edges in the middle of the hold phase: swing 304.1 mV at tt, supply 294 uA and energy 175.6 fJ at tt, switch drop 17.2 mV at ss. On the block's clock cells at ss, no bit is wrong. Each clock pin takes 101 to 106 fF, and the slower clock edge was 49.7 ps at tt and 76.5 ps at ss. Swing at ss (199.1 mV), delay (131.2 ps at tt and 130.2 ps at ss) and rate (PRBS5 at 4 Gb/s gives 169.2 mV at tt and 70.7 mV at ss) miss their rows |
| RXMSFF | 183.84 x 7.56 | two VDD, four VSS pairs | DRC, LVS, LEF, abutment, original and logic pass. From a 240 mV CML input into 10 fF a leg, sampling near mid-bit: swing 273.9 mV at tt, supply 594 uA and energy 328.9 fJ at tt, sensitivity 70 mV at tt and ss, and 100 mV at ss with the ideal full-swing clocks. In the rxmsff_clkenergy bench, which keeps the rxmsff bench's data and load, the energy per bit at tt is 343.0 fJ on ideal full-swing clocks and 347.0 fJ on the block's clock cells. Each clock pin takes 205 to 234 fF, and the slower clock edge was 89.9 ps at tt and 135.1 ps at ss. On the block's clock cells at ss, no bit is wrong, with a worst sample of 82.5 mV. Swing at ss (124.5 mV), delay (162.1 ps at tt and 181.7 ps at ss) and rate (PRBS5 at 4 Gb/s gives 36.9 mV at tt and -56.3 mV at ss) miss their rows |

Both cells miss delay and rate, because the switches that the 20 mV drop
needs (58 fingers on the track side and 74 on the hold side) make each pair's
source node a charge store that slows every hand-over between the pairs
(design review record BR-14, and section 8 of the record for the sizes
tried). The rows that are missed stand in `signoff/pending` with their
figures. Their Liberty comes with the next part of Release 2, and the liberty
and arcs rows say so.

## 6 Routed block

`flow/` holds the block `ibric_r1`, which ORFS places and routes on the kit's
ihp-sg13g2 platform (`make block`, into `build/block`). A kit tie cell
enables BIASMIR, whose NB drives the TAILB pins of every cell. TXDRV_X1 takes
its CML inputs from block pins and drives TERM50 and RXAMP over the line nets
`line_p` and `line_n`. RXMSFF takes RXAMP's output, RXLATCH (open while CLK
is low) follows it, and C2S feeds a kit `sg13g2_dfrbp_1` behind a kit clock
buffer. The block exists to place, route, supply and check every IBRIC cell
beside kit cells (placement, routing, the power grid, current density, IR
drop and LVS). The project does not simulate it whole on transistors. A
transistor-level run of the whole block with the kit clock cells that it had
before the repair of RXLATCH and RXMSFF (a kit buffer and a kit inverter,
each on three latch clock pins) did not return its input at 2.5 Gb/s at tt
or ss, nor at 1.25 Gb/s at ss. Each
CML clock pin now has its own kit `sg13g2_inv_16`, behind a kit
`sg13g2_buf_16` on CLK, and the pins in phase with CLK take their inverters
from a kit `sg13g2_inv_16`, so that they lag the others by its delay. The
rxmsff_kitclk and rxlatch_kitclk benches run RXMSFF and RXLATCH on these
clock cells at ss (section 5). No timing check covers the hand-over from C2S
to the capture flip-flop, because the CML cells have no Liberty. The clock
tree synthesis takes the capture flip-flop's
clock net as its only root (`CTS_ARGS`), because from the CLK port it would
rebuild the kept clock cells, and OpenROAD 26Q2 stopped on the inverter with
signal 11. The structural netlist skips synthesis (`SYNTH_NETLIST_FILES`),
because the IBRIC cells have no Liberty yet.

The floorplan script places every IBRIC cell with `place_inst` on one R0
row in R0 orientation and fixes it before the kit cells are placed, and
`flow/report.tcl` fails the build when a cell lies on an MX row or in a flip
other than R0 or MY. The cells stand in the order BIASMIR, TXDRV_X1, RXAMP,
RXMSFF, RXLATCH, C2S and TERM50. A gap of four sites stands before TXDRV_X1,
RXMSFF, RXLATCH and C2S, whose inputs the router reaches at their left sides,
and TERM50 abuts C2S at the row's end, beyond the receiver's taps.

The floorplan script draws each line net as special wiring, which the router
leaves alone: a Metal5 wire 1.80 um wide from the driver's Metal4 line pin
to TERM50's (P below the VDD band, N above it), a four-by-four Via4 array on
each line pin, and a one-cut stack onto each receiver input, which draws no
DC current. The vias are defined in `flow/line_vias.lef`.

The power grid has Metal1 followpins, a TopMetal1 and TopMetal2 ring and
TopMetal2 stripes. The generator's own TopMetal1 straps stand only where no
IBRIC cell lies, because the generator drops a stack wherever its strap
crosses a rail of its net. `flow/sites.tcl` then draws, as special wiring, a
1.64 um TopMetal1 strap over every strap site of every IBRIC cell from ring to
ring, widened to 1.90 um where it crosses a TopMetal2 segment of its net to
take TopVia2 cuts, TopVia1 cuts onto the site's Metal5 pad, and the cell's own
Via1 to Via4 cuts repeated at the same places, so that the grid analysis sees
the stack. A supply piece (TERM50's VDDT) gets its own strap in the same way,
with its own Via2 to Via4 cuts and metal repeated and no Via1, and the global
connection ties its pin to VDD. The generator runs with a failed-via report,
and the build fails when the report holds a line (`flow/pdn.tcl`). The router
works on abstracts of the cells (`flow/abstract.tcl`, design review record
BR-9), which keep the sites' pads as obstructions and a piece's Metal5 pad as
its pin, and the block's GDS holds the drawn cells.

signoff's `routed` check passes on this block (the kit's DRC and netgen LVS
of its GDS). The project's own checks run in two steps. `flow/block_dump.tcl`
runs in OpenROAD and writes the line wiring, the grid's shapes and
special-wire vias, every IBRIC instance with its orientation, and the nodes
and conductances of each supply net as `analyze_power_grid` builds them. The
grid takes the process's typical resistance, 0.110 ohm a square on Metal1,
0.088 on Metal2 to Metal5, 0.018 on TopMetal1 and 0.011 on TopMetal2, and
9 ohm a cut on Via1 to Via4, 2.2 on TopVia1 and 1.1 on TopVia2, because the
IR drop is judged at tt. `flow/block_checks.tcl` then solves each network
itself. Every IBRIC cell draws its current along the Metal1 followpins under
its own rails of the net, an equal share a rail and uniformly per um within
its outline, on segments split at the 0.48 um CoreSite pitch. TXDRV_X1,
RXAMP, RXLATCH and RXMSFF draw their VDD current under their VDD sites
instead, because their loads' VDD heads lie there. A supply piece's row of a
table (TERM50's VDDT) is drawn at the piece's lowest node, and the block ties
the piece to VDD by its global connection and its strap only. An
IBRIC cell whose master has no row in a current table fails the load item of
that table's nets. The analysis joins a site's Via1 array to the rail at one
node at the column's edge, so each such via is spread over the rail nodes of
its column with its conductance shared equally. The analysis also lands a
site's TopVia1 cuts on one TopMetal1 node and joins only one of them to the
Metal5 pad, so the dump replaces its TopVia1 branches by one branch a cut,
from the cut's place on the cell's Metal5 pad to its place on the strap. The
pads come from the cells' committed LEF, because the router's abstracts keep
them as obstruction, and a dump whose cuts do not match the analysis's
TopVia1 conductance fails. The analysis holds every node of its top layers,
so the dump holds a node only where it lies on one of the block's supply pins
of its layer (the ring and the generator's straps, which `flow/pdn.tcl` makes
pins). The site straps drawn by `flow/sites.tcl` and their TopVia1 and
TopVia2 cuts are thus solved as resistive. Nodes of kind
source are held at 0 V, nodes with one or two neighbours are eliminated
exactly, and the rest is solved by conjugate gradient with a diagonal
preconditioner to a relative residual of 1e-10 within 10000 iterations. A
solve that does not converge, a current with no path to a source and a
network without a source fail the check.

The IR drop is judged at the tt currents of `flow/currents_tt.txt`. A tail's
VSS is the highest voltage among its rail nodes, and it must lie within 2 mV
of every rail node of the BIASMIR whose NB drives its TAILB net. Current
density is judged on the same model at the ff currents of
`flow/currents_ff.txt`, because every tail follows BIASMIR's unit current,
which is highest at ff. Each branch of both grids carries its conductance
times the voltage across it. A segment takes the width of the grid shapes at
its ends, and a via's cut count follows from its conductance and the cut
resistance. A Metal1 line 0.16 to 0.36 um wide carries at most 0.36 mA in
all, and a Metal2 to Metal5 line 0.2 to 0.3 um wide at most 0.6 mA. Wider
lines carry at most 1 mA per um on Metal1 and 2 mA per um on Metal2 to
Metal5. A line net carries at most half the sum of its listed pins' currents,
which is one leg's current for a driver and its TERM50, and a tap onto a
receiver input carries no DC current.

The stack check places the strap sites of every IBRIC cell's LEF, found as
`scripts/check_sites.tcl` finds them, by the instance's origin and
orientation (R0 or MY). Every site must have special-wire cuts of its net on
each of Via1, Via2, Via3, Via4 and TopVia1 within its column, between the
midpoints of the rails on either side. A special-wire via of VDD or VSS over
an IBRIC cell outside the cell's site columns of that net fails. The stack
items stand under `check:block_current_density`, and a supply piece must have
special-wire cuts on Via2, Via3, Via4 and TopVia1 within its column and none
on Via1. The following table gives the figures of `make block-checks` in the
run of `.ci/run` on a clean clone of commit 7bbdc5d, with the static current
tables committed in `flow/` there.

| check | figure | limit | state |
|---|---|---|---|
| IR drop at tt, tail VSS against BIASMIR's VSS | 0.33 (RXMSFF), 0.35 (RXAMP), 0.39 (RXLATCH), 0.48 (C2S) and 1.11 mV (TXDRV_X1) | 2 mV | passes |
| line nets at ff, 1.80 um Metal5 wires | 1.74 mA per um | 2 mA per um | passes |
| line nets at ff, Via4 arrays on the line pins | 0.20 mA a cut (16 cuts) | 0.4 mA a cut | passes |
| strap sites and the piece with their stacks | 46 sites and TERM50's piece, and no supply via elsewhere over an IBRIC cell | every site and piece | passes |
| VSS Metal1 rails at ff | 0.51 mA per um at most | 1 mA per um | passes |
| VDD Metal1 rails at ff | 0.51 mA per um at most, 0.33 beside TERM50 | 1 mA per um | passes |
| grid vias at ff, Via1 to Via4 | 0.11 mA a cut at most (TERM50's piece) | 0.4 mA a cut | passes |
| grid vias at ff, TopVia1, each cut | 0.82 mA at most (TERM50's piece, four cuts) | 1.4 mA a cut | passes |
| TopMetal1 straps at ff | 0.81 mA per um at most | 15 mA per um | passes |

TERM50's legs draw 3.14 mA at ff from its piece, which reaches the TopMetal1
strap over its own stack, so its VDD rail carries no current of its own.
With TopVia1 solved a cut at a time, the piece's four cuts share its current
unevenly (0.82 mA on the worst, against 0.78 mA for an even share). With the
site straps resistive, BIASMIR's rail nodes lie 0.65 to 1.24 mV above the
pins at tt, and TXDRV_X1's tails 1.11 mV above BIASMIR's lowest node.

## 7 CI

`.ci/run` calls `make test` with an empty HOME and prints `signoff/pending`.
It fails when the views, the static currents, `signoff run`, the block
checks, the site check, the row check or the own tests fail. The following table gives the
wall time of each step as `make test` printed it, in a run of `.ci/run` on a
clean clone of commit 8194635 on all 8 cores of this machine, which ended in
`SIGNOFF OPEN`, `BLOCK CHECKS OPEN`, `SITE CHECK PASS` and 492 passed, 0
failed, with exit code 0. The whole run took 9.8 minutes and 46.2
core-minutes (45.2 minutes of user and 1.0 of system time). No run held to
two cores was made for this commit. The setup time is the whole less the
steps.

| step | 8 cores |
|---|---|
| setup (packages present) | 1 s |
| views (GDS, LEF, extraction and the routed block) | 112 s |
| static currents at tt and ff (`make currents`) | 12 s |
| signoff run (all checks, benches and the four faults) | 410 s |
| block checks (current density and IR drop) | 16 s |
| site check (strap sites and line pins) | 1 s |
| own tests (492 cases) | 34 s |
| whole `make test` | 586 s |

The delay and rate repair of TXDRV_X1 and RXAMP adds no step. Its own code,
`char/netcap.tcl`, runs only in its seven test cases, which take well under
a second. The CI runs of commit 8110222 (32.7 core-minutes) and of commit
df60c9f (47.6 core-minutes) ran the same steps, and the spread between them
was not traced.

RXLATCH and RXMSFF add their benches, their logic and fault runs, two cells
to the routed block and the static currents. The following table gives the
run of `.ci/run` on a clean clone of commit 8716260, which holds them, on
all 8 cores. It took 22.3 minutes and 79.5 core-minutes (78.7 of user and
0.8 of system time), 33.3 core-minutes more than the run of commit 8194635,
and ended in `SIGNOFF OPEN`, `BLOCK CHECKS OPEN`, `SITE CHECK PASS` and 528
passed, 1 failed, with exit code 2. The failed case, `currents-stale-ff`,
found that a latch held at an operating point settles on either of its two
solutions, by the order of the extracted netlist's nodes. The static current
runs now start every latch from Q high (`.nodeset`), and the tables of two
extractions agree.

| step | 8 cores |
|---|---|
| views | 110 s |
| static currents | 19 s |
| signoff run | 1155 s |
| block checks | 19 s |
| site check | 4 s |
| own tests (529 cases) | 28 s |
| whole `make test` | 1336 s |

The rxmsff bench sets the sign-off's time. Its runs took 13.1 minutes at tt
and 12.0 minutes at ss, each on one thread, because its six sensitivity runs
come after the PRBS7 period and the rate list. The rxlatch bench took about
6 minutes a corner, and the TXDRV_X1 bench about the same, because its
extracted netlist holds more than 400 devices (design review record BR-6).

The supply-model repair solves the site straps and their cuts in the block
checks, runs one more operating point a corner for the input levels and adds
the worst-neighbour cases. The run of `.ci/run` on a clean clone of commit
bbe8c79 took 28.1 minutes and 100.9 core-minutes (99.9 of user and 1.0 of
system time), while other runs shared the cores, and ended in
`SIGNOFF OPEN` (faults 5 of 5), `BLOCK CHECKS OPEN` (49 of 171 items, the VDD
rails beside TERM50), `SITE CHECK PASS` (106 items) and 582 passed, 0 failed,
4 listed misses, with exit code 0. Against the run of commit 92ae598 (100.1
core-minutes) the block checks took 64 s instead of 31 s, the static
currents 28 s instead of 21 s and the own tests 43 s instead of 38 s, about
0.8 core-minutes more in all.

| step | 8 cores |
|---|---|
| views | 78 s |
| static currents | 28 s |
| signoff run | 1469 s |
| block checks | 64 s |
| site check | 4 s |
| own tests (586 cases) | 43 s |
| whole `make test` | 1688 s |

TERM50's supply piece adds no step. The run of `.ci/run` on a clean clone of
commit 7bbdc5d, which holds it, took 32.6 minutes and 103.3 core-minutes
(102.2 of user and 1.1 of system time), while other runs shared the cores,
and ended in `SIGNOFF OPEN` (faults 5 of 5), `BLOCK CHECKS PASS` (123
items), `SITE CHECK PASS` (110 items) and 612 passed, 0 failed, 3 listed
misses, with exit code 0.

The delay runs, the sampling of the pattern runs at their own crossing delay
and `tests/repro.test` were added next. The run of `.ci/run` on a clean clone
of commit 5282b6e took 27.9 minutes and 101.7 core-minutes (100.6 of user and
1.2 of system time) and ended in `SIGNOFF OPEN` (faults 5 of 5), `BLOCK
CHECKS PASS` (123 items), `SITE CHECK PASS` (110 items) and 635 passed, 0
failed, 3 listed misses, with exit code 0. Its own tests took 181 s against
70 s in the run of commit 7bbdc5d, most of the difference being
`repro-extractions-tt`, which took 142 s of user time when run alone. The
three delay runs take about 35 s (TXDRV_X1) and under 10 s each (RXAMP, C2S)
a corner on one thread, about 1.5 core-minutes at tt and ss, so the change
adds about 3.9 core-minutes, against the 4 it was given. The spread between
CI runs of the same steps (91.9 to 103.3 core-minutes in the runs of commits
bbe8c79 to 5282b6e) is larger than that.

| step | 8 cores |
|---|---|
| views | 116 s |
| static currents | 32 s |
| signoff run | 1284 s |
| block checks | 58 s |
| site check | 5 s |
| own tests (635 cases) | 181 s |
| whole `make test` | 1677 s |

The clock repair of RXLATCH and RXMSFF adds three benches at ss, each on
one thread: rxmsff_fullclk (seven PRBS7 runs, 25.6 minutes), rxmsff_kitclk
(6.3 minutes) and rxlatch_kitclk (7.6 minutes), about 40 core-minutes in
all, and the clock figures of the rxlatch and rxmsff benches, which add no
run. The run of `.ci/run` on a clean clone of commit 0d51052 took 33.8
minutes and 106.4 core-minutes (105.4 of user and 1.1 of system time) and
ended in `SIGNOFF FAIL` on two rows (`rxlatch_swing` at ss, which is now
pending, and `rxmsff_kitclk_sense`, whose bench now puts the flip-flop's
clock near mid-bit, section 5), `BLOCK CHECKS PASS` (130 items),
`SITE CHECK PASS` (110 items) and 647 passed, 0 failed, 3 listed misses,
with exit code 2. The rxmsff_fullclk bench now sets the sign-off's time.

The rxmsff_clkenergy bench (two extracted RXMSFF in one PRBS7 run, at tt and
ss) adds about 30 core-minutes. The run of `.ci/run` on a clean clone of
commit 7225e89 took 39.8 minutes and 191.1 core-minutes (190.3 of user and
0.9 of system time) and ended in `SIGNOFF OPEN`, `BLOCK CHECKS PASS` (130
items), `SITE CHECK PASS` (110 items) and 648 passed, 0 failed, 3 listed
misses, with exit code 0. In that run the rxmsff_fullclk bench at ss took
27 minutes, and it sets the sign-off's time. The runs of commit 7225e89
made while two other ngspice runs shared the machine, and of commit
f13784e, which has the same circuits, ended in `SIGNOFF FAIL`, because that
bench had not finished within the 30 minutes that signoff allows a run by
default; rxmsff_clkenergy at tt took 25 minutes in the latter. Both benches
now have 45 minutes (`minutes` in `signoff/ibric.toml`).

| step | 8 cores |
|---|---|
| views | 69 s |
| static currents | 27 s |
| signoff run | 2074 s |
| block checks | 86 s |
| site check | 5 s |
| own tests (648 cases) | 126 s |
| whole `make test` | 2388 s |

The row check (`make row-check`, section 6 of `doc/template.rst`) runs on
the seven GDS files in about 0.3 s, and its 15 cases in `tests/rows.test`
take about 8.5 s (7.3 s of user and 1.2 s of system time), about 0.15
core-minutes in all. The run of `.ci/run` on a clean clone of commit
4c1fdef, which holds the check and the redrawn VSS sites, took 46.0 minutes
and 219.4 core-minutes (218.4 of user and 1.1 of system time) and ended in
`SIGNOFF OPEN`, `BLOCK CHECKS PASS` (130 items), `SITE CHECK PASS` (110
items), `rows: PASS` and 663 passed, 0 failed, 3 listed misses, with exit
code 0. Against the run of commit 7225e89, from which the datasheet was
written before, its swings moved by at most 0.3 mV (RXLATCH at ss), its
clock edges by at most 1.6 ps (RXMSFF at ss), and no verdict of the
datasheet changed. The part of this that the redrawn pads make and the
spread between two extractions (design review record BR-15) were not told
apart.

| step | 8 cores |
|---|---|
| views | 78 s |
| static currents | 30 s |
| signoff run | 2387 s |
| block checks | 94 s |
| site check | 7 s |
| row check | 0 s |
| own tests (663 cases) | 161 s |
| whole `make test` | 2758 s |

## 8 Layout of the repository

| folder | contents |
|---|---|
| `mag/` | layouts, written by their draw scripts |
| `cdl/` | schematics, hand-written |
| `lef/` | committed LEF abstracts |
| `verilog/` | Verilog models of the CML cells |
| `bench/` | ngspice benches, one per cell |
| `char/` | Tcl measurement code and the datasheet generator |
| `scripts/` | Magic and KLayout batch scripts, draw scripts, the bias-track, strap-site and stacked-row checks |
| `flow/` | the routed block's ORFS configuration, netlist, floorplan and grid scripts, and its current-density and IR-drop checks |
| `signoff/` | `ibric.toml`, the locked limits and `pending` |
| `tests/` | tcltest cases, their inputs (`cases/`) and the fault patches (`faults/`) |
| `doc/` | the template, the design review record and the generated datasheet |
