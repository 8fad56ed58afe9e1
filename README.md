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
| `make test` | rebuilds every view, runs the static currents (`make currents`), the sign-off, the routed block's current-density and IR-drop checks (`make block-checks`), the cells' strap-site and line-pin check (`make site-check`) and the project's own tests (`tclsh tests/all.tcl`, closing line `N passed, N failed`), whose hand checks read the sign-off's bench runs and the current runs |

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
The following table gives the state of each cell. Figures are from the CI run
of commit e357b33 (section 6), on the netlists that `signoff extract` writes
with wire resistance and capacitance (`parasitics = "rc"`).

| cell | size (um) | state |
|---|---|---|
| TERM50 | 6.72 x 7.56 | DRC, LVS, LEF, abutment and original pass. Legs 49.98 ohm at tt and 52.43 ohm at ss, 0.014% apart |
| BIASMIR | 25.92 x 7.56 | DRC, LVS, LEF, abutment and original pass. Unit current 49.7 uA at tt and 36.5 uA at ss, supply 107 uA at tt |
| TXDRV_X1 | 177.12 x 7.56 | DRC, LVS, LEF, abutment, original and logic pass. Into one TERM50 and 200 fF a leg: swing 114.8 mV at tt and 72.1 mV at ss, supply 3073 uA and energy 1466 fJ at tt. Delay 77.4 ps at tt and 86.1 ps at ss, and a rate of 2.5 Gb/s at ss, miss their rows |
| RXAMP | 46.08 x 7.56 | DRC, LVS, LEF, abutment, original and logic pass. From a 70 mV line input into 20 fF a leg: swing 226.7 mV at tt and 146.9 mV at ss, rate 5 Gb/s at ss, supply 569 uA and energy 273 fJ at tt, input offset -16.9 to 16.5 mV (three sigma of 30 samples about the mean). Delay 80.5 ps at tt and 88.3 ps at ss misses its row |
| C2S | 16.80 x 7.56 | DRC, LVS, LEF, abutment, original and logic pass. From a 240 mV CML input into a kit `sg13g2_inv_1`: output share of VDD 99.98% at tt and 99.96% at ss, delay 137.7 ps at tt and 192.1 ps at ss, rate 8 Gb/s at tt and 6.4 Gb/s at ss, supply 132.7 uA and energy 69.2 fJ at tt. Every row is met |

Everything that is not built or not met yet is a row of `signoff/pending`
with its reason, and CI prints that list. For Release 1 these are the delay
rows of TXDRV_X1 and RXAMP and TXDRV_X1's rate at ss (design review records
BR-4 and BR-5), the current density at ff of the routed block's VDD rails,
line wires and pin-access segments (BR-8), the margin of TXDRV_X1's line pins, the tail
unit's compliance, and Liberty with its arcs, which come in Release 2. No
release is cut while the list holds a row.

## 5 Routed block

`flow/` holds the block `ibric_r1`, which ORFS places and routes on the kit's
ihp-sg13g2 platform (`make block`, into `build/block`). A kit tie cell
enables BIASMIR, whose NB drives the TAILB pins of every cell. TXDRV_X1 takes
its CML inputs from block pins and drives TERM50 and RXAMP over the line nets
`line_p` and `line_n`, RXAMP drives C2S, and a kit `sg13g2_dfrbp_1` captures
C2S's output behind a kit clock buffer. The structural netlist skips
synthesis (`SYNTH_NETLIST_FILES`), because the IBRIC cells have no Liberty
yet.

The floorplan script places every IBRIC cell with `place_inst` on an R0 row
in R0 orientation and fixes it before the kit cells are placed, and
`flow/report.tcl` fails the build when a cell lies on an MX row or in a flip
other than R0 or MY. The line nets have a non-default rule of 1.2 um on
Metal2 to Metal5 with eight-cut via arrays. The power grid has Metal1
followpins, a TopMetal1 and TopMetal2 ring, TopMetal1 VSS straps over TXDRV_X1, and
VDD and VSS straps beside TERM50 and the other cells. The router works on abstracts of the cells
(`flow/abstract.tcl`, design review record BR-9), and the block's GDS holds
the drawn cells.

signoff's `routed` check passes on this block (the kit's DRC and netgen LVS
of its GDS). The project's own checks (`flow/block_dump.tcl` in OpenROAD,
then `flow/block_checks.tcl`) solve the grid twice. The IR drop and the grid
loads are judged at the tt currents of `flow/currents_tt.txt`, and current
density at the ff currents of `flow/currents_ff.txt`, because every tail
follows BIASMIR's unit current, which is highest at ff. A line net carries at
most half the sum of its listed pins' currents, which is one leg's current
for a driver and its TERM50. The following table gives the figures of
`make block` and `make block-checks` on commit cd88f95 on this machine, held
to two cores.

| check | figure | limit | state |
|---|---|---|---|
| IR drop at tt, tail VSS against BIASMIR's VSS | 0.79 to 0.99 mV | 2 mV | passes (model limits in BR-10) |
| line nets at ff, 1.2 um wires | 2.63 mA per um | 2 mA per um | fails, pending |
| line nets at ff, eight-cut vias | 0.39 mA a cut | 0.4 mA a cut | passes |
| line nets at ff, 0.2 um pin-access segments | 15.8 mA per um | 2 mA per um | fails, pending |
| VDD Metal1 rails of the IBRIC row at ff | up to 6.58 mA per um | 1 mA per um | fails, pending |
| VSS Metal1 rails at ff | 0.71 mA per um at most | 1 mA per um | passes |
| grid vias of VDD and VSS at ff | 0.35 mA a cut (Via1 to Via4), 0.87 mA a cut (TopVia1) | 0.4 and 1.4 mA a cut | passes |

## 6 CI

`.ci/run` calls `make test` with an empty HOME and prints `signoff/pending`.
It fails when the views, `signoff run`, the block checks or the own tests
fail. The following table gives the wall time of each step as `make test`
printed it, in two runs of `.ci/run` on a clean clone of commit e357b33 on
this machine: one on all 8 cores, one held to two cores with
`taskset -c 0,1`. Both ended in `SIGNOFF OPEN` and `BLOCK CHECKS OPEN` with
exit code 0, and both gave the same block-check figures. The setup time is the
whole less the four steps.

| step | 8 cores | 2 cores |
|---|---|---|
| setup (packages present) | 1 s | 1 s |
| views (GDS, LEF, extraction and the routed block) | 132 s | 148 s |
| signoff run (all checks, benches and the four faults) | 388 s | 1138 s |
| block checks (current density and IR drop) | 7 s | 8 s |
| own tests (352 cases) | 17 s | 26 s |
| whole `make test` | 545 s | 1321 s |

The TXDRV_X1 bench takes most of the sign-off, because its extracted netlist
holds more than 400 devices (design review record BR-6).

## 7 Layout of the repository

| folder | contents |
|---|---|
| `mag/` | layouts, written by their draw scripts |
| `cdl/` | schematics, hand-written |
| `lef/` | committed LEF abstracts |
| `verilog/` | Verilog models of the CML cells |
| `bench/` | ngspice benches, one per cell |
| `char/` | Tcl measurement code and the datasheet generator |
| `scripts/` | Magic and KLayout batch scripts, draw scripts, the bias-track and strap-site checks |
| `flow/` | the routed block's ORFS configuration, netlist, floorplan and grid scripts, and its current-density and IR-drop checks |
| `signoff/` | `ibric.toml`, the locked limits and `pending` |
| `tests/` | tcltest cases, their inputs (`cases/`) and the fault patches (`faults/`) |
| `doc/` | the template, the design review record and the generated datasheet |
