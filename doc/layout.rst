Layout
======

Every block is drawn by ``necma.layout`` on the kit's GDS layers with klayout.db, from its design record alone, for any resolution from 4 to 8 bits. ``necma views --design RECORD --out FOLDER`` writes the GDS and schematic of the block and of each leaf cell into ``FOLDER/gds`` and ``FOLDER/spice``, and the block's LEF abstract into ``FOLDER/lef``. It prints each bit's centroid offset from the centre of the core. ``make views`` does this for dac6 into ``build``, and ``necma dac`` for a generated block into ``build/NAME``.

A block is meant to be placed in a chip as it is built. Its origin is its lower left corner, every port lies on its edge, its cells carry its name, its schematic is one file and its abstract is written from its GDS.

Floor plan
----------

From the top, a block holds the unit matrix, the collection channel, the switch row and the drivers. One n-well holds the matrix, the channel and the switch row, and a closed n-tap ring on VDD runs inside its edge. The drivers sit below the ring in their own well, 1.27 um from it, and a closed p-tap ring on VSS encloses everything. The block's bounding box is the p-tap ring's implant, and a prBoundary (235/4) is drawn over it.

.. list-table::
   :header-rows: 1

   * - part
     - content
   * - matrix
     - the core of 2^N places and a full ring of dummy units, with the bias diode in the ring
   * - collection channel
     - one met3 track for each bit and the reference, then IOUT and IOUTB, at a pitch of 0.7 um
   * - switch row
     - each bit's switch pairs, its gate straps and an n-tap on VDD
   * - drivers
     - one driver for each bit and one for REF, each under its switch group

Every cell of the matrix is one instance of the unit source, the dummy or the bias diode. The three cells have the same devices: the pfet of the unit size with its own gate contact row above it and its own n-tap below it, so that no P-diffusion lies more than 15 um from an n-tap (LU.3) and every core unit sees the same surroundings. They differ only in met1. The unit brings out IBIAS on its gate pad and X on its drain. The dummy ties gate, drain and source to its tap. The diode ties its drain up to its gate pad.

The column pitch is the unit cell's width plus its channel, which holds one met2 track for each bit present in the busiest core column and one more for the IBIAS spine. The row pitch is the least at which the VDD strap of a row keeps 0.14 um (m1.2) of met1 and 0.17 um (li.3) of li from the gate contacts of the row below, and 0.14 um from the pads of the spine's vias on that row's IBIAS strap. It is never less than 2.25 um, the pitch at which dac6 was signed off.

Cell names and schematic
------------------------

Every leaf cell is named after its block, in the GDS and in the SPICE alike, so that two blocks in one chip share no cell: ``dac6_unit_source``, ``dac6_dummy``, ``dac6_bias_diode``, ``dac6_switch_pair`` and ``dac6_driver`` for dac6. A bit whose units differ from the unit source, as under the planted fault msb_missized, gets a cell of its own, ``NAME_unit_source_bK``. The switch pair has a cell and a subcircuit of its own for its LVS, but the switch row draws its pairs in the top cell.

The block's schematic ``spice/NAME.spice`` holds every leaf subcircuit of the block, followed by the block's own. It leaves only the kit's transistors to the kit, so a simulation needs the block's file and the kit's model library (``libs.tech/combined/sky130.lib.spice`` of sky130A) and nothing else:

.. code-block:: text

   .lib /path/to/sky130A/libs.tech/combined/sky130.lib.spice tt
   .include build/spice/dac6.spice
   xdac vdd vss ibias d0 d1 d2 d3 d4 d5 ref iout ioutb dac6

Each leaf cell also keeps its own file, which its own LVS reads. ``tests/test_netlist.py`` runs dac6's file alone in ngspice at tt, with 1 uA drawn from IBIAS, every data input high, REF low and both outputs at 0.75 V, and finds 62.7 uA on IOUT and 0.99 uA on IOUTB.

Sizes
-----

The table gives the blocks of the records in ``designs`` and ``tests/cases``, as ``necma views`` draws them. The records in tests/cases were written before the drivers were sized from the switch gates' charge (commit 22a1f46), so their drivers are wider than those that ``necma dac`` writes now, and their areas are larger (doc/generate.rst gives the areas of the blocks it writes).

.. list-table::
   :header-rows: 1

   * - block
     - core
     - unit W / L (um)
     - pitch x, y (um)
     - channel tracks
     - block (um)
     - area (um2)
   * - dac4, 1 uA
     - 4 x 4
     - 1.02 / 1.5
     - 4.01, 2.25
     - 4
     - 26.45 x 32.80
     - 867.4
   * - dac5, 2 uA
     - 4 x 8
     - 1.03 / 2.0
     - 4.51, 2.255
     - 4
     - 47.49 x 33.57
     - 1594.2
   * - dac6, 1 uA
     - 8 x 8
     - 1.005 / 3.5
     - 6.47, 2.25
     - 5
     - 66.63 x 43.18
     - 2877.1
   * - dac7, 1 uA
     - 8 x 16
     - 1.0 / 5.0
     - 7.97, 2.25
     - 5
     - 145.39 x 45.38
     - 6597.1
   * - dac8, 1 uA
     - 16 x 16
     - 1.21 / 8.0
     - 11.43, 2.435
     - 6
     - 207.21 x 73.94
     - 15322.1

Placement
---------

The core has 2^N places, one for each unit and one for the reference cell, in the most nearly square matrix of rows and columns that are powers of two, with no more rows than columns: 4 x 4, 4 x 8, 8 x 8, 8 x 16 and 16 x 16. Bit k owns 2^k units. The four places around the centre hold bit 1 on the lower left and upper right, bit 0 on the lower right and the reference cell on the upper left. The diode replaces the dummy in column C/2 of the bottom ring row, the row nearest the switches, where C is the number of core columns and the ring's left column is column 0.

Every bit of four units or more is drawn from one quadrant, the lower left, and the other quadrants are its mirror images about both axes. Each such bit therefore has the same number of units in every quadrant, in pairs that are symmetric through the centre, and its centroid lies exactly on the centre of the core. The quadrant's corner at the core centre is left free for the small bits.

The quadrant is filled as a nested checkerboard from the MSB down. Each bit takes half of the places still free, on one colour of a checkerboard of the lattice that those places form, and the free corner and its opposite corner stay on the other colour. Each bit is then also symmetric about the quadrant's own centre. Of the checkerboards that split the free places in half this way, the one whose places lie farthest apart is taken. Where none exists, the free places lie on the quadrant's diagonal, and the bit takes every other symmetric pair from the ends of the diagonal inwards. Bit 2 takes the corner opposite the free one. The quadrant of dac6 comes out as below (rows from the top of the quadrant, c the free corner), which is the table at which dac6 was signed off. ``tests/test_block.py`` holds the construction to that table and the built dac6 to its signed-off geometry.

.. code-block:: text

   5 4 5 c
   4 5 3 5
   5 3 5 4
   2 5 4 5

Bits 1 and 0 and the reference sit half a pitch from the centre along both axes. ``necma views`` prints every offset.

.. list-table::
   :header-rows: 1

   * - block
     - b0 offset x, y (um)
     - ref offset x, y (um)
     - b1 to MSB
   * - dac4
     - +2.005, -1.125
     - -2.005, +1.125
     - 0, 0
   * - dac5
     - +2.255, -1.1275
     - -2.255, +1.1275
     - 0, 0
   * - dac6
     - +3.235, -1.125
     - -3.235, +1.125
     - 0, 0
   * - dac7
     - +3.985, -1.125
     - -3.985, +1.125
     - 0, 0
   * - dac8
     - +5.715, -1.2175
     - -5.715, +1.2175
     - 0, 0

Routing
-------

The router works on fixed tracks and refuses a net that finds no free track, or a wire that would come closer than the layer's spacing to another net, rather than drawing it. A track is held by one net over any span.

.. list-table::
   :header-rows: 1

   * - net
     - route
   * - X of each bit
     - a met1 stub from each unit's drain into the channel right of its column, one met2 track for each bit present in the column, via2 onto the bit's met3 track in the collection channel
   * - IBIAS
     - a met1 strap over the gate pads of each core row, from the first to the last core column only, and a met2 spine in the channel right of the diode's column, which joins every strap and the diode
   * - VDD
     - a met1 strap over the taps of every row, joined to the n-tap ring, and the switch row's tap
   * - switch groups
     - each source and drain column on met2 up to its group bus (X) or to the IOUT or IOUTB track, and one met2 riser from the group bus to the bit's collection track
   * - switch gates
     - SW strapped on met1 above each group and SWB below it, each reached by a met2 line from its driver
   * - VSS
     - the drivers' tap rails, joined to the p-tap ring
   * - ports
     - carried to the block's edge as the next section describes

The switch row draws each bit's pairs as fingers of the unit pair's size in up to four stacked diffusion rows on shared gates, 2^k pairs for bit k and one for the reference, so that every unit current flows through a switch of the same size. The source and drain columns alternate IOUT, X, IOUTB, X, and the gates SW, SWB, SWB, SW. Neighbouring gates carry their contacts side by side, so a switch shorter than 0.36 um is refused. The met1 of the source and drain columns is kept 0.14 um from the gate straps, so that the columns of a wide switch do not meet them.

The gate leads of a group are placed from the driver cell's output strips, and groups are spaced so that their leads and their drivers keep clear of the group before them. A driver transistor wider than 2.5 um is drawn as the fewest fingers of equal width on the 5 nm grid that are no wider than that, with the gates joined on a poly bar and the drains on a met1 bar between the nfet and the pfet. The schematic of the driver gives each finger its own instance of the finger's width. The driver pfet of dac8 (6.45 um) is drawn as three fingers of 2.15 um.

The four sides of each ring place their contacts independently. Where a cut at the end of a left or right side comes within 0.19 um (ct.2) of a cut of the top or bottom side, the side's end cut is left out.

Ports
-----

Every port is labelled in the top cell on a pin shape that reaches the block's edge, with the label at the middle of the pin's side on the edge. Each side carries one kind of port, so that a router reaches the supplies from the top and right, the outputs from the left and the inputs from the bottom. A ring is crossed on met2 or met3 only, never on its own met1.

.. list-table::
   :header-rows: 1

   * - port
     - side
     - layer
     - pin shape
   * - VDD
     - top
     - met2
     - a band over the n-tap ring's top side and the p-tap ring beyond it, as wide as the n-tap ring, joined to the ring by a row of vias
   * - VSS
     - right
     - met1
     - the right side of the p-tap ring, its met1 carried over the implant to the edge
   * - IOUT, IOUTB
     - left
     - met3
     - the outer 0.6 um of each collection track, carried over both rings
   * - D0 to D(N-1), REF
     - bottom
     - met2
     - the outer 0.6 um of a 0.32 um line from the driver's input pad over the p-tap ring
   * - IBIAS
     - bottom
     - met3
     - the outer 0.6 um of a 0.33 um line, routed as below

The input pad keeps only 0.14 um from the driver's other met1 above, below and to the right. Its via therefore sits at the pad's right end with the wider enclosure (via1.5a) inside the pad, and the pad is carried 30 nm further left for the same enclosure on the other side.

IBIAS leaves the diode's stub on met2 in the free lane nearest the diode, down through the collection channel to 0.63 um below the centre line of the group buses, the closest that a via2's met3 keeps 0.3 um (m3.2) from them. No met3 is drawn below that height, so IBIAS turns to met3 there, runs across to the nearest place that lies at least 1 um from every data line and switch gate lead on met2, and drops over the drivers and both rings to the bottom edge. A met2 lane off the stub is joined to the spine on met3 along the diode's row. Lanes are searched on a 65 nm step, and the block is refused if none is free.

The diode sits in the bottom ring row, and IBIAS leaves at the bottom edge on every size. For dac6 and larger blocks that is the edge nearest the diode. The cores of dac4 and dac5 have only four rows, so their top edge lies nearer, and so does dac4's left edge. The top carries VDD and the left the outputs, and a way up would cross the matrix, so those blocks keep IBIAS at the bottom too. The table gives the blocks of the records under Sizes, with the diode cell's distance to each edge.

.. list-table::
   :header-rows: 1

   * - block
     - IBIAS pin centre x (um)
     - diode's stub x (um)
     - diode to bottom, top, left, right edge (um)
   * - dac4
     - 16.46
     - 11.90 to 13.92
     - 17.19, 13.29, 10.03, 14.04
   * - dac5
     - 23.61
     - 22.35 to 24.44
     - 17.93, 13.32, 20.05, 24.55
   * - dac6
     - 34.34
     - 31.66 to 34.24
     - 19.05, 22.30, 27.89, 34.35
   * - dac7
     - 74.83
     - 71.01 to 73.62
     - 20.79, 22.30, 65.77, 73.73
   * - dac8
     - 108.57
     - 101.81 to 104.76
     - 28.00, 43.44, 93.44, 104.88

In the extraction of ``signoff run signoff/dac6.toml``, IBIAS couples 0.31 fF in all to the data lines and switch gates, most of it to SW and SWB of bit 4 (0.10 and 0.09 fF), against 136 fF to VDD.

LEF abstract
------------

``necma.lef`` writes the abstract of a block from its built GDS, and ``necma views`` calls it on the GDS it has just written: ``build/lef/dac6.lef`` from ``make views`` and ``build/NAME/lef/NAME.lef`` from ``necma dac``. The macro is of CLASS BLOCK, with FOREIGN and ORIGIN at 0 0 and a SIZE equal to the GDS's bounding box. Every port label in the top cell gives a PIN whose PORT is the pin shape under the label, on the label's layer (li1, met1, met2 or met3).

.. list-table::
   :header-rows: 1

   * - PIN
     - DIRECTION
     - USE
   * - VDD
     - INOUT
     - POWER
   * - VSS
     - INOUT
     - GROUND
   * - IBIAS
     - INPUT
     - ANALOG
   * - D0 to D(N-1), REF
     - INPUT
     - SIGNAL
   * - IOUT, IOUTB
     - OUTPUT
     - ANALOG

On every layer from li1 to met3 that holds metal, OBS covers the whole block less a clearance of the layer's spacing around each pin on that layer (li.3, m1.2, m2.2 and m3.2). A router therefore lands on the pins alone, from outside the edge, and crosses the block on met4 and met5 only. The writer refuses a GDS that is missing, unreadable or not of one top cell, whose lower left corner is not the origin, whose prBoundary differs from its bounding box, that draws on met4 or met5, or that labels a port off its pin shape or a port it has no direction for.

``signoff/dac6.toml`` and every generated configuration name the abstract in a ``[[cell]]`` entry of the block, so that signoff's lef check reads it on every run. That check holds the size to the layout, each pin to its own net's metal and all metal to a PIN or OBS. ``tests/test_lef.py`` holds the abstract of every size to the same three, with the net of each pin traced from its label by klayout's netlist extraction, and plants each refusal above.

Picture
-------

``necma.layout.picture.render(GDS, PNG)`` draws a built block with klayout from its GDS: the well, diffusion, tap, poly, li, met1, met2 and met3 in their own colours and stipples, the prBoundary as a frame, and the port names of the top cell alone.

Layout check
------------

``necma check-layout GDS`` reads a built block and fails unless every item holds. It is not part of ``necma views``, so that a planted fault still builds. It finds the units and the diode of a block by their names, NAME_unit_source and NAME_bias_diode, where NAME is the top cell's.

.. list-table::
   :header-rows: 1

   * - item
     - holds when
   * - n-tap ring
     - a hole of the n-tap inside the n-well contains every gate of the matrix
   * - p-tap ring
     - a hole of the p-tap contains every n-well
   * - neighbours
     - every unit has, on all four sides, a cell whose diffusion, tap, poly, contacts and implants equal the unit's
   * - dummies
     - every li piece of every matrix cell other than the units and the diode lies on the net labelled VDD, found by klayout's netlist extraction
   * - latch-up reach
     - every P-diffusion lies within 15 um of an n-tap (LU.3)

``tests/test_block.py`` builds every size from 4 to 8 bits and runs the check on each, and on dac4 with a unit of 3 x 8 um, a switch of 2 um and a driver pfet of 7 um. It runs the check on copies of dac6 with a gap cut in each ring, with a dummy removed and with a dummy whose gate reaches an IBIAS strap. Each copy fails exactly its own item. A missing and a garbled GDS fail with a message.

DRC, LVS and LEF of every size
------------------------------

Every block of the table under Sizes was built with ``necma views`` and checked with ``signoff run CONFIG --only drc,lvs,lef`` outside CI, on two cores (``taskset -c 2,3``). Each configuration listed the block and its five leaf cells, with the layout, schematic and abstract from the views, and included a copy of dac6's limits under the block's name. Every block and leaf cell passed the kit's KLayout deck, Magic's full rules and LVS, and every block's abstract passed the lef check.

.. list-table::
   :header-rows: 1

   * - block
     - drc
     - lvs
     - lef
     - run (s)
     - necma views (s)
   * - dac4
     - pass
     - pass
     - pass
     - 6.0
     - 0.56
   * - dac5
     - pass
     - pass
     - pass
     - 7.3
     - 0.50
   * - dac6
     - pass
     - pass
     - pass
     - 7.0
     - 0.50
   * - dac7
     - pass
     - pass
     - pass
     - 9.2
     - 0.63
   * - dac8
     - pass
     - pass
     - pass
     - 12.2
     - 0.90

The same run passed on blocks of 4 and 8 bits with a unit of 3 x 8 um, a switch of 2 um and a driver of 2.5 / 7 um, and on blocks of 5 and 8 bits with a unit of 0.42 x 0.5 um.
