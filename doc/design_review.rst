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
     - Spec rows ``rxamp_swing`` at ss and ``rxmsff_sens``, pending as
       ``ibric:spec:rxamp_swing`` and ``ibric:spec:rxmsff_sens``.
   * - DR-2
     - A 40-unit TXDRV_X1 tail with a 300 uA pre-driver misses swing, delay
       and rate at ss.
     - high
     - A 48-unit tail and a tapered pre-driver. Swing is taken at the bit
       centre over a PRBS7.
     - Spec rows ``txdrv_x1_swing``, ``txdrv_x1_delay`` and
       ``txdrv_x1_rate`` at ss, pending until TXDRV_X1 is drawn.
   * - DR-3
     - The TXDRV_X1 energy budget left out the pre-driver, and some supply
       current rows allowed more energy than the energy rows.
     - medium
     - ``idd_ua`` is the static current and every energy target is
       recomputed with the pre-driver.
     - The ``energy_fj`` and ``energy_agree_pct`` rows of every CML cell,
       pending until those cells are drawn.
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
     - signoff ``lvs`` of BIASMIR (passing). The REPBIAS rows
       ``repbias_pm`` and ``repbias_startup`` and the routed block's LVS
       are pending (``ibric:spec:repbias_pm``, ``ibric:routed``).
   * - DR-6
     - ``lef write -hide`` buries the Metal2 pins under one Metal3
       obstruction.
     - medium
     - LEF is written without ``-hide``. No Metal3 is drawn but the bias
       tracks and the line pins.
     - signoff ``lef`` (every piece of metal under a PIN or OBS, passing for
       TERM50 and BIASMIR) and ``rebuilt`` on ``lef/*.lef``. The routed
       block is pending (``ibric:routed``).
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
     - Pending as ``check:block_ir_drop``.
   * - DR-9
     - A TXDRV_X1 line leg carries up to 2.4 mA, six times a minimum Metal2
       route, and TERM50 draws it from a 0.44 um Metal1 rail.
     - high
     - Line pins and wiring sized for 3 mA. TERM50's P and N pins are
       1.6 um wide on Metal2 and Metal3 with 18 Via2 cuts, each leg's outer
       head reaches Metal2 through 20 Via1 cuts in two rows, and its inner
       head reaches the VDD rail through a 4.09 um wide Metal1 plate. Each
       4.13 um rppd leg is rated 4.96 mA by the kit's PCell rating (1.2 mA
       per um of width), and each head has 12 contacts of 0.30 mA (counted
       in the GDS of commit 871edd0).
     - The pin sizes are drawn, not checked by a program yet. The own
       current-density check on the routed block is pending as
       ``check:block_current_density``.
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

The first cells showed three more points, recorded in the following table.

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
