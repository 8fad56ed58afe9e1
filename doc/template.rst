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
the router's Metal3 can land on them. A line pin is a vertical Metal4 column
at least 1.80 um wide, joined by Via3 arrays to the Metal3 that gathers its
current, so that a Metal5 wire can land on it with a Via4 array. Its width and every
cut layer on its path carry the leg current at ff. Metal3 is drawn only for
the bias tracks, the line wiring, RXLATCH's output bands, RXMSFF's wires
between its latches and small via pads. The LEF is written by Magic's
``lef write`` without ``-hide``, so every internal shape appears as its own
obstruction.

5 Supply strap sites
====================

A strap site is a column 2.40 um wide over a rail band in which Metal2 to
Metal5 hold only the rail's own net. The block places a 1.64 um TopMetal1
strap of the rail's net centred on every site and drops a TopVia1 onto the
site's Metal5 pad, so that a cell's supply current enters the rail where it is
drawn instead of running along the 0.44 um rail. The following table gives the
bands.

=========  ==============  ====================================
rail       band y          pads drawn by ``::draw::site``
=========  ==============  ====================================
VDD        3.36 to 4.20    Metal1 widened to 3.46 to 4.10,
                           Metal2 to Metal5 3.36 to 4.20
VSS lower  -0.22 to 0.42   Metal1 widened to 0.32, Metal2 0.11
                           to 0.32, Metal3 to Metal5 0.12 to
                           0.92
VSS upper  7.14 to 7.78    image of the lower site
=========  ==============  ====================================

Every site is drawn by ``::draw::site`` in ``scripts/draw_lib.tcl``. Its pads
fill the column. A VSS site's Metal3 to Metal5 pads are wider than 0.39 um and
keep 0.12 um from the cell's edge, so that they lie 0.24 um (Mn.e) from the
pads of a cell in the next row. Its Metal2 pad, 0.21 um wide, and its Via1
cuts keep 0.11 um, and its Via2 to Via4 cuts 0.12 um. A VDD site holds two rows
of five cuts on each of Via1 to Via4. A VSS site holds one row of six Via1 and
Via2 cuts (the Metal2 pad must clear the tail nodes' Metal2 at y 0.55) and two
rows of five Via3 and Via4 cuts. Two rows keep a 0.32 um cut spacing along the
row, so that no cut has more than one neighbour within 0.311 um and the
0.22 um cut spacing holds. A cell may stretch a site's Metal5 pad to make room
for more TopVia1 rows.

A cell with a supply piece (a column of its own that holds a power port of its
own name on Metal2 to Metal5 and has no Via1 onto the rail, such as TERM50's
VDDT) needs a TopMetal1 strap over the piece, because the block ties the piece
to VDD only through that strap.

A site's capacity is its least cut count over Via1 to Via4 times 0.4 mA, and
its resistance is the sum over Via1 to Via4 of 9 ohm over the layer's cut
count (3.6 ohm for a VDD site, 4.8 ohm for a VSS site). A cell that draws more
than 0.4 mA from a rail has sites over the points where it draws the current,
enough for its ff current and, for VSS, for a stack drop of at most 2 mV at
its tt current. Every cell has at least one VDD site. VSS sites come in pairs
at the same x, because a VSS strap crosses both VSS rails of the cell. Site
centres lie at least 3.28 um apart (a strap and the TopMetal1 spacing) and at
least 1.44 um from the cell's sides, and no bias strap or other net's metal
enters a column.

5.1 Strap sites
---------------

The following table lists every site of every cell by the x of its centre.
``scripts/check_sites.tcl`` reads it and compares it with the LEF. TERM50 is
10.56 um wide, and its piece VDDT, which the table does not list, is centred
on x 5.52.

=========  =========  ======
cell       rail       x (um)
=========  =========  ======
TERM50     VDD        9.12
BIASMIR    VDD        4.56
C2S        VDD        6.72
RXAMP      VDD        10.20
RXAMP      VSS lower  14.63
RXAMP      VSS upper  14.63
RXAMP      VDD        33.62
RXAMP      VSS lower  38.09
RXAMP      VSS upper  38.09
TXDRV_X1   VSS lower  8.16
TXDRV_X1   VSS upper  8.16
TXDRV_X1   VSS lower  35.41
TXDRV_X1   VSS upper  35.41
TXDRV_X1   VDD        43.50
TXDRV_X1   VDD        53.48
TXDRV_X1   VSS lower  68.85
TXDRV_X1   VSS upper  68.85
TXDRV_X1   VSS lower  83.11
TXDRV_X1   VSS upper  83.11
TXDRV_X1   VSS lower  97.46
TXDRV_X1   VSS upper  97.46
TXDRV_X1   VSS lower  111.80
TXDRV_X1   VSS upper  111.80
TXDRV_X1   VSS lower  126.24
TXDRV_X1   VSS upper  126.24
TXDRV_X1   VSS lower  140.49
TXDRV_X1   VSS upper  140.49
TXDRV_X1   VSS lower  154.84
TXDRV_X1   VSS upper  154.84
TXDRV_X1   VSS lower  169.18
TXDRV_X1   VSS upper  169.18
RXLATCH    VSS lower  8.85
RXLATCH    VSS upper  8.85
RXLATCH    VDD        45.37
RXLATCH    VSS lower  84.01
RXLATCH    VSS upper  84.01
RXMSFF     VSS lower  8.85
RXMSFF     VSS upper  8.85
RXMSFF     VDD        46.01
RXMSFF     VSS lower  82.25
RXMSFF     VSS upper  82.25
RXMSFF     VSS lower  99.57
RXMSFF     VSS upper  99.57
RXMSFF     VDD        136.09
RXMSFF     VSS lower  174.73
RXMSFF     VSS upper  174.73
=========  =========  ======

6 Checks
========

``scripts/check_tracks.tcl`` holds the track offsets of section 2 as its own
table and checks them on every ``lef/*.lef`` and ``mag/*.mag``. A track moved by
one 0.005 um grid step, a missing or shortened track and a missing or garbled
file each fail (``tests/check_tracks.test``).

``scripts/check_rows.py`` (``make row-check``) judges the cells of stacked
rows, which meet at a shared VSS rail in every pair, flip and x offset. For
each cell edge and each of Metal2 to Metal5 it takes the least distance from
the edge of any shape, of a shape longer than 1.0 um and of a part wider than
0.39 um, and judges the worst pairs against Mn.b (0.21 um) and Mn.e (0.24 um),
with the values read from the kit's rule file. Metal1 is left out, because the
rails run across the edge. The check stands in for the kit's KLayout deck,
whose Mn.e check (``run_drc.py``, table metaln) reports no violation between
two lines wider than 0.39 um that face each other 0.22 um apart. In
``tests/rows.test`` shapes just past each limit fail, the worst pair is the
same in both orders of the input files, and a missing or garbled input fails.
``make test`` fails when the check fails.

``scripts/check_sites.tcl`` finds the strap sites of every ``lef/*.lef`` and
compares them with the strap-site table of this document. It counts the cuts
of each site's stack and of each line pin in the cell's layout as Magic's GDS
output makes them. A subcell's cuts are made from its own layout and moved by
its transform. The counts are judged against the ff and tt currents of
``flow/currents_ff.txt`` and ``flow/currents_tt.txt``. ``make site-check``
runs it with ``signoff/pending``, and ``make test`` fails when it fails
(``tests/check_sites.test``).
