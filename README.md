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
| `make` | rebuilds every view (GDS, LEF, extracted netlists) and runs `signoff run signoff/ibric.toml` |
| `make test` | rebuilds every view, runs the sign-off, then runs the project's own tests (`tclsh tests/all.tcl`, closing line `N passed, N failed`), whose hand checks read the sign-off's bench runs |

`make mag` redraws the layouts from `scripts/draw_*.tcl`, and `make lef-update`
copies freshly written LEF into `lef/`. The sign-off compares the committed
`lef/` with the LEF built in each run.

## 2 Tools

The following tools are needed. They come with the machine image, and
`scripts/setup.sh` checks that each is there.

| tool | use |
|---|---|
| Magic 8.3 | layouts (`mag/`), GDS and LEF |
| netgen | LVS, run by `signoff` |
| KLayout 0.30 with its Python module | the kit's DRC, and EXTBlock added to the GDS (`scripts/add_extblock.py`) |
| ngspice 45 | benches in `bench/` |
| OpenROAD | the routed block (not built yet) |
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

## 4 Contents

The following table gives the state of each Release 1 cell. Figures are from
the sign-off run of section 5 (commit 5a030c8), on the netlists that
`signoff extract` writes with wire resistance and capacitance
(`parasitics = "rc"`).

| cell | size (um) | state |
|---|---|---|
| TERM50 | 6.72 x 7.56 | DRC, LVS, LEF, abutment and original pass. Legs 49.98 ohm at tt and 52.43 ohm at ss, 0.014% apart |
| BIASMIR | 25.92 x 7.56 | DRC, LVS, LEF, abutment and original pass. Unit current 49.7 uA at tt and 36.5 uA at ss, supply 107 uA at tt |
| TXDRV_X1 | 177.12 x 7.56 | DRC, LVS, LEF, abutment, original and logic pass. Into one TERM50 and 200 fF a leg: swing 114.7 mV at tt and 72.0 mV at ss, supply 3073 uA and energy 1466 fJ at tt. Delay 77.1 ps at tt and 86.3 ps at ss, and a rate of 2.5 Gb/s at ss, miss their rows |
| RXAMP | 46.08 x 7.56 | DRC, LVS, LEF, abutment, original and logic pass. From a 70 mV line input into 20 fF a leg: swing 226.7 mV at tt and 146.9 mV at ss, rate 5 Gb/s at ss, supply 569 uA and energy 273 fJ at tt, input offset 16.5 mV (mean plus three sigma of 30 samples). Delay 80.5 ps at tt and 88.3 ps at ss misses its row |
| C2S | | not drawn yet |

Everything that is not built or not met yet is a row of `signoff/pending`
with its reason. CI prints that list.

## 5 CI

`.ci/run` calls `make test` with an empty HOME and prints `signoff/pending`.
It fails when the own tests or `signoff run` fail. The following table gives
the wall time of each step as `make test` printed it, in two runs of `.ci/run`
on a clean clone of commit 5a030c8 on this machine: one on all 8 cores, one
held to two cores with `taskset -c 0,1`. Both ended in `SIGNOFF OPEN` with
exit code 0. The setup time is the whole less the three steps.

| step | 8 cores | 2 cores |
|---|---|---|
| setup (packages present) | 1 s | under 1 s |
| views (GDS, LEF, extraction) | 9 s | 10 s |
| signoff run (all checks, benches and the four faults) | 340 s | 748 s |
| own tests (250 cases) | 12 s | 13 s |
| whole `make test` | 362 s | 771 s |

The TXDRV_X1 bench takes most of the sign-off, because its extracted netlist
holds more than 400 devices (design review record BR-6).

## 6 Layout of the repository

| folder | contents |
|---|---|
| `mag/` | layouts, written by their draw scripts |
| `cdl/` | schematics, hand-written |
| `lef/` | committed LEF abstracts |
| `bench/` | ngspice benches, one per cell |
| `char/` | Tcl measurement code |
| `scripts/` | Magic and KLayout batch scripts, draw scripts, the bias-track check |
| `signoff/` | `ibric.toml`, the locked limits and `pending` |
| `tests/` | tcltest cases, their inputs (`cases/`) and the fault patches (`faults/`) |
| `doc/` | the template, the design review record |
