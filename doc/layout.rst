Layout
======

dac6 is drawn by ``necma.layout`` on the kit's GDS layers with klayout.db, from the design record alone. ``make views`` writes ``build/gds/dac6.gds`` and the schematic ``build/spice/dac6.spice``, and the leaf cells beside them. The block is 66.6 um wide and 43.6 um tall, 2907.7 um2 as ``signoff run signoff/dac6.toml`` reports it (area row at most 15,000 um2, stretch row area_goal at most 4000 um2, both met).

Floor plan
----------

From the top, the block holds the unit matrix, the collection channel, the switch row and the drivers. One n-well holds the matrix, the channel and the switch row, and a closed n-tap ring on VDD runs inside its edge. The drivers sit below the ring in their own well, 1.27 um from it, and a closed p-tap ring on VSS encloses everything.

.. list-table::
   :header-rows: 1

   * - part
     - content
   * - matrix
     - 10 x 10 cells at a pitch of 6.47 x 2.25 um: the 8 x 8 core of unit sources and a ring of 35 dummies and the bias diode
   * - collection channel
     - one met3 track for each bit and the reference, then IOUT and IOUTB, at a pitch of 0.7 um
   * - switch row
     - each bit's switch pairs, its gate straps and an n-tap on VDD
   * - drivers
     - one driver for each bit and one for REF, each under its switch group

Every cell of the matrix is one instance of ``unit_source``, ``dummy`` or ``bias_diode``. The three cells have the same devices: the pfet of the unit size with its own gate contact row above it and its own n-tap below it, so that no P-diffusion lies more than 15 um from an n-tap (LU.3) and every core unit sees the same surroundings. They differ only in met1. The unit brings out IBIAS on its gate pad and X on its drain. The dummy ties gate, drain and source to its tap. The diode ties its drain up to its gate pad.

Placement
---------

Bit k owns 2^k units of the core and the reference cell owns one. One quadrant holds one unit of bit 2, two of bit 3, four of bit 4 and eight of bit 5, and the other quadrants are its mirror images about both axes, so every bit with four units or more is split equally over the quadrants in pairs that are symmetric through the centre. The four places at the centre hold bit 1 on one diagonal and bit 0 and the reference cell on the other. The diode replaces the fifth dummy from the left in the bottom ring row, the row nearest the switches.

``make views`` prints each bit's centroid offset from the core centre.

.. list-table::
   :header-rows: 1

   * - bit
     - units
     - centroid offset x, y (um)
   * - b0
     - 1
     - +3.235, -1.125
   * - b1 to b5
     - 2 to 32
     - 0, 0
   * - ref
     - 1
     - -3.235, +1.125

Bit 0 sits half a pitch right of and below the centre (6.47 / 2 and 2.25 / 2 um), as ``test_lsb_offset_by_hand`` holds.

Routing
-------

The router works on fixed tracks and refuses a net that finds no free track, or a wire that would come closer than the layer's spacing to another net, rather than drawing it.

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

Each channel holds five tracks, the most that any column needs (four bits and the spine beside the diode's column). The switch row draws each bit's pairs as fingers of the unit pair's size (0.42 / 0.5 um) in up to four stacked diffusion rows on shared gates, 2^k pairs for bit k and one for the reference, so that every unit current flows through a switch of the same size. The source and drain columns alternate IOUT, X, IOUTB, X, and the gates SW, SWB, SWB, SW.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - labelled on
   * - VDD
     - met1 of the n-tap ring, top side
   * - VSS
     - met1 of the p-tap ring, top side
   * - IBIAS
     - met1 of the diode's stub to the spine
   * - D0 to D5, REF
     - met1 of each driver's input pad
   * - IOUT, IOUTB
     - met3 of their tracks, left end

Layout check
------------

``necma check-layout GDS`` reads a built block and fails unless every item holds. It is not part of ``make views``, so that a planted fault still builds.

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

``tests/test_block.py`` runs the check on the built block and on copies with a gap cut in each ring, with a dummy removed and with a dummy whose gate reaches an IBIAS strap. Each copy fails exactly its own item. A missing and a garbled GDS fail with a message.
