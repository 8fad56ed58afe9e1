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
       18 units into 800 ohm between S2C's 6 units and the output's 48
       (BR-4 gives the reason).
     - Spec rows ``txdrv_x1_swing``, ``txdrv_x1_delay`` and
       ``txdrv_x1_rate`` at ss (passing: 73.51 mV, 59.41 ps and 3.2 Gb/s, CI
       run of commit 8194635), met since the compact output core and the
       resized pre-driver of BR-4.
   * - DR-3
     - The TXDRV_X1 energy budget left out the pre-driver, and some supply
       current rows allowed more energy than the energy rows.
     - medium
     - ``idd_ua`` is the static current and every energy target is
       recomputed with the pre-driver.
     - The ``energy_fj`` and ``energy_agree_pct`` rows (passing for TXDRV_X1
       at 1452.6 fJ and RXAMP at 317.1 fJ at tt, CI run of commit 8194635),
       and the own tests of ``char/energy.tcl``. The other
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
       0.29 to 1.10 mV in the CI run of commit 8194635, with each cell's
       current drawn along its own rails, BR-10).
   * - DR-9
     - A TXDRV_X1 line leg carries up to 2.4 mA, six times a minimum Metal2
       route, and TERM50 draws it from a 0.44 um Metal1 rail.
     - high
     - Line pins and wiring sized for the leg current at ff, 2.97 mA
       (``flow/currents_ff.txt``, CI run of commit 8194635). The line pins
       are vertical Metal4 columns, 2.60 um wide on TXDRV_X1 (5.2 mA) and
       1.80 um on TERM50 (3.6 mA). TXDRV_X1's drains feed a Metal3 and a
       Metal2 collector along the cell's edge on each side, which carry the
       leg current each way to the pins in the middle of the output pair,
       with 10 Via3 cuts under each pin. TERM50's pins stand side by side at its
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

The cells and the routed block showed sixteen more points, recorded in the following table.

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
     - TXDRV_X1 missed the 60 ps delay row and 3.2 Gb/s at ss within the
       1500 fJ row (79.3 ps at tt and 86.9 ps at ss, 2.5 Gb/s at ss, CI run
       of commit 8110222). The output pair's fingers were spread among its
       tail units along the whole cell, so the gate node that the
       pre-driver's loads charge carried 40.77 fF of wiring. At ss the
       pre-driver, a 16-finger pair, leaves 12% of its tail on the off side
       from the 229 mV input, and the off output device then carries 4.7% of
       the line current. Section 5 gives the sizes tried.
     - A compact output core. Each half of the cell holds its side of both
       stages in one diffusion row: the pre-driver's tail units, its pair, a
       junction column for the drain node, the output pair and the output
       tail units, with each stage's tail node on a Metal2 sheet over the
       middle of the cell. The gate node's wiring fell to 17.15 fF with the
       old sizing, which then gave 60.21 ps and 67.91 ps. The pre-driver was
       then resized within the energy row to 18 units, a 12-finger pair and
       800 ohm loads, with a 32-finger output pair on the 48-unit tail
       (12.64 fF of wiring), which gives 51.51 ps at tt and 59.41 ps at ss,
       73.51 mV at ss and 3.2 Gb/s at ss (CI run of commit 8194635). A
       pre-driver with capacitive degeneration was tried and rejected,
       because a capacitor alone keeps no DC steering and a resistor in
       parallel costs more swing at ss than it gives back in delay.
     - Spec rows ``txdrv_x1_delay`` and ``txdrv_x1_rate`` (passing, with
       0.6 ps of delay and 1.1 mV of PRBS5 swing at 3.2 Gb/s to spare at
       ss). ``char/netcap.tcl`` gives the wiring capacitance of a net of an
       extracted netlist, with its own tests against a hand sum.
   * - BR-5
     - RXAMP's delay, its rate at ss and its offset pull its sizing three
       ways. With 6 tail units a stage the delay row was missed (80.5 ps at
       tt and 88.4 ps at ss, CI run of commit 8110222), and narrower pairs
       or smaller loads lost the swing at 5 Gb/s at ss or the offset.
     - Larger tails with smaller loads, within the energy and supply rows: 7
       units a stage, a first-stage pair of 10 fingers into 1.75 kohm and a
       second-stage pair of 6 fingers into 1.27 kohm. Each stage's pair
       fingers stand side by side next to the other stage, and each load
       lies over its stage's tails, which cut the wiring of the first
       stage's drain node SN from 10.15 fF to 8.08 fF (``char/netcap.tcl``
       on the extracted netlists of commits df60c9f and 8194635). The delay
       is 68.86 ps at tt and 75.90 ps at ss, with the offset at -16.2 to
       14.6 mV and 131.2 mV of PRBS5 swing at 5 Gb/s at ss (CI run of
       commit 8194635).
     - Spec rows ``rxamp_delay``, ``rxamp_rate`` and ``rxamp_offset``
       (passing).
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
       segment carries line current. In the CI run of commit 8194635 the
       line wires carry 1.65 mA per um, the Via4 arrays 0.19 mA a cut and the
       VSS rails at most 0.49 mA per um. The VDD rails beside TERM50 still
       fail (BR-13).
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
       the README's section 6). Its cases in ``tests/block_checks.test``
       include a cell fed through one stack, which lies within 1% of its
       current times the stack's cut resistance, and rails held at one end,
       which rise by exactly a quarter of the cell's current times a rail's
       resistance.
   * - BR-11
     - A CML load carries its stage's whole tail while the input is held.
       TXDRV_X1's pre-driver loads were rppd 0.5 um wide with one contact a
       head and a 0.26 um Metal1 stub to VDD, and carried 0.77 mA at tt and
       1.08 mA at ff, against the kit's 0.6 mA rating of a 0.5 um rppd,
       0.3 mA a contact and 0.36 mA in all for a Metal1 line under 0.36 um.
       RXAMP's loads had the same heads and carried 0.40 mA each at ff
       (``char/currents.tcl``, ``flow/currents_tt.txt`` and
       ``flow/currents_ff.txt``).
     - The loads were redrawn with the delay repairs (BR-4 and BR-5). Each
       TXDRV_X1 drain node now has two 1600 ohm rppd in parallel, 0.7 um
       wide with two contacts a head (0.6 mA) and a 0.70 um Metal1 stub to
       VDD, each on a VDD site of its own, and the junction column that takes
       both is 1.2 um of Metal1. The pre-driver draws 1.18 mA at ff, so each
       load carries at most about 0.59 mA. Each RXAMP load is 1 um wide
       with three contacts a head (0.9 mA), a 0.60 um stub and a 0.60 um
       drain bus, against at most 0.46 mA (half of RXAMP's 0.92 mA at ff).
     - No own check judges currents inside a cell other than at its strap
       sites and line pins, so these figures are by reading the drawn
       widths and contact counts against the tables of ``char/currents.tcl``.
       A second reading of the layouts of commit 92ae598 against an ff
       operating point of their extracted netlists, with TXDRV_X1's inputs
       378 mV apart and RXAMP's at the 146.6 mV line level, found no Metal1
       over its limit. The 0.26 um pre-driver drain buses of the earlier
       layout are gone, the largest narrow figure is 0.194 mA on a
       TXDRV_X1 output drain strip against 0.36 mA, and the 1.2 um junction
       column carries 1.046 mA against 1.20 mA. At the 469.5 mV level of the
       current tables it carries at most the pre-driver's whole 1.146 mA.
       RXAMP's 0.60 um drain and stub buses carry at most 0.427 mA against
       0.60 mA.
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
       stacks in proportion to their resistance. TERM50 drew 3.14 mA at ff
       (inputs held at the largest CML level, 469.5 mV) through one site of
       10 cuts a layer and 3 TopVia1 cuts (4.33 ohm at the typical
       resistance), and C2S's site lies 15.6 um along the rail. With
       TopMetal1 and TopMetal2 solved as resistive layers, only the block's
       supply pins held and every TopVia1 cut a branch of its own, the rail
       from TERM50 carried up to 2.16 mA per um (49 of 171 items over the
       limit, CI run of commit bbe8c79), and beside ideal neighbour stacks
       (``flow/neighbour.tcl``) 4.85 mA per um, 68% of its current leaving
       by the edge 0.96 um from its site.
     - TERM50's legs draw from a supply piece VDDT (section 9, DR-21 to
       DR-25): the legs' inner heads stop 0.22 um short of the rail and
       climb by two 20-cut Via1 arrays to a Metal2 piece that crosses the
       VDD band with no Via1 onto the rail, then by 30 Via2, 30 Via3 and 35
       Via4 cuts to a Metal5 pad between the inner SWREF tracks with four
       TopVia1 rows (5.6 mA). The cell grows to 10.56 um and keeps a VDD
       site of its own at x 9.12, 3.60 um from the piece's strap. The block
       ties VDDT to VDD by its global connection and the piece's strap
       only. The legs are 4.20 um wide, so that each is 50 ohm at tt in
       the line's differential mode. The term50 bench loads both legs at
       once through the shared 0.785 ohm stack and reads about 51.5 ohm.
     - Closed. Every item of the block checks passes at ff in the CI run of
       commit 7bbdc5d (``check:block_current_density`` left the pending
       list), TERM50's four piece cuts carry at most 0.82 mA each, and the
       VDD rail beside it 0.33 mA per um (README section 6). Every worst-neighbour case
       of ``tests/neighbour.test`` passes, TERM50's piece stack among them.

   * - BR-14
     - RXLATCH misses its delay and rate rows and, at ss, its swing row, and
       RXMSFF misses swing, delay and rate (section 8). The switches must
       drop at most 20 mV at full current at ss, which takes 58 fingers of
       0.8 um on the track side and 74 on the hold side. Their capacitance
       makes each pair's source node a charge store. When a switch opens,
       its tail's drain falls to VSS and the pair's source node floats near
       its working level, so a data edge soon after CLK falls turns a track
       device on and moves charge from its output into that node. With the
       data edges just after CLK's fall (the benches' first clock
       placement), the schematic latch followed D through its hold phase at
       ss (Q - Q_N went from -245 mV to -40 mV within 60 ps of a data edge,
       with CLK at 0.19 V). A hold pair of 8
       fingers also let a held state decay at ss (loop gain under one), so
       signoff's logic check failed at ss.
     - The hold pair has 16 fingers, which holds a state at ss (200 mV after
       28 ns in a schematic run, against 11 mV lost with 8 fingers), and the
       logic check passes at tt and ss. The benches put each data edge in
       the middle of the latch's hold phase and the flip-flop's sampling
       edge near mid-bit. A keeper tail of one unit on the hold pair's source
       and an sg13_lv_nmos clamp of the track pair's source still lost the
       state, and an sg13_lv_pmos pull-up of that source during hold kept it
       but gave 121 ps and 18 mV at ss (schematic runs). No sizing met the
       delay row. A faster latch needs its topology reviewed: smaller
       switches with a larger drop budget, one tail steered by the two
       switches, or clocks that overlap high so that the hold pair takes
       the tail before the track pair floats.
     - Pending as the missed ``rxlatch`` and ``rxmsff`` spec rows with
       their figures. signoff ``logic`` (passing at tt and ss).
   * - BR-15
     - Two ``signoff extract`` runs of one TXDRV_X1 GDS write netlists with
       the same devices and resistor and capacitor values but another
       circuit: at two source or drain nodes of 0.13 um pair devices the
       resistor groups and the lumped capacitance land on the other node.
       RXAMP's and C2S's two extractions are the same text. On 15 bits of
       the TXDRV_X1 bench at ss, the two netlists gave a delay of
       58.98 and 59.40 ps at the benches' step of a tenth of a bit (40 ps),
       and 58.47, 58.66 and 58.72 ps on both at 10, 5 and 1 ps. The spread
       is therefore the step's, which lets the order of the nodes move the
       crossing, and not the circuit's. The same step also lengthens a
       delay: RXAMP's reads 68.86 ps at 40 ps, 60.01 ps at 10 ps and
       59.57 ps at 2 ps at tt, and C2S's 145.87 ps at 40 ps against
       137.68 ps at 10 ps (direct ngspice runs of the benches' decks).
     - The TXDRV_X1, RXAMP and C2S benches take their delay from a run of
       the pattern's first 15 bits held to a 10 ps step, which also prints
       that run's energy and swing. ``char/repro.tcl`` extracts the three
       cells twice, says whether the netlists are the same text, the same
       circuit under other names or another circuit, runs each bench's delay
       run on both at tt, and fails when the delay moves by more than 0.5 ps
       or the energy or swing by more than 0.2%, and prints the delay's move
       at the 40 ps step beside it. The pattern runs are sampled at their
       own crossing delay (``sample_delay_ps``), so swing and rate keep
       their sampling. The RXLATCH and RXMSFF benches keep their long-run
       delay, which misses its row by more than 40 ps. Rates were not
       compared between extractions. TXDRV_X1's rate at tt read 6.4 Gb/s in
       the CI run of commit 7bbdc5d and 8 Gb/s in that of commit 5282b6e,
       where the pattern run's own crossing delay read 51.46 and 51.70 ps,
       so a rate whose PRBS5 swing lies near its level can move by a step
       of the list between runs. TXDRV_X1's rate row at ss is met at
       3.2 Gb/s with about 1 mV of swing to spare.
     - ``tests/repro.test`` (cases on made-up netlists and outputs, and one
       case on two extractions of the three cells, which on the clean clone
       of commit 5282b6e gave delay moves of 0.00 ps and energy moves of at
       most 0.0005% at tt, and 0.01 ps at the 40 ps step). The datasheet gives the
       precision of delays (0.5 ps), swings and energies (0.2%) and notes a
       row that lies closer to its limit than that.
   * - BR-16
     - A full-swing clock edge put switch charge on the floating pair
       source node, so RXMSFF lost lone bits at ss.
     - Opposite-clock devices on ST and SH, a seven-unit hold tail, a kit
       sg13g2_inv_16 per clock pin.
     - The clock benches and logic.
   * - BR-17
     - The seventh hold-tail unit put RXMSFF's energy per bit over 350 fJ
       at tt on full-swing and block clocks.
     - RXMSFF's master has a 6-unit hold tail and 7/6 of RXLATCH's load.
     - rxmsff_clkenergy rows.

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

5.1 TXDRV_X1 on the extracted netlist
-------------------------------------

The following table gives every TXDRV_X1 layout that was simulated on the
netlist that ``signoff extract`` wrote for it (``parasitics = "rc"``), by the
fingers of 0.8 um in each pair device, the pre-driver's tail units and its load
at tt. The spread layout interleaves each pair's fingers with its tail units
along the whole cell. The compact layout puts both pairs in a short span
beside a junction column, with the tail units beyond them on Metal2 sheets
(BR-4). The swing is the smallest PRBS7 mid-bit value at ss, and the rate at
ss the highest rate of the list whose PRBS5 mid-bit swing stays at 70 mV.
The spread rows other than the one kept until then were run while sizing the
first layout and are not kept, and their rate at ss was not run. The compact
rows were run with ``signoff sim`` at tt and ss, and their runs are not kept.
The kept row's figures are those of the CI run of commit 8194635.

.. csv-table::
   :header: "layout", "pre-driver pair", "pre-driver units", "load (ohm)", "output pair", "delay tt (ps)", "delay ss (ps)", "swing ss (mV)", "rate ss (Gb/s)", "energy tt (fJ)"

   "spread", 16, 16, 625, 40, 72.5, 80.0, 69.8, "not run", 1456
   "spread", 24, 16, 625, 40, 80.6, 89.0, 70.7, "not run", 1464
   "spread (kept until this change)", 16, 16, 625, 48, 79.3, 86.9, 71.8, 2.5, 1466
   "spread", 20, 16, 625, 44, 79.5, 88.0, 71.9, "not run", 1466
   "spread", 16, 16, 625, 56, 82.9, 91.7, 73.6, "2.5 (67.5 mV at 3.2)", 1474
   "compact", 16, 16, 625, 48, 60.21, 67.91, 74.56, 3.2, 1468.2
   "compact", 12, 18, 800, 36, 54.15, 62.05, 75.52, 3.2, 1461.5
   "compact", 12, 18, 850, 32, 52.41, 61.41, 74.23, 3.2, 1446.6
   "compact", 12, 18, 760, 32, 50.55, 57.57, 72.64, "3.2 (70.2 mV)", 1456.9
   "compact", 12, 18, 800, 30, 50.13, 57.91, 72.17, "2.5 (69.9 mV at 3.2)", 1447.4
   "compact (kept)", 12, 18, 800, 32, 51.51, 59.41, 73.51, "3.2 (71.1 mV)", 1452.6

The compact layout cuts the wiring capacitance of the output pair's gate node
PN from 40.77 fF to 17.15 fF with the kept sizing of the spread layout, and to
12.64 fF with the kept sizing (``char/netcap.tcl`` on the extracted netlists of
commits df60c9f, f28426a and 8194635, each capacitor with one terminal on PN
and the other off it; the gate capacitance of the devices is in the models and
is not counted). With the same sizing it took 19.1 ps off the delay at tt and
19.0 ps at ss, and raised the PRBS5 swing at 3.2 Gb/s at ss over 70 mV.

Of the compact rows that meet every row, the kept one has the most margin on
its tightest row: 0.9 ps of delay at ss and 1.0 mV of PRBS5 swing at
3.2 Gb/s at ss. The 760 ohm load gives 2.4 ps of delay margin but only 0.2 mV
of swing at 3.2 Gb/s.

5.2 TXDRV_X1 pre-driver study on the schematic
----------------------------------------------

The pre-driver was studied on the schematic (``signoff sim --schematic`` at tt
and ss), with the output pair's gate nodes as drawn (0 fF) and with 25 fF from
PN and from PP to VSS standing for wiring. The runs are not kept. The kept
sizing of the spread layout gave 56.6 ps and 63.1 ps on the schematic with
0 fF, against 79.3 ps and 86.9 ps extracted.

At ss the kept sizing of the spread layout loses 9.4% of its settled swing
against the line current times a leg (74.6 mV against 82.4 mV). The bench's
input stage gives 229 mV at ss, and the 16-finger pre-driver pair then leaves
12.0% of its 554 uA on the off side, so the pre-driver swings 283 mV instead
of 368 mV. The off output device then carries 4.7% of the 1635 uA line
current. About 7.4 points of the 9.4% come from the pre-driver's incomplete
steering and about 2 from the output pair, which even 368 mV does not switch
fully at 125 C (a DC sweep with an ideal input). Tail compliance lowers the
line current itself: the output tail node sits at 0.290 V at ss, where a unit
gives 34.1 uA against 37.2 uA at the diode's drain voltage.

The following table gives the capacitive degeneration trials: the pre-driver
tail split into two tails of 8 units, one at each pair source, with a
capacitor between the sources, alone or with an rppd resistor in parallel.
"none" for a rate means that no rate of the list kept 70 mV.

.. csv-table::
   :header: "degeneration", "delay tt / ss, 0 fF (ps)", "delay tt / ss, 25 fF (ps)", "settled swing ss, 0 fF (mV)", "PRBS7 swing ss, 0 / 25 fF (mV)", "rate ss, 0 / 25 fF (Gb/s)", "energy tt (fJ)"

   "none (spread layout's sizing)", "56.6 / 63.1", "66.5 / 73.8", 74.6, "72.3 / 70.2", "2.5 / 2.5", 1485
   "C 100 fF alone", "9.6 / 13.7", "9.8 / 16.2", 7.1, "6.9 / 7.0", "none / none", 1443
   "sg13_lv_nmos C alone, gate on one source", "10.1 / 15.4", "12.4 / 17.8", 7.1, "7.1 / 7.1", "none / none", 1436
   "R 200 ohm alone", "57.7 / 64.1", "67.7 / 76.0", 67.7, "65.0 / 62.9", "none / none", 1472
   "C 100 fF, R 100 ohm", "56.1 / 62.7", "67.5 / 73.9", 71.3, "68.7 / 66.6", "2 / 1.6", 1478
   "C 200 fF, R 100 ohm", "55.5 / 61.6", "65.1 / 72.4", 71.3, "68.8 / 66.6", "2 / 1.6", 1478
   "C 50 fF, R 200 ohm", "55.4 / 61.7", "65.5 / 72.6", 67.7, "65.0 / 62.9", "none / none", 1472
   "C 100 fF, R 200 ohm", "53.5 / 59.6", "63.8 / 70.8", 67.7, "65.2 / 63.0", "none / none", 1472
   "C 200 fF, R 200 ohm", "50.6 / 57.8", "61.0 / 68.5", 67.7, "65.7 / 63.5", "none / none", 1473
   "C 100 fF, R 400 ohm", "47.2 / 53.2", "56.6 / 63.6", 60.8, "59.5 / 57.3", "none / none", 1463
   "sg13_lv_nmos C to VDD a side, R 200 ohm", "57.9 / 63.6", "68.2 / 75.6", 67.7, "65.2 / 63.1", "none / none", 1472

With a capacitor alone the split pair keeps no DC differential current, so the
settled swing falls to 7.1 mV and the delays of those rows are crossings of a
transient of a few mV. With a resistor in parallel the delay falls, but the
degeneration raises the input that full steering needs, and no value keeps the
PRBS7 swing at ss at 70 mV. Along the load and the current split, a millivolt
of settled swing at ss costs 1.1 ps to 1.6 ps of delay at ss with 25 fF.
Degeneration gives back about 0.8 ps a millivolt, so it was rejected. An
sg13_lv_nmos capacitor between the two sources has no gate voltage, because
both sources sit near 0.3 V to 0.4 V, and stays depleted: three fingers of
2.2 um by 1.0 um gave 16.5 fF at 1 GHz. With its gate on VDD it gives 88.6 fF
at ss, but the 200 fF of the fastest trial would need about 30 um2 of gate a
side, twice the area beside the pre-driver.

The following table gives the other changes tried on the schematic: the
pre-driver pair, the load and its width, the split of the tail units between
the stages, the output pair and a cross-coupled pair on PN and PP. The rows
marked 0 fF only were run after the compact layout's extracted figures were
known.

.. csv-table::
   :header: "pre-driver pair", "pre-driver units", "load (ohm, um wide)", "output pair (tail units)", "other", "delay tt / ss, 0 fF (ps)", "delay tt / ss, 25 fF (ps)", "settled swing ss, 0 fF (mV)", "PRBS7 swing ss, 0 / 25 fF (mV)", "rate ss, 0 / 25 fF (Gb/s)", "energy tt (fJ)"

   16, 16, "631, 0.5", "48 (48)", "", "56.6 / 63.1", "66.5 / 73.8", 74.6, "72.3 / 70.2", "2.5 / 2.5", 1485
   20, 16, "631, 0.5", "48 (48)", "", "60.7 / 66.5", "70.7 / 78.0", 76.5, "73.4 / 71.3", "2.5 / 2.5", 1490
   24, 16, "631, 0.5", "48 (48)", "", "63.8 / 70.5", "74.6 / 82.1", 77.8, "73.9 / 71.8", "2.5 / 2.5", 1494
   16, 16, "631, 0.5", "40 (48)", "", "51.5 / 57.6", "62.0 / 69.4", 71.6, "69.8 / 68.0", "2 / 1.6", 1474
   16, 16, "631, 0.5", "56 (48)", "", "61.1 / 68.4", "70.9 / 78.9", 76.8, "74.1 / 71.9", "3.2 / 2.5", 1494
   16, 16, "551, 0.5", "48 (48)", "", "52.7 / 58.7", "62.1 / 68.7", 69.9, "68.0 / 66.4", "1.25 / 1", 1490
   16, 16, "700, 0.5", "48 (48)", "", "59.7 / 66.3", "70.2 / 78.4", 77.4, "75.0 / 72.7", "3.2 / 2.5", 1481
   16, 16, "625, 1.4", "48 (48)", "", "56.2 / 63.7", "66.5 / 75.0", 75.3, "73.0 / 70.9", "2.5 / 2.5", 1486
   16, 18, "631, 0.5", "48 (46)", "", "56.0 / 62.5", "65.7 / 73.6", 74.0, "72.3 / 70.6", "2.5 / 2.5", 1480
   16, 18, "556, 0.5", "48 (46)", "", "53.0 / 58.7", "61.5 / 68.5", 70.7, "69.0 / 67.6", "2 / 1.6", 1486
   16, 20, "500, 0.5", "48 (44)", "", "50.1 / 54.8", "58.1 / 64.3", 67.0, "65.8 / 64.7", "none / none", 1485
   16, 15, "631, 0.5", "48 (48)", "cross pair of 4 fingers on 1 unit", "63.8 / 71.2", "75.2 / 83.0", 75.9, "73.0 / 70.5", "2.5 / 2.5", 1488
   16, 14, "631, 0.5", "48 (48)", "cross pair of 4 fingers on 2 units", "66.9 / 74.6", "80.0 / 88.1", 76.8, "73.6 / 70.8", "2.5 / 2.5", 1489
   16, 14, "631, 0.5", "48 (48)", "cross pair of 8 fingers on 2 units", "72.3 / 81.5", "84.7 / 94.3", 77.0, "73.3 / 70.4", "2.5 / 2.5", 1490
   16, 13, "631, 0.5", "48 (48)", "cross pair of 6 fingers on 3 units", "73.3 / 82.2", "87.3 / 97.2", 77.7, "74.0 / 71.0", "2.5 / 2.5", 1491
   16, 16, "700, 1.4", "40 (48)", "", "54.5 / 61.9", "65.8 / 74.5", 75.5, "73.4 / 71.2", "3.2 / 2.5", 1470
   16, 16, "750, 1.4", "40 (48)", "", "55.7 / 64.0", "68.0 / 77.6", 76.8, "74.8 / 72.4", "3.2 / 2.5", 1466
   16, 16, "700, 1.4", "44 (48)", "", "57.2 / 64.7", "68.2 / 77.2", 76.8, "74.6 / 72.3", "3.2 / 2.5", 1475
   16, 16, "800, 1.4", "36 (48)", "", "55.7 / 62.2", "67.5 / 77.0", 76.4, "74.5 / 72.0", "3.2 / 2.5", 1455
   16, 16, "850, 1.4", "32 (48)", "", "53.3 / 61.4", "66.5 / 76.6", 75.4, "73.5 / 71.1", "3.2 / 2.5", 1442
   16, 17, "750, 1.8", "36 (48)", "", "53.0 / 60.6", "65.0 / 74.1", 76.0, "74.2 / 72.0", "3.2 / 2.5", 1477
   16, 17, "800, 1.4", "36 (48)", "", "54.4 / 62.6", "66.8 / 76.4", 76.7, "75.1 / 72.8", "3.2 / 2.5", 1472
   16, 17, "800, 1.4", "32 (48)", "", "51.4 / 59.7", "65.1 / 73.8", 75.0, "73.3 / 71.1", "3.2 / 2.5", 1463
   16, 17, "700, 1.4", "40 (48)", "", "54.8 / 61.5", "65.3 / 73.9", 76.3, "74.3 / 72.2", "3.2 / 2.5", 1488
   16, 18, "700, 1.8", "36 (48)", "", "51.5 / 58.9", "62.6 / 71.2", 75.4, "73.7 / 71.6", "3.2 / 2.5", 1499
   16, 18, "760, 1.8", "32 (48)", "", "50.4 / 57.9", "63.3 / 71.8", 74.7, "73.1 / 71.0", "3.2 / 2.5", 1484
   16, 18, "800, 1.8", "32 (48)", "", "51.9 / 59.5", "64.8 / 74.1", 75.2, "73.7 / 71.5", "3.2 / 2.5", 1479
   18, 18, "760, 1.8", "32 (48)", "", "52.4 / 60.0", "65.2 / 73.6", 75.5, "73.5 / 71.5", "3.2 / 2.5", 1487
   16, 18, "800, 1.8", "28 (48)", "", "48.2 / 56.4", "61.7 / 71.0", 72.9, "71.3 / 69.1", "2.5 / 2", 1468
   16, 18, "780, 1.8", "30 (48)", "", "49.4 / 57.3", "62.6 / 71.3", 73.9, "72.3 / 70.3", "2.5 / 2.5", 1477
   16, 18, "760, 1.8", "34 (48)", "", "51.9 / 59.8", "64.1 / 72.9", 75.6, "74.1 / 72.0", "3.2 / 2.5", 1489
   14, 18, "760, 1.8", "32 (48)", "", "47.7 / 55.9", "60.2 / 70.0", 73.7, "72.4 / 70.3", "3.2 / 2.5", 1480
   14, 18, "800, 1.8", "32 (48)", "", "48.9 / 57.3", "61.8 / 71.6", 74.3, "73.0 / 70.9", "3.2 / 2.5", 1476
   14, 18, "850, 1.8", "32 (48)", "", "49.5 / 59.4", "63.0 / 74.2", 74.6, "73.6 / 71.2", "3.2 / 2.5", 1469
   12, 18, "800, 1.8", "32 (48)", "kept, drawn as two 1600 ohm loads 0.7 um wide", "46.7 / 54.6", "60.3 / 69.0", 73.1, "72.0 / 70.0", "3.2 / 2", 1471
   12, 18, "850, 1.8", "32 (48)", "", "47.5 / 56.2", "61.1 / 71.2", 73.6, "72.7 / 70.5", "3.2 / 2.5", 1464
   14, 17, "800, 1.4", "32 (48)", "", "49.6 / 57.4", "63.0 / 71.4", 74.1, "72.6 / 70.3", "3.2 / 2.5", 1460
   14, 18, "760, 1.8", "36 (48)", "", "50.7 / 59.3", "62.8 / 72.4", 75.6, "74.3 / 72.3", "3.2 / 2.5", 1489
   14, 18, "800, 1.8", "36 (48)", "", "51.8 / 60.1", "65.0 / 74.4", 76.1, "74.9 / 72.8", "3.2 / 2.5", 1484
   12, 18, "800, 1.8", "36 (48)", "load length not recorded", "49.6 / 58.1", "62.1 / 72.3", 75.0, "74.0 / 71.9", "3.2 / 2.5", 1480
   14, 17, "800, 1.4", "36 (48)", "", "52.1 / 60.3", "64.5 / 74.5", 75.9, "74.4 / 72.2", "3.2 / 2.5", 1468
   12, 18, "800, 1.8", "36 (48)", "the study's recommendation, load 5.285 um long", "49.4 / 57.5", "62.6 / 72.2", 75.0, "74.0 / 71.9", "3.2 / 2.5", 1480
   12, 18, "760, 0.7 (two 1520 ohm)", "32 (48)", "0 fF only", "45.7 / 53.7", "not run", 72.4, "71.3 / not run", "2.5 / not run", 1475
   12, 18, "800, 0.7 (two 1600 ohm)", "30 (48)", "0 fF only", "45.3 / 53.1", "not run", 72.0, "70.9 / not run", "2.5 / not run", 1465

Each single change moves the design along one line, trading delay at ss
against settled swing at ss. A cross-coupled pair raises the swing but holds
the old state, and adds 7 ps to 23 ps. Two changes together move off that
line. A narrower output pair needs less gate charge, and its larger gate
voltage lowers the output tail node, so the output tail draws 58 uA to 83 uA
less at tt through compliance. Two more pre-driver units and a larger load
then give the pre-driver more swing, and a narrower pre-driver pair takes
drain capacitance off PN and PP. For the three sizings run both ways, the
schematic's PRBS7 swing at ss reads 1.3 mV to 1.5 mV under the extracted
compact layout's, and its delay 3.9 ps to 4.9 ps faster at both corners.

5.3 RXAMP
---------

The following table gives every RXAMP size tried, by the fingers of 0.8 um in
each stage's pair a side, the tail units of each stage and the loads at tt
(260 ohm a square and 35 ohm um a head of the drawn rppd). Each row was run
with ``signoff sim`` at tt and ss, on the schematic or on the netlist of
``signoff extract`` for the layout then drawn (``parasitics = "rc"``), and
the runs are not kept. The 5 Gb/s swing is the smallest PRBS5 mid-bit value
at 5 Gb/s at ss, read from the run's waveform with ``char/swing.tcl``. The
offset is three sigma of 30 mismatch samples at tt about the mean, given as
the mean less and plus three sigma. The rows "schematic and C" add fixed
capacitors to ground to the schematic (10 fF on SN and SP, 5.4 fF on Y and
Y_N, 2.4 fF a unit on ST and 2.2 fF a unit on OT), sized from the wiring
capacitance of the earlier extracted layout. They read about 5 ps slower at
ss than that layout did (94.1 ps against 88.4 ps) and served only to rank
sizes. Layout A keeps the earlier chains, with pair groups spread among the
tails, and puts the new loads over the tails. Layout B, kept, puts each
stage's pair fingers side by side at the end next to the other stage. Its
rows have drain buses 0.50 um wide, except the kept row, whose buses are
0.60 um wide for the load current at ff. The kept row's figures are those of
the CI run of commit 8194635.

.. csv-table::
   :header: "pairs", "tail units", "loads (ohm, um wide)", "netlist", "delay tt (ps)", "delay ss (ps)", "swing ss (mV)", "5 Gb/s swing ss (mV)", "energy tt (fJ)", "idd tt (uA)", "offset (mV)"

   "8, 6", "6, 6", "2043, 1482, 0.5", "extracted, layout of commit df60c9f (kept until this change)", 80.51, 88.41, 146.9, 123.4, 273.1, 569.2, "-16.9 to 16.5 (CI run of commit 8110222)"
   "8, 6", "6, 6", "2043, 1482, 0.5", "schematic", 66.9, 72.4, 149.8, 134.3, 275.0, 573.0, "not run"
   "8, 6", "6, 6", "2043, 1482, 0.5", "schematic and C", 83.0, 94.1, 145.6, 119.8, 274.9, 573.0, "not run"
   "8, 6", "7, 7", "1752, 1268, 0.5", "schematic and C", 72.5, 82.5, 134.5, 116.3, 318.3, 663.4, "not run"
   "8, 8", "7, 7", "1752, 1268, 0.5", "schematic and C", 77.6, 88.4, 146.4, 122.6, 321.1, 669.2, "not run"
   "8, 6", "6, 8", "2043, 1112, 0.5", "schematic and C", 75.0, 83.9, 132.7, 113.9, 314.7, 656.0, "not run"
   "8, 8", "6, 8", "2043, 1112, 0.5", "schematic and C", 80.5, 90.3, 144.9, 120.0, 318.2, 663.4, "not run"
   "8, 6", "8, 6", "1544, 1482, 0.5", "schematic and C", 72.3, 83.4, 137.5, 118.1, 321.2, 669.3, "not run"
   "10, 8", "7, 7", "1752, 1268, 0.5", "schematic and C", 79.4, 87.7, 154.3, 127.5, 322.3, 671.9, "not run"
   "12, 6", "7, 7", "1752, 1268, 0.5", "schematic and C", 76.6, 85.1, 147.9, 125.9, 320.5, 668.1, "not run"
   "12, 8", "7, 7", "1752, 1268, 0.5", "schematic and C", 81.6, 86.9, 160.4, 131.1, 323.3, 673.9, "not run"
   "12, 8", "7, 7", "1596, 1268, 0.5", "schematic and C", 79.1, 85.6, 152.0, 126.5, 325.2, 677.9, "not run"
   "12, 8", "8, 6", "1544, 1482, 0.5", "schematic and C", 80.3, 93.1, 164.6, 136.2, 326.0, 679.5, "not run"
   "12, 8", "6, 8", "2043, 1112, 0.5", "schematic and C", 82.0, 94.4, 158.1, 129.7, 320.0, 667.2, "not run"
   "16, 8", "7, 7", "1596, 1268, 0.5", "schematic and C", 79.6, 90.3, 161.2, 133.5, 326.6, 680.9, "not run"
   "12, 6", "7, 7", "1596, 1268, 0.5", "schematic and C", 74.8, 81.5, 139.9, 120.1, 322.7, 672.5, "not run"
   "12, 6", "7, 7", "1752, 1154, 0.5", "schematic and C", 73.1, 79.0, 135.6, 116.1, 320.6, 668.3, "not run"
   "10, 6", "7, 7", "1752, 1268, 0.5", "schematic and C", 73.3, 81.7, 142.0, 121.1, 319.6, 666.1, "not run"
   "10, 6", "7, 7", "1648, 1206, 0.5", "schematic and C", 72.8, 78.0, 130.9, 113.2, 321.1, 669.2, "not run"
   "12, 6", "6, 8", "1856, 1112, 0.5", "schematic and C", 75.1, 83.6, 137.6, 117.5, 319.2, 665.3, "not run"
   "12, 6", "8, 6", "1544, 1388, 0.5", "schematic and C", 74.7, 84.3, 143.9, 123.4, 323.9, 675.1, "not run"
   "10, 6", "7, 7", "1752, 1269, 1.0", "extracted, layout A", 76.34, 84.37, 145.4, 125.5, 317.3, 661.3, "not run"
   "10, 6", "7, 7", "1752, 1269, 1.0", "extracted, layout B with 0.50 um drain buses", 68.57, 75.57, 146.6, 131.4, 317.1, 660.8, "-16.2 to 14.6"
   "10, 6", "7, 7", "1752, 1269, 1.0", "extracted, layout B with 0.60 um drain buses (kept)", 68.86, 75.90, 146.6, 131.2, 317.1, 660.8, "-16.2 to 14.6"
   "10, 6", "7, 7", "1664, 1204, 1.0", "extracted, layout B", 66.34, 73.14, 135.7, 123.0, 318.4, 663.6, "not run"
   "10, 8", "7, 7", "1752, 1269, 1.0", "extracted, layout B", 73.86, 81.11, 160.1, 139.3, 319.9, 666.6, "not run"
   "8, 6", "7, 7", "1752, 1269, 1.0", "extracted, layout B", 65.82, 72.51, 138.7, 125.4, 315.9, 658.2, "not run"
   "8, 6", "7, 7", "1838, 1269, 1.0", "extracted, layout B", 66.69, 73.49, 142.6, 128.4, 314.5, 655.5, "-20.9 to 20.9 (missed)"
   "10, 6", "7, 7", "1682, 1269, 1.0", "extracted, layout B", 67.81, 74.71, 143.1, 128.7, 318.1, 662.9, "not run"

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
       at least 1.80 um wide, joined by Via3 arrays to the Metal3 that
       gathers the leg current, and clear of the sites.
     - ``scripts/check_sites.tcl``: each line pin's width and every cut
       layer on its path against the ff leg current of 2.97 mA
       (``flow/currents_ff.txt``, CI run of commit 8194635), passing.

8 Sizes tried for RXLATCH and RXMSFF
====================================

The following table gives the latch sizes tried on the schematic, by the
fingers of 0.8 um in each track and hold pair a side, each switch and each
tail, with the clock inverter of the bench. These runs were made with the
bench's first clock placement (CLK rising 0.2 bit after the data edge before
the inverter's delay), most of them as direct ngspice runs of the bench deck,
and are not kept. "State lost" means that the output followed D while CLK
was low.

.. csv-table::
   :header: "track, hold", "switch", "tails, load", "clock inverter", "tt", "ss"

   "8, 8", 40, "6 units, 1 kohm", "inv_4", "75.0 ps, drop 24.3 mV", "drop 24.2 mV, state lost"
   "6, 6", 40, "6 units, 1 kohm", "inv_4", "drop 20.7 mV, state lost", "not run"
   "8, 8", 24, "6 units, 1 kohm", "inv_4", "75.9 ps, drop 39.0 mV", "not run"
   "8, 8", 80, "6 units, 1 kohm", "inv_4", "not run", "drop 12.5 mV, state lost"
   "8, 8", 56, "6 units, 1 kohm", "inv_16", "124.9 ps, 178.8 mV", "drop 17.6 mV, state lost"
   "4, 8", 40, "6 units, 1 kohm", "inv_4 and inv_8", "not run", "drop 20.7 mV, state lost"
   "8, 8", 56, "6 units, 1 kohm", "inv_8", "not run", "drop 17.6 mV, state lost"
   "6, 8", 48, "6 units, 1 kohm", "inv_4", "not run", "drop 17.4 mV, state lost"
   "4, 8", 40, "7 units, 0.86 kohm", "inv_8", "not run", "drop 22.4 mV, state lost"
   "16, 16", 64, "6 units, 1 kohm", "inv_8", "not run", "132 ps, 189 mV, drop 24.0 mV"
   "12, 12", 64, "6 units, 1 kohm", "inv_8", "not run", "drop 20.0 mV, state lost"
   "16, 16", 64, "6 units, 1 kohm", "inv_4", "not run", "drop 24.0 mV, state lost"
   "16, 16", 80, "6 units, 1 kohm", "inv_8", "not run", "drop 19.6 mV, state lost"
   "8, 8", 56, "6 units, 1 kohm", "inv_4", "56.2 ps, 204.9 mV, no rate", "state lost"
   "8, 8 and a 1-unit keeper tail on the hold pair", 56, "6 units, 1 kohm", "inv_4", "not run", "state lost"
   "8, 8 and an sg13_lv_pmos pull-up of the track pair's source", 56, "6 units, 1 kohm", "inv_4", "153.1 ps, 47.0 mV", "121.0 ps, 17.6 mV"
   "8, 8 and an sg13_lv_nmos clamp of the track pair's source", 56, "6 units, 1 kohm", "inv_4", "state lost", "state lost"

With the data edge moved to the middle of the latch's hold phase
(``signoff sim --schematic``, CLK rising about a quarter of a bit after the
data edge), no size lost its state, and the following table gives the
runs, with the extracted ones of the layouts drawn. The extracted rows are
``signoff sim`` runs, the kept one on the netlist of commit ca7f856.

.. csv-table::
   :header: "track, hold", "switch track, hold", "netlist", "delay tt (ps)", "delay ss (ps)", "swing tt (mV)", "swing ss (mV)", "energy tt (fJ)", "switch drop ss (mV)"

   "8, 8", "56, 56", "schematic", 120.0, 107.8, 160.1, 123.4, 132.1, "not printed"
   "8, 12", "56, 56", "schematic", 132.0, 122.6, 174.6, 125.4, 132.9, "not printed"
   "8, 16", "56, 56", "schematic", 141.1, 132.4, 182.0, 126.0, 133.3, "not printed"
   "8, 8", "58, 58", "extracted", 108.6, 94.9, 227.1, 136.9, 144.9, 17.2
   "8, 16", "58, 58", "extracted", 128.3, 121.1, 242.2, 137.4, 146.1, 24.5
   "8, 16 (kept)", "58, 74", "extracted", 128.9, 118.1, 206.9, 118.6, 143.8, 19.5

The flip-flop was run with the same latches. The extracted rows are
``signoff sim`` runs, the kept one on the netlist of commit ca7f856.

.. csv-table::
   :header: "latch", "netlist", "delay tt (ps)", "delay ss (ps)", "swing tt (mV)", "swing ss (mV)", "sens tt / ss (mV)", "energy tt (fJ)"

   "8, 8 pairs, 56 switches, first clock placement", "schematic", 117.3, 90.5, 182.2, 66.3, "20 / 20", 265.5
   "8, 8 pairs, 56 switches, sampling a quarter bit after the data edge", "schematic", 124.4, 108.8, 192.3, 71.4, "20 / 20", 264.2
   "8, 8 pairs, 56 switches, sampling near mid-bit", "schematic", 119.1, 98.4, 184.7, 71.8, "20 / 20", 264.1
   "8, 8 pairs, 58 switches, first clock placement", "extracted", 99.0, 69.6, 169.4, 39.3, "30 / 50", 278.2
   "8, 16 pairs, 58 switches, sampling near mid-bit", "extracted", 100.4, 78.3, 185.3, 55.0, "30 / 50", 278.5
   "8, 16 pairs, 58 and 74 switches (kept)", "extracted", 133.1, 121.3, 177.3, 44.9, "50 / 70", 274.6

9 Findings of the review of the rail-current change
===================================================

The Design review of the IBRIC plan records a fourth review, of the change
that feeds a high-current load from a supply piece and judges the rails
beside the worst neighbours (findings DR-21 to DR-25). The following table
gives each finding, its severity, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - ``flow/sites.tcl`` draws a site column's cuts of one layer as one via
       with Metal2 to Metal5 over their bounding box, and every site holds
       a Via1 stack onto the rail, so a piece in a site column would be
       joined to the rail at Metal2.
     - high
     - A piece is a column of its own under a strap, with no Via1 onto the
       rail, which the site drawing, the site check and the stack check
       treat as its own column.
     - ``flow/sites.tcl`` draws a piece's own strap, metal and Via2 to Via4
       cuts and no Via1. ``scripts/check_sites.tcl`` fails a piece with a
       Via1 onto its rail, with another net in its column over its pad or
       with too few cuts for its ff row, and the block checks' stack items
       fail a piece without its stack (cases ``sites-piece-*`` and
       ``block_checks-piece-*``).
   * - DR-22
     - Judged beside the library's own 4.3 ohm stacks, a 1.0 ohm stack of
       TERM50's would pass, but beside a stronger neighbour the rail still
       takes more than 0.44 mA a side.
     - high
     - The worst neighbour is an ideal stack at each shared edge.
       ``flow/neighbour.tcl`` draws each cell's ff current as the block
       checks draw it, with its sites' stacks from its LEF and layout, and
       ``tests/neighbour.test`` judges every cell over 0.4 mA a rail.
     - ``tests/neighbour.test``: every rail case passes, and TERM50's piece
       stack passes its own case at its ff row. A stack's resistance is
       compared with the hand sum of its cut counts (TERM50's VDD site,
       5.8 ohm).
   * - DR-23
     - The grid solve held every TopMetal1 and TopMetal2 node at 0 V, which
       left out a strap's run to its TopMetal2 crossing and its TopVia2
       cuts, about 0.6 ohm.
     - high
     - ``flow/block_dump.tcl`` holds a node only where it lies on one of the
       block's supply pins of its layer, so the site straps and their
       TopVia2 cuts are solved as resistive.
     - ``check:block_ir_drop`` (1.11 mV at most, TXDRV_X1, CI run of commit
       bbe8c79). ``tests/block_checks.test`` compares a site's path from its
       Via4 landing through two TopVia1 cuts, 30 um of strap and one TopVia2
       cut with the hand sum (6.9025 mV at 2 mA), and holds a node by the
       pins, not by the solver.
   * - DR-24
     - The solver lands a site's TopVia1 cuts on one TopMetal1 node and joins
       only one of them to the Metal5 pad's mesh, so one cut reported the
       whole site's current (1.39 mA at TERM50's site).
     - high
     - Each TopVia1 cut of the grid table is a branch of its own from its
       place on the cell's Metal5 pad (taken from the committed LEF,
       because the router's abstracts keep it as obstruction) to its place
       on the strap. A dump whose cuts do not match the solver's TopVia1
       conductance fails.
     - The block checks' TopVia1 items (TERM50's piece, four cuts at
       0.82 mA at most, CI run of commit 7bbdc5d) and the cases ``block_checks-cut-*`` and
       ``block_checks-strap-cuts``.
   * - DR-25
     - signoff takes a row cell's supply ports as joined and names every
       labelled piece VDD in the extracted netlist, so a TERM50 whose piece
       floats would pass cell LVS and the benches, and a user's block with
       only the generator's grid would leave the termination open.
     - high
     - The piece is a power port of its own name (VDDT in TERM50), which the
       block ties to VDD by its global connection and its strap.
     - signoff ``lvs`` and ``lef`` on TERM50 with its port VDDT, and
       ``routed`` on the block, whose grid analysis fails a VDDT pin that no
       strap reaches (the ORFS final report's connectivity check).

