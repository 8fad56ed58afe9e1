..
   ==============================================================================
   template.rst  IBRIC cell template
   ==============================================================================

===================
IBRIC cell template
===================

1 Outline
=========

Every IBRIC cell is a double-height row cell on the kit's CoreSite. It spans
one R0 row and the MX row above it, so its rails coincide with those of the
kit's standard cells and it abuts them above, below and beside. The template
layout ``mag/ibric_template.mag`` holds the template with one VDD strap site
at a width of eight sites (3.84 um). Each cell's drawing script starts from
the same procedure (``::draw::template`` in ``scripts/draw_lib.tcl``) and adds
its devices and wiring.

2 Offsets
=========

The following table gives every offset of the template. Coordinates are in um
from the cell's lower left corner, and W is the cell width.

=========================  ==========  =====================  ==================
item                       layer       y                      x
=========================  ==========  =====================  ==================
cell height                            0 to 7.56
cell width                                                    0 to W, W a
                                                              multiple of 0.48
VSS rail, lower            Metal1      -0.22 to 0.22          0 to W
VDD rail                   Metal1      3.56 to 4.00           0 to W
VSS rail, upper            Metal1      7.34 to 7.78           0 to W
NWell band                 NWell       1.75 to 5.81           -0.24 to W + 0.24
substrate tie, lower       Activ       -0.15 to 0.15          0 to W
well tie                   Activ       3.63 to 3.93           0 to W
substrate tie, upper       Activ       7.41 to 7.71           0 to W
tie contacts               Cont        0.16 square            from 0.16, every
                                                              0.48
TAILB tracks               Metal3      1.16 to 1.36 and       0 to W
                                       6.20 to 6.40
SWREF tracks               Metal3      2.00 to 2.20 and       0 to W
                                       5.36 to 5.56
bias straps                Metal4      0.20 wide, one per     chosen per cell
                                       line, Via3 at each
                                       track
=========================  ==========  =====================  ==================

The NWell band and the ties follow the kit's ``sg13g2_inv_1`` as read from the
kit's GDS (NWell from 1.75 um in the R0 row, and its image in the MX row to
5.81 um). The bias tracks lie symmetric about the VDD rail, so a cell flipped
about X puts TAILB on TAILB and SWREF on SWREF.

3 Regions for devices
=====================

The rails, the ties and the NWell band leave four horizontal regions. The
following table gives the limits that the drawn cells keep, from the kit's
rules as Magic's rule deck states them.

=======================  ===============  ==========================================
region                   y                what limits it
=======================  ===============  ==========================================
lower substrate          0.48 to 1.44     NMOS channel 0.33 from the tie (pSD.j),
                         (NMOS)           n diffusion 0.31 from NWell (NW.d)
lower NWell half         2.06 to 3.33     p diffusion 0.31 inside NWell, PMOS
                         (PMOS)           channel 0.30 from the well tie
upper NWell half         4.23 to 5.50     image of the lower half
upper substrate          6.12 to 7.08     image of the lower substrate
=======================  ===============  ==========================================

An NMOS finger is therefore at most about 0.95 um wide, and wider devices are
drawn as fingers and written in the schematic with ``m``. An rppd body keeps
0.4 um from any diffusion, and its body terminal is the well it lies in: VSS
over the substrate regions and VDD over the NWell band.

4 Pins and obstructions
=======================

Signal pins are on Metal2 and reach the band between the inner SWREF tracks
(y 2.44 to 5.12 for a wide shape, 2.41 to 5.15 for a minimum-width one), where
the router's Metal3 can land on them. Line pins carry Metal2 and Metal3 at
least 1.6 um wide with via arrays for 3 mA, the peak line current of 2.4 mA
with 25% margin. No Metal3 other than the bias tracks and the line pins is
drawn. The LEF is written by Magic's ``lef write`` without ``-hide``, so every
internal shape appears as its own obstruction.

5 Checks
========

``scripts/check_tracks.tcl`` holds the track offsets of section 2 as its own
table and checks them on every ``lef/*.lef`` and ``mag/*.mag``. A track moved by
one 0.005 um grid step, a missing or shortened track and a missing or garbled
file each fail (``tests/check_tracks.test``).
