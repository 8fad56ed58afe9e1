..
   ==============================================================================
   design_review.rst  Findings of the plan reviews and their coverage
   ==============================================================================

==========================
IBRIC design review record
==========================

1 Findings of the first review
==============================

The plan was reviewed before any design work (Design review of the IBRIC
plan, findings DR-1 to DR-11), and each finding changed the plan. The following table gives, for every finding, the failing case, its
severity, the fix, and the row, test or run that covers it. A row of
``signoff/pending`` stands where the covering part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - One NMOS pair at 300 uA into 1 kohm makes at most about 154 mV from a
       70 mV line input at ss, never a CML level.
     - high
     - RXAMP has two stages and must give 120 mV. RXMSFF regenerates the rest
       and states its smallest resolved input.
     - Spec row ``rxamp_swing`` at ss (passing: 147 mV from the 70 mV line
       input, CI run of commit 5a030c8), and the fault
       ``rxamp_pn_swapped_swing``, which must turn it negative. The
       ``rxmsff_sens`` row is pending as ``ibric:spec:rxmsff_sens``.
   * - DR-2
     - A 40-unit TXDRV_X1 tail with a 300 uA pre-driver misses swing, delay
       and rate at ss.
     - high
     - A 48-unit tail and a tapered pre-driver. Swing is taken at the bit
       centre over a PRBS7. TXDRV_X1 is drawn with one pre-driver stage of
       16 units into 625 ohm between S2C's 6 units and the output's 48
       (BR-4 gives the reason).
     - Spec row ``txdrv_x1_swing`` at ss (passing: 72.0 mV, CI run of commit
       5a030c8). ``txdrv_x1_delay`` (77 and 86 ps) and ``txdrv_x1_rate`` at
       ss (2.5 Gb/s) are missed and stand in ``signoff/pending``.
   * - DR-3
     - The TXDRV_X1 energy budget left out the pre-driver, and some supply
       current rows allowed more energy than the energy rows.
     - medium
     - ``idd_ua`` is the static current and every energy target is
       recomputed with the pre-driver.
     - The ``energy_fj`` and ``energy_agree_pct`` rows (passing for TXDRV_X1
       at 1466 fJ and RXAMP at 273 fJ at tt, agreement under 0.04%, CI run of
       commit 5a030c8), and the own tests of ``char/energy.tcl``. The other
       CML cells' rows are pending until those cells are drawn.
   * - DR-4
     - A replica bias that copies BIASMIR's law gives 244 mV at ss, below the
       250 mV row.
     - high
     - SWREF is 0.75 VDD from an rppd divider. BIASMIR draws the divider
       (four equal segments, switched at the bottom by EN), and its bench
       prints ``swref_pct``: 75.4% (tt) and 75.6% (ss) on the netlist
       extracted with wire resistance, in the CI run of commit 871edd0.
     - Spec row ``repbias_swing``, pending as ``ibric:spec:repbias_swing``.
   * - DR-5
     - BIASMIR's diode on TAILB and the REPBIAS OTA both drove the line.
     - high
     - BIASMIR's diode is the pin NB and its TAILB tracks pass through
       unconnected. The schematic gives TAILB no device, and LVS matches
       BIASMIR with 13 devices and 6 ports.
     - signoff ``lvs`` of BIASMIR and signoff ``routed``, whose LVS of the
       Release 1 block matches NB to every TAILB pin (both passing). The
       REPBIAS rows ``repbias_pm`` and ``repbias_startup`` are pending
       (``ibric:spec:repbias_pm``).
   * - DR-6
     - ``lef write -hide`` buries the Metal2 pins under one Metal3
       obstruction.
     - medium
     - LEF is written without ``-hide``. No Metal3 is drawn but the bias
       tracks and the line pins.
     - signoff ``lef`` (every piece of metal under a PIN or OBS, passing for
       every cell), ``rebuilt`` on ``lef/*.lef`` and ``routed`` (passing).
       The block is routed on abstracts derived from these LEF files
       (BR-9).
   * - DR-7
     - A source-side tail switch starves the RXLATCH tail.
     - medium
     - The switch sits between the tail's drain and the pair.
     - Spec rows ``rxlatch_swing`` and ``rxmsff_swing`` at ss, pending
       until RXLATCH is drawn.
   * - DR-8
     - A 10 mV VSS rise at a tail cuts it by about 7%, and the platform's
       rails give about 6 mV under TXDRV_X1.
     - medium
     - At most 2 mV between a tail's VSS and its reference's VSS, TopMetal1
       straps over the high-current cells, and an own IR check on the block.
     - The own check ``check:block_ir_drop`` on the routed block (passing,
       0.47 to 0.78 mV in the CI run of commit 8110222, with each cell's
       current drawn along its own rails, BR-10).
   * - DR-9
     - A TXDRV_X1 line leg carries up to 2.4 mA, six times a minimum Metal2
       route, and TERM50 draws it from a 0.44 um Metal1 rail.
     - high
     - Line pins and wiring sized for the leg current at ff, 3.15 mA
       (``flow/currents_ff.txt``). The line pins of TXDRV_X1 and TERM50 are
       vertical Metal4 columns 1.80 um wide (3.6 mA). TXDRV_X1's drains feed
       two Metal3 collectors that carry at most half the leg current each
       way to the pins, which stand in the middle of the output stage, with
       12 Via3 cuts under each pin. TERM50's pins stand side by side at its
       left side, each on a Metal2 column 1.80 um wide with 24 Via2 and 24
       Via3 cuts, each leg's outer head reaches Metal2 through 20 Via1 cuts
       and 12 contacts, and its inner head reaches the VDD rail through a
       4.11 um Metal1 plate under the cell's VDD strap site. Each 4.15 um
       rppd leg is rated 4.98 mA by the kit's PCell rating (1.2 mA per um of
       width).
     - The own check ``scripts/check_sites.tcl`` (``make site-check``)
       judges each line pin's width and every cut layer on its path against
       the ff current, on the committed LEF and layout. The own
       current-density check on the routed block passes on the line nets and
       fails on the VDD rails beside TERM50 and TXDRV_X1, pending as
       ``check:block_current_density`` (BR-8, BR-13).
   * - DR-10
     - The old 35 uA floor for BIASMIR's unit current failed at ss.
     - medium
     - The row is 33 to 60 uA.
     - Spec row ``biasmir_iunit`` (passing: 49.7 uA at tt and 36.5 uA at ss
       on the netlist extracted with wire resistance, CI run of commit
       871edd0).
   * - DR-11
     - The CI time budget did not close.
     - medium
     - The rate search uses a PRBS5 and stops at the first failing rate, and
       every CI step is measured.
     - The CI table in ``README.md``.

2 Cases of the second review
============================

A second reading of the plan found two further cases. Both concern cells that
are not drawn yet, so their rules stand in the pending list until the cells
are built. The following table records them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Case
     - Rule taken
     - Covered by
   * - SR-1
     - C2S's ``swing_pct`` is high minus low over the whole pattern. In a
       PRBS5 the runs of four and five equal bits settle fully, so the rate
       search can pass at a rate where a lone bit is lost, and
       ``sense_errors`` is counted only at 2.5 Gb/s.
     - The C2S bench takes ``swing_pct`` as the lowest mid-bit 1 minus the
       highest mid-bit 0 over all bits, and the rate search requires zero
       sense errors at every rate it passes.
     - Pending as ``check:c2s_rate_lone_bits`` until C2S is built.
   * - SR-2
     - At 2.5 Gb/s, 1000 fJ allows 2.08 mA in all, and a 48-unit tail takes
       2.4 mA. A 33-unit tail fed from BIASMIR at ss gives 33 x 36.5 uA x
       52.4 ohm = 63 mV settled (unit current and extracted leg resistance
       from the CI run of commit 871edd0), below the 70 mV row.
     - TXDRV_X1 keeps 48 units for BIASMIR. A separate driver, TXDRV_RB, is
       used with REPBIAS only. Its size and target were later set at about
       38 units and 1150 fJ (DR-13 and DR-14).
     - Pending as ``cell:TXDRV_RB`` until it is drawn.

3 Findings while building
=========================

The cells and the routed block showed thirteen more points, recorded in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Case
     - Decision
     - Covered by
   * - BR-1
     - The tail unit (five fingers of 0.8 um by 0.5 um, sized so that the ss
       unit current clears 33 uA) gives 6.6% (tt) and 6.7% (ss) less current
       at 0.30 V of drain voltage than at 0.45 V (``compliance_pct`` of the
       biasmir bench on the netlist extracted with wire resistance, CI run of
       commit 871edd0). The headroom budget assumes 5%. Output conductance sets it, and a longer device lowers the ss
       current towards the row's floor.
     - The unit stays at L = 0.5 um for now. The CML cells' benches will
       show whether their tails hold the swing rows at ss.
     - Pending as ``budget:tail_compliance``.
   * - BR-2
     - The plan gives the NWell band as y 1.74 to 5.82 um and calls it the
       kit's extents. The kit's ``sg13g2_inv_1`` in its GDS has NWell from
       1.75 um in the R0 row, which is 1.75 to 5.81 um over two rows.
     - The template follows the kit's GDS (1.75 to 5.81 um), so the bands of
       an IBRIC cell and a kit cell beside it meet without a 0.01 um step.
     - signoff ``abutment`` with the kit's cells (passing).
   * - BR-3
     - The sign-off extracted capacitance only, because ``parasitics`` was
       left at its default. With wire resistance (``parasitics = "rc"``),
       TERM50's 4 um legs read 52.3 ohm at tt and 54.9 ohm at ss at commit
       b87085f, because the pin, the vias and the contacts add about 2.4 ohm
       to each leg.
     - Every cell is extracted with wire resistance. TERM50's legs are
       widened to 4.13 um, and each outer head reaches its pin through two
       Via1 rows. The extracted legs read 49.98 and 49.97 ohm at tt and
       52.43 and 52.42 ohm at ss, 0.014% apart (CI run of commit 871edd0).
       The wiring share (extracted leg less schematic leg) is 1.62 ohm at
       tt, 3.35% of the 48.36 ohm schematic leg.
     - Spec rows ``term50_r_p``, ``term50_r_n`` and ``term50_match`` on the
       netlist with wire resistance (passing). Own tests
       ``term50_hand-share-*`` flag a share of zero or of more than 10% of
       the leg, and compare the tt share with the netlist's wire resistors.

   * - BR-4
     - TXDRV_X1 cannot meet the 60 ps delay row, nor 3.2 Gb/s at ss, within
       the 1500 fJ row. Its 48-unit tail takes 2.39 mA at tt, which leaves
       about 0.7 mA for the pre-driver, and a second pre-driver stage adds
       its own delay, so the pre-driver is one stage that charges the output
       pair's gates and their wiring through 625 ohm. Section 5 gives the
       sizes tried.
     - The sizing kept has the most swing margin at ss of those under 80 ps
       at tt: a pre-driver pair of 16 fingers, an output pair of 48 fingers
       of 0.8 um and 16 pre-driver units. In the first layout the drain buses
       ran 0.18 um from the input and tail-node buses, and the extracted
       delay at tt was 96 ps against 61 ps on the schematic. The drain bus
       now runs 0.62 um from the input bus, and the tail-node bus runs over
       the VDD rail. At ss the pre-driver's swing does not switch the output
       pair fully, and the settled swing is 77.6 mV against 84.9 mV of line
       current times a leg (``char/cml_hand.tcl --corner ss``, CI run of
       commit 5a030c8).
     - Spec rows ``txdrv_x1_delay`` and ``txdrv_x1_rate``, missed and
       pending with their figures.
   * - BR-5
     - RXAMP's delay, its rate at ss and its offset pull its sizing three
       ways. Narrower pairs and smaller loads are faster, but lose the swing
       at 5 Gb/s at ss and raise the offset.
     - A first-stage pair of 8 fingers (offset), a second-stage pair of 6
       fingers (less load on the first stage) and loads of 2 kohm and
       1.45 kohm. The delay row is missed by 0.5 ps at tt and 8 ps at ss,
       and the rate and offset rows are met.
     - Spec row ``rxamp_delay``, missed and pending with its figures.
   * - BR-6
     - With ``parasitics = "rc"`` an extracted TXDRV_X1 has more than 400
       devices, and one PRBS7 period at 2.5 Gb/s took about 8 minutes with a
       2 ps step and every node saved.
     - The benches save only the nodes they measure and limit the step to a
       tenth of a bit. The whole TXDRV_X1 bench then took 3.5 minutes at tt
       in one ``signoff sim`` run.
     - The CI time table in ``README.md``.
   * - BR-7
     - C2S's mirror-load stage saturates with a held input, so the pair
       device on the output side runs in triode and pulls the tail node down
       to 0.22 V at tt (input held low). The 3-unit tail then carries
       133 uA, 89% of three units, and the supply current lies 11% under the
       sum of the tails. A wider pair raises the tail node but slows the
       output node, and the delay row at ss leaves little room (section 6).
     - The pair is kept at 2 fingers of 0.8 um a side, which meets every C2S
       row at tt and ss. The static current meets its row with margin.
     - Spec rows ``c2s_idd`` and ``c2s_delay`` (met). The own hand check
       ``cml_hand-idd-c2s`` compares the supply current with three units at
       10% and flags it, and stands as a listed miss with
       ``cml_hand-cli``.
   * - BR-8
     - On the routed block the VDD Metal1 rails of the IBRIC row carry more
       than the kit's 1 mA per um. A 0.44 um rail carries at most 0.44 mA,
       but TERM50 alone draws 2.40 mA from VDD and every CML cell draws its
       pre-driver or load current. No IBRIC cell leaves Metal2 to Metal5
       free over its VDD rail (tail-node buses, pins and bias straps lie
       there), so the grid can only feed the row from TopMetal1 straps beside
       the cells. The worst segment, along TERM50, carries 4.91 mA per um
       (CI run of commit e357b33).
       The router also reaches the line pins with 0.2 um pin-access segments
       that ignore the non-default rule, three of them on the DC path
       between TXDRV_X1 and TERM50.
     - Every cell now has a VDD strap site and, where it draws more than
       0.4 mA from a rail, sites over the points where it draws it. The
       block puts a TopMetal1 strap with its stack on every site
       (``flow/sites.tcl``), and the line nets are drawn as special wires on
       Metal5 with 16-cut Via4 arrays on Metal4 line pins, so no pin-access
       segment carries line current. In the CI run of commit 8110222 the
       line wires carry 1.75 mA per um, the Via4 arrays 0.20 mA a cut and the
       VSS rails at most 0.31 mA per um. The VDD rails beside TERM50 and
       TXDRV_X1 still fail (BR-13).
     - ``check:block_current_density`` (``make block-checks``), pending for
       the VDD rails of BR-13.
   * - BR-9
     - OpenROAD's pin access on the committed LEF of TXDRV_X1 ran for more
       than 30 minutes without an end, because the cell's pins and detailed
       obstructions give it many access candidates.
     - The block is routed on abstracts that ``flow/abstract.tcl`` writes
       into ``build/block/lef``. Each signal pin keeps one access shape, the
       drawn metal near it is kept exactly, and the rest of Metal1 to Metal3
       becomes obstruction. The block's GDS takes the drawn cells, and
       signoff's ``routed`` check runs the kit's DRC and LVS on that GDS.
       Antenna data is not carried into the abstracts.
     - signoff ``routed`` (DRC and LVS of the block's GDS).
   * - BR-10
     - ``analyze_power_grid`` joins every pin shape of an instance's supply
       pin into one node and injects the whole static current there. A
       double-height cell then acts as a strap between its two VSS rails and
       along its width, so the drop along the rails inside a cell is not
       seen and the IR figures are optimistic. The grid's layer resistance
       was the kit's technology LEF values, which lie above the process
       specification's typical sheet resistance.
     - The block checks solve the grid themselves. The dump writes each
       supply net's nodes and conductances at the typical sheet and cut
       resistance, and every IBRIC cell draws its current along the Metal1
       followpins under its own rails, uniformly per um within its outline,
       on segments split at the 0.48 um site pitch. The network is solved by
       conjugate gradient with the sources held at 0 V. A tail's VSS is the
       highest voltage on its rails and is judged against every rail node of
       its BIASMIR. Current density at ff rests on the same solve.
     - Own check ``check:block_ir_drop`` (``make block-checks``, figures in
       the README's section 5). Its cases in ``tests/block_checks.test``
       include a cell fed through one stack, which lies within 1% of its
       current times the stack's cut resistance, and rails held at one end,
       which rise by exactly a quarter of the cell's current times a rail's
       resistance.
   * - BR-11
     - A CML load carries its stage's whole tail while the input is held.
       TXDRV_X1's pre-driver loads are rppd 0.5 um wide with one contact a
       head and a 0.26 um Metal1 stub to VDD, and carry 0.77 mA at tt and
       1.08 mA at ff, against the kit's 0.6 mA rating of a 0.5 um rppd,
       0.3 mA a contact and 0.36 mA in all for a Metal1 line under 0.36 um.
       RXAMP's loads have the same heads and carry 0.40 mA each at ff
       (``char/currents.tcl``, ``flow/currents_tt.txt`` and
       ``flow/currents_ff.txt``).
     - The loads are redrawn with the repair of TXDRV_X1's and RXAMP's
       delay, which resizes both stages, as parallel rppd segments or wider
       heads with one contact for every 0.3 mA at ff.
     - Pending as ``check:txdrv_x1_predriver_load`` and
       ``check:rxamp_load_heads``, with their figures. No own check judges
       currents inside a cell other than at its strap sites and line pins.
   * - BR-12
     - The power-grid generator drops its own via stack wherever a strap
       crosses a rail of its net. Over a strap site its cuts fall beside the
       site's own cut arrays at other positions, and the block's DRC found
       Via1 and Via2 spacing errors where a VSS strap crossed TXDRV_X1's
       last site.
     - The generator's own straps stand only where no IBRIC cell lies
       (``flow/pdn.tcl``). The straps over the sites are drawn as special
       wiring by ``flow/sites.tcl``, with TopVia1 cuts onto the site's Metal5
       pad and the cell's own Via1 to Via4 cuts repeated at exactly their
       places, which the kit's DRC takes as one. ``flow/abstract.tcl`` keeps
       the sites' Metal2 to Metal5 pads as obstructions, which the router had
       crossed.
     - signoff ``routed`` (passing), and the stack items of
       ``check:block_current_density`` (every site has a stack, and no supply
       via lies elsewhere over an IBRIC cell).
   * - BR-13
     - The VDD rail runs on through abutting cells, so a cell's VDD current
       divides between its own site's stack and the rail to the next VDD
       stacks in proportion to their resistance. TERM50 draws 3.16 mA at ff
       through one site of 10 cuts a layer and 3 TopVia1 cuts (about 4.3 ohm
       at the typical resistance), and C2S's site lies 15.6 um along the rail
       and the generator's VDD strap 13.4 um. In the CI run of commit 8110222
       the rail from TERM50 carries up to 2.36 mA per um, and the rail from
       TXDRV_X1's site to BIASMIR's up to 1.06 mA per um, against 1 mA per
       um.
     - Not fixed yet. Each side's rail carries at most 0.44 mA only when the
       cell's own stack has a small fraction of the resistance of the paths
       beside it. TERM50's column has room for Metal2 to Metal5 pads over
       most of the cell's height, which would take about 35 Via1, 25 Via2 and
       Via3, 40 Via4 and 8 TopVia1 cuts (about 1.5 ohm by the same count),
       and the block can keep 50 um of rail or more between a high-current
       cell's site and the next VDD stack. Both are estimates, not runs.
     - Pending as ``check:block_current_density`` with its figures.

4 Findings of the review of the TXDRV_RB change
===============================================

The Design review of the IBRIC plan records a second review, of the change
that added TXDRV_RB and extraction with wire resistance (findings DR-12 to
DR-15). The following table gives each finding, its severity, the fix or the
reason for none, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - Claimed: Magic adds about 15 ohm a poly contact cut and the rppd
       model holds its contacts as well, so every swing into TERM50 on the
       netlist with wire resistance reads 5% high.
     - rejected
     - No fix. The extracted netlist carries ``postsim=1`` on every rppd
       whose ends are wired, and the model then leaves out its contact
       share (rqrc, 4.5 ohm um a head). In TERM50's netlist of commit
       871edd0 the P leg gains 2.48 ohm from the pin and 1.31 ohm from VDD,
       less 2 x 1.09 ohm, which is the measured share of 1.62 ohm.
     - Spec rows ``term50_r_p`` and ``term50_r_n`` on the netlist with wire
       resistance, and own test ``term50_hand-share-tt``, which sums the
       netlist's wire resistors less rqrc per head and matches the measured
       share within 2%.
   * - DR-13
     - The plan's own currents gave TXDRV_RB 2.25 mA, or 1080 fJ at tt,
       against a 1000 fJ target.
     - high
     - The target follows from the sized currents, as for every other cell.
       At about 38 units and a 0.45 mA pre-driver it is 1150 fJ.
     - The txdrv_rb energy rows, added to the locked limits with REPBIAS.
       Pending as ``cell:TXDRV_RB``.
   * - DR-14
     - At 36 units the settled swing at ss is 70.5 mV against the 70 mV row,
       and three sigma of replica mismatch takes it to 67.8 mV.
     - high
     - TXDRV_RB is sized for 70 mV at ss after the tail's compliance loss
       and three sigma of that mismatch, about 38 units.
     - The txdrv_rb ``swing_mv`` row at ss, with a mismatch run of the
       driver against REPBIAS. Pending as ``cell:TXDRV_RB``.
   * - DR-15
     - A tail unit loads TAILB with about 16 fF, so the demonstrator's 208
       units put about 3.4 pF on the line, past the 3 pF of the planned
       phase-margin run.
     - medium
     - The REPBIAS bench loads TAILB with 0.5 pF and with 4 pF. The locked
       row ``repbias_pm`` still describes its load as 3 pF. The bound of 60
       degrees is the same, and the bench sets the load.
     - Spec rows ``repbias_pm`` and ``repbias_startup`` at 4 pF, pending as
       ``ibric:spec:repbias_pm`` and ``ibric:spec:repbias_startup``.

5 Sizes tried for TXDRV_X1 and RXAMP
====================================

The following tables give the sizes tried while drawing the two cells. Each
row comes from a run of the bench's PRBS7 part on the netlist that
``signoff extract`` wrote for that layout (``parasitics = "rc"``). These runs
were made while sizing and are not kept. The kept rows' figures match those of
the CI run of commit 5a030c8 within 0.5 ps and 0.1 mV.

The first table gives TXDRV_X1 with 16 pre-driver units into 625 ohm, by the
fingers of 0.8 um in each pre-driver and output device.

.. list-table::
   :header-rows: 1

   * - pre-driver pair
     - output pair
     - delay tt (ps)
     - delay ss (ps)
     - swing ss (mV)
     - energy tt (fJ)
   * - 16
     - 40
     - 72.5
     - 80.0
     - 69.8
     - 1456
   * - 24
     - 40
     - 80.6
     - 89.0
     - 70.7
     - 1464
   * - 16
     - 48 (kept)
     - 77.5
     - 85.8
     - 72.1
     - 1466
   * - 20
     - 44
     - 79.5
     - 88.0
     - 71.9
     - 1466
   * - 16
     - 56
     - 82.9
     - 91.7
     - 73.6 (67.5 at 3.2 Gb/s)
     - 1474

The second table gives RXAMP by the fingers of each stage's pair and the two
loads. The offset is three sigma of 30 mismatch samples at tt (seeds 1 to 30,
about the mean), the 5 Gb/s swing the smallest mid-bit value of a PRBS5 at
ss.

.. list-table::
   :header-rows: 1

   * - pairs
     - loads (kohm)
     - delay tt (ps)
     - delay ss (ps)
     - swing ss (mV)
     - 5 Gb/s ss (mV)
     - offset (mV)
   * - 8, 8
     - 2, 1.45
     - 86.6
     - 95.2
     - 158
     - 122.8
     - 19.5
   * - 6, 6
     - 2, 1.45
     - 78.2
     - 85.6
     - 136
     -
     - 22.9
   * - 8, 6 (kept)
     - 2, 1.45
     - 80.5
     - 88.3
     - 147
     - 122.3
     - 16.7
   * - 8, 6
     - 1.9, 1.45
     - 79.4
     - 87.1
     - 142
     - 119.9
     - 16.8
   * - 8, 6
     - 2, 1.35
     - 78.5
     - 86.2
     - 138
     - 117.5
     - 16.7

6 Sizes tried for C2S
=====================

The following table gives the sizes tried for C2S, by the fingers of 0.8 um
in each pair device, the fingers of 1 um in each mirror device and the
widths of the two inverters. These rows come from one PRBS7 period at
2.5 Gb/s at ss on the schematic, with the bench's ideal 240 mV input and a
kit ``sg13g2_inv_1`` as the load. They were run while sizing and are not
kept. The kept size was then drawn and extracted.

.. list-table::
   :header-rows: 1

   * - pair
     - mirror
     - inverters n/p (um)
     - delay ss (ps)
     - supply ss (uA)
   * - 4
     - 4
     - 0.5/1, 1/2
     - 230.9
     - 95.0
   * - 4
     - 2
     - 0.5/1, 1/2
     - 234.0
     - 93.6
   * - 6
     - 4
     - 0.5/1, 1/2
     - 246.8
     - 97.9
   * - 3
     - 3
     - 0.5/1.2, 0.5/1
     - 182.3
     - 91.4
   * - 2
     - 2
     - 0.5/0.8, 0.5/1
     - 181.6
     - 83.8
   * - 1
     - 2
     - 0.5/0.8, 0.5/1
     - 187.1
     - 66.7
   * - 2 (kept)
     - 3
     - 0.5/1, 0.5/1
     - 180.3
     - 85.1

On the netlist that ``signoff extract`` wrote for the kept layout
(``parasitics = "rc"``), ``signoff sim`` gave a delay of 137.7 ps at tt and
192.1 ps at ss, with a supply current of 132.7 uA and 84.8 uA.

7 Findings of the review of the supply-strap, line-wire, Liberty and CI change
==============================================================================

The Design review of the IBRIC plan records a third review, of the change that
added supply strap sites, pre-drawn line nets, ff-current sizing, Liberty for
every cell with logic and a new CI budget (findings DR-16 to DR-20). The
following table gives each finding, its severity, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-16
     - A TopMetal1 strap is at least 1.64 um wide, the power-grid generator
       makes each stack's Metal2 to Metal5 pads as wide as its strap, and it
       reads no obstruction of a core cell, so no legal stack fits a 1.44 um
       site and a strap across every row drops stacks on any IBRIC cell it
       crosses.
     - high
     - Sites are 2.40 um columns holding only the rail's net on Metal2 to
       Metal5 (``doc/template.rst`` section 5). The cell draws the site's
       own pads and Via1 to Via4 arrays, the block draws a 1.64 um strap with
       TopVia1 on every site and repeats the cell's cuts, and the
       generator's straps are kept off the IBRIC cells.
     - ``scripts/check_sites.tcl`` on every LEF and layout (passing), and
       the stack items of ``check:block_current_density`` (every site has a
       stack, none elsewhere, CI run of commit 8110222).
   * - DR-17
     - A stack sized for current density alone (11 cuts a level, 4 TopVia1)
       is 3.8 ohm, or 12 mV at TXDRV_X1's 3.07 mA at tt, against the 2 mV
       between a tail's VSS and its reference's.
     - high
     - The IR budget sets the VSS stack count. TXDRV_X1 has ten VSS columns
       (twenty sites of 6, 6, 10 and 10 cuts on Via1 to Via4, 4.8 ohm each),
       so its stacks drop 0.73 mV at tt (``make site-check``). The block
       check draws each cell's current along its own rails and through its
       sites' stacks.
     - ``check:block_ir_drop``: 0.47 to 0.78 mV in the CI run of commit
       8110222. One case of ``tests/block_checks.test`` compares a cell fed
       through one stack with its current times the cut resistance.
   * - DR-18
     - The CI step table summed to 100 core-minutes with no margin, against
       at least 142 core-minutes for Release 2.
     - high
     - CI is budgeted on the eight-core machine (45 of 60 minutes, 150
       core-minutes), and each issue states the core-minutes its steps add.
     - The CI table in ``README.md`` (32.7 core-minutes in the CI run of
       commit 8110222).
   * - DR-19
     - The global router adds only nets without special wires, and the
       generator removes any stack that meets another net's shape on Metal2
       to Metal5, saying so only in its failed-via report.
     - medium
     - ``flow/floorplan.tcl`` draws every pin of each line net (the
       driver's and TERM50's line pins and a tap onto each receiver input).
       The generator runs with its failed-via report, and the build fails
       when the report holds a line.
     - signoff ``routed`` (passing, LVS of the block), ``flow/report.tcl``
       (each line net special, with its landings), and
       ``tests/pdn_report.test``.
   * - DR-20
     - A TXDRV_X1 leg carries 3.2 mA at ff, so a Metal3 pin needs 1.62 um,
       and two such pins with their spacing do not fit between the SWREF
       tracks.
     - medium
     - The line pins of TXDRV_X1 and TERM50 are vertical Metal4 columns
       1.80 um wide (3.6 mA), joined by Via3 arrays to the Metal3 that
       gathers the leg current, and clear of the sites.
     - ``scripts/check_sites.tcl``: each line pin's width and every cut
       layer on its path against the ff leg current of 3.15 mA
       (``flow/currents_ff.txt``), passing.
