dac8s
=====

dac8s is the 8-bit segmented DAC of NECMA. Its six upper bits switch 63 unary cells of four unit sources each, in the order of the order study (doc/order.rst), and its two lower bits and the reference cell stay binary. Full scale is 255 unit currents into IOUT and IOUTB. The block and every cell of it are drawn from the design record ``designs/dac8s.toml``.

Design record
-------------

``make design-dac8s`` writes the record with ``necma design --bits 8 --unary-bits 6 --unit-current 1u --limits signoff/dac8s.limits.toml --order build/order/switching_order.toml``, and the record's first lines say so. The method is given in doc/sizing.rst (Segmented blocks). ``tests/test_dac8s_record.py`` writes a fresh record from the tables and holds the committed one equal to it, and ``tests/test_order.py`` holds its order table equal to the one the study chooses.

.. list-table::
   :header-rows: 1

   * - device
     - W / L (um)
     - sized for
   * - unit source, dummy, bias diode
     - 1.0 / 5.0
     - sigma(I)/I of 1.562% at ff_cold against a limit of 1.756%
   * - switch pair
     - 0.42 / 0.5
     - 121 mV of saturation margin at ss_hot, vout 1.2 V
   * - driver nfet, pfet
     - 0.42 / 0.15 each
     - four switch pairs, 5.1 fF
   * - latch nfet, pfet
     - 0.42 / 0.15 each
     - the driver's input, 2.8 fF
   * - decode gate nfet, pfet
     - 0.42 / 0.15 each
     - the latch's D and N nodes, 4.3 fF

The order table numbers the 8 x 8 grid of clusters, row 1 at the top. The number of a place is the step at which its unary cell switches on, and the place numbered 64 holds bits 1 and 0 and the reference cell.

Predicted figures
-----------------

These come from ``make design-dac8s`` and are written under ``[prediction]`` in the record. The yields are those of 200,000 mismatch samples through the segmented transfer at the sigma(I)/I of the worst corner.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - limit
   * - DNL yield, window 0.5 LSB
     - 100.000%
     - 95% (dnl_yield), sizing target 99.7%
   * - INL yield, window 0.5 LSB
     - 99.933%
     - 95% (inl_yield), sizing target 99.7%
   * - largest \|DNL\| mean, mean + 3 sigma
     - 0.096, 0.157 LSB
     -
   * - largest \|INL\| mean, mean + 3 sigma
     - 0.213, 0.408 LSB
     - 0.25 LSB (stretch row inl_3sigma, not met)
   * - least saturation margin
     - 121 mV at ss_hot
     - 0 mV (saturation)
   * - margin at 1.62 V
     - -53 mV at ss_hot
     - 0 mV (stretch row saturation_supply, not met)
   * - block area
     - 19,691 um2, estimated
     - 30,000 um2 (area), 12,000 um2 (stretch row area_goal)

Cells
-----

Every cell has its own GDS and schematic, written by ``make views-dac8s`` (``necma views --design designs/dac8s.toml --out build``) into ``build/gds`` and ``build/spice``. Each schematic file holds the subcircuits of the cells it places, so that it stands alone. Every port is labelled on the metal given below, over a shape of that metal.

.. list-table::
   :header-rows: 1

   * - cell
     - contains
     - ports
     - W x H (um)
   * - dac8s_unit_source, dac8s_dummy, dac8s_bias_diode
     - the unit pfet, as in dac6
     - VDD, IBIAS, X (met1)
     - 5.89 x 2.29
   * - dac8s_cluster
     - four unit sources at the matrix pitch, the left column draining to XA and the right to XB
     - VDD, IBIAS (met1), XA, XB (met2)
     - 16.12 x 4.54
   * - dac8s_switch_pair, dac8s_driver
     - as in dac6
     - met1
     - 2.17 x 1.71, 1.99 x 2.94
   * - dac8s_ao21
     - Y = (A and B) or C, an AOI21 and an inverter
     - VDD, VSS, A, B, C, Y (met1)
     - 2.85 x 3.54
   * - dac8s_latch
     - clock inverter, transmission gate, forward inverter, clocked feedback inverter and output inverter
     - VDD, VSS, D, CLK, Q (met1)
     - 3.71 x 4.62
   * - dac8s_slot
     - decode gate, latch, driver and four switch pairs in parallel
     - VDD, VSS, IOUT, IOUTB (met1), A, B, C, CLK, X (met2)
     - 4.25 x 15.50
   * - dac8s_slot_b1, dac8s_slot_b0
     - the slot with B tied to VDD, C to VSS, and two or one switch pairs
     - VDD, VSS, IOUT, IOUTB (met1), D, CLK, X (met2)
     - 4.25 x 15.50
   * - dac8s_thermometer
     - eight decode gates in a row
     - VDD, VSS (met1), I0, I1, I2, T1 to T7 (met2)
     - 22.17 x 3.54

The latch is transparent while CLK is high and holds while CLK is low. The data inputs change while CLK is low, and the rising edge of CLK releases every slot at once, so the row and column lines cannot race at the major carry (design review, DS3). The binary slots pass bits 1 and 0 through a gate and a latch of the same kind, so that their edges arrive with those of the unary cells. slot_b0 also serves the reference cell.

The three slot kinds share one outline, so that they abut in a row. VDD, VSS, IOUT and IOUTB run across the whole width of every slot. The data and clock pads reach the lower edge and X the upper edge. The slot stands inside the sizing's estimate of 4.5 x 20 um.

Block
-----

``make views-dac8s`` draws the block (``necma.layout.segmented_top``) beside its cells, with its schematic (``necma.segmented.block``, every unit its own instance) and its LEF abstract (``build/lef/dac8s.lef``). The block is 172.7 x 88.1 um, 15,210 um2.

The core is 16 x 16 units, an 8 x 8 grid of clusters placed as the order table numbers them, in a full ring of 67 dummies and the bias diode. The diode stands in the ring row nearest the switches, under the IBIAS spine. The binary cluster at place 64 holds four unit sources: bit 1 down its left column, bit 0 at the bottom and the reference cell at the top of its right column. An n-tap ring on VDD surrounds the matrix and a p-tap ring on VSS the whole block.

Each cluster joins its XA and XB drains on met3 across its lower row, and the joined net runs down a channel track beside the cluster. The channels end in a fan-out channel of met3 tracks under the matrix, which brings each drain to the X pad of its slot. The 66 slots (63 unary, bit 1, bit 0 and the reference cell) stand in two rows of 33, the lower row mirrored and shifted by half a slot, so that both rows face the 19 met1 input lines between them (R1 to R7, C1 to C7, CLK, VDD, VSS, D0, D1, REF and the decoder inputs). The row decoder stands above the lines and the column decoder below them, at the right end of the rows. IOUT and IOUTB run on met3.

Every net is drawn by the project's router, which refuses a net with no free track. The slots follow the drain lines across the matrix, so a slot can sit up to about 2 um off its cluster's column, and the reference cell's slot stands among the next column's, because the binary cluster's column holds ten drain nets.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - edge
   * - VDD
     - met2
     - top
   * - IBIAS
     - met3
     - top
   * - VSS
     - met1
     - right, the p-tap ring
   * - D0 to D7, CLK, REF
     - met2
     - right
   * - IOUT, IOUTB
     - met3
     - left

``tests/test_segmented_top.py`` extracts the nets of the drawn block and holds that the drains of every cluster reach the slot that decodes the cluster's step, which lvs cannot see, because the clusters are alike. ``necma check-layout build/gds/dac8s.gds`` finds both rings, every unit with its neighbours and the dummies, and the latch-up reach, as for dac6.

Decoder
-------

Each thermometer decoder takes three bits I2, I1, I0 (D7, D6, D5 for the rows and D4, D3, D2 for the columns) and makes T(j), high while the three bits, as a number, are j or more.

.. list-table::
   :header-rows: 1

   * - output
     - gate
   * - S (internal)
     - I1 or I0
   * - T1
     - I0 or T2
   * - T2
     - I1 or I2
   * - T3
     - (I1 and I0) or I2
   * - T4
     - I2
   * - T5
     - I2 and S
   * - T6
     - I2 and I1
   * - T7
     - T6 and I0

The row decoder makes R1 to R7 and the column decoder C1 to C7. The decode gate of unary cell m = 8a + b takes A = R(a), B = C(b) and C = R(a + 1), with R(0) = C(0) = VDD and R(8) = VSS, so it computes R(a + 1) or (R(a) and C(b)). The gate needs all three inputs (design review, DS1), because a two-input R(a) and C(b) would turn on 8 cells at code 64 and 12 at code 36 (``test_two_input_gate_fails_as_the_review_says``). Cell m here is the m-th cell to switch on, and the order table places it in the grid.

Logic test
----------

``tests/test_decoding.py::test_decoder_at_transistor_level`` runs ``necma.decoding`` on the schematic netlist of both decoders and 63 decode gates and latches, at tt, 27 C and 1.8 V, in one ngspice transient. The six upper bits step through all 64 states, 5 ns each with CLK high, and the 63 latch outputs are read 1 ns before each change. At state m exactly cells 1 to m must be above 1.6 V and every other below 0.2 V. Then four states are held with CLK low while the inputs change to states in which every bit differs (21 and 42, 0 and 63, each way), and the outputs must not move. The test passes with no fault, in 66 s on one core (pytest of the test alone, at the commit that lands). An output between the two levels, a cell too many or too few, the right count on a wrong cell, and a missing or garbled output file each fail in the short tests beside it.

Sign-off
--------

``make signoff-dac8s`` runs ``signoff run signoff/dac8s.toml``, which CI runs whole. drc, lvs and pex pass on the block and all twelve cells, lef passes on ``build/lef/dac8s.lef``, and lock passes. That configuration lists no bench, because the runs that the rows call for take about four CPU hours (doc/benches.rst, dac8s), so every row of the specification fails there and stands in ``signoff/pending`` with its best figure, and the verdict is SIGNOFF OPEN. The area row is judged on the drawn block and met.

The benches and the fault decoder_stuck are listed in ``signoff/dac8s-benches.toml`` (``make signoff-dac8s-benches``). A whole ``signoff run`` of that configuration on the extracted block, with the decks of commit 3b77ddf, passed drc, lvs and pex and met 10 of its 11 spec rows at every corner in 4,903 s of spec runs on four cores. The eleventh, self_measurement, has its bench in ``signoff/dac8s-selfcal.toml`` instead. The figures below come from that run unless the table says otherwise. Its faults check reran the transfer bench under decoder_stuck and found a DNL of 4.048 LSB at every corner, so dnl_corners fails under the fault as it must. The run's verdict is SIGNOFF FAIL only because self_measurement has no bench in that configuration. Earlier runs of the same extracted block with KLU gave 0.0027 LSB of DNL at ss_hot. The difference lies in the solver (doc/benches.rst, dac8s), and its cause was not traced further. inl_3sigma is worked out by signoff as the mean plus three standard deviations of the 40 largest \|INL\| values at each vout.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - run
   * - full_scale
     - 253.23 to 254.40 uA over the 14 corner and vout runs
     - 216.75 to 293.25 uA
     - transfer, extracted
   * - dnl_corners, inl_corners
     - 9.3e-08, 9.0e-08 LSB at fs, vout 1.2 V
     - 0.5 LSB
     - transfer, extracted
   * - dnl_yield, inl_yield
     - 1.0, 1.0 (largest \|DNL\| 0.133, \|INL\| 0.301 LSB)
     - 0.95
     - linearity, extracted, tt, 40 samples at each vout
   * - settling_half
     - 0.351 LSB at ff_hot
     - 0.5 LSB
     - step, extracted
   * - settling_carry
     - 0.305 LSB at ff_hot
     - 0.5 LSB
     - step, extracted
   * - saturation
     - 122.2 mV at ss_hot, vout 1.2 V
     - 0 mV
     - compliance, extracted
   * - area
     - 15,210 um2
     - 30,000 um2
     - ``signoff run signoff/dac8s.toml``
   * - self_measurement
     - 0.00073 LSB, 2 samples
     - 0.05 LSB
     - selfcal, extracted, tt
   * - inl_3sigma (stretch)
     - 0.334 LSB at vout 0.3 V, not met
     - 0.25 LSB
     - linearity, extracted
   * - settling_fast (stretch)
     - 0.361 LSB at ff_hot
     - 0.5 LSB
     - step, extracted
   * - glitch (stretch)
     - 18.4 to 73.6 LSB ns, not met
     - 1 LSB ns
     - step, extracted
   * - saturation_supply (stretch)
     - -49.9 mV at ss_hot, 1.62 V, not met
     - 0 mV
     - compliance, extracted
   * - area_goal (stretch)
     - 15,210 um2, not met
     - 12,000 um2
     - ``signoff run signoff/dac8s.toml``

The saturation margin of 122.2 mV lies within 1 mV of the sizing's 121.5 mV at the same corner and vout. The settling errors and the glitch are largest in the hot corners and come from the bias net. The step couples into IBIAS through the gate-drain capacitance of the 256 sources, and the net recovers over microseconds. On the schematic at tt the glitch's peak is 0.09 LSB, and a 100 pF capacitor from IBIAS to VDD in the testbench brought the glitch to 0.74 LSB ns and the settling error to 0.002 LSB. The block has no such capacitor yet.

The fault decoder_stuck (``tests/faults/decoder_stuck.patch``) gives its slot VSS on A and C, in the schematic and in the layout, whose router wires the gate from the same table. Under it the transfer bench on the schematic finds DNL = -4.05 LSB at code 128 at all 14 corner and vout runs, against 1.2e-8 LSB without it, so dnl_corners fails as it must. signoff's faults check in the whole run of ``signoff/dac8s-benches.toml`` passed, with 4.048 LSB of DNL under the fault on the extracted block at all 14 runs.

Self-measurement
----------------

Each unary cell is measured against bits 1 and 0 and the reference cell together, 4 units against 4, with the two swapped readings of dac6 and both outputs loaded by rload (3.7 kOhm). Bits 0 and 1 are measured as in dac6. The recursion of the report on self-correcting converters gives bits 0 and 1 from the reference cell, and each unary cell as the group of the two bits and the reference cell plus its correction current. ``necma.measure`` does both with the same code as dac6, and the direct error of each cell comes from the step in IOUT as that cell switches on with the outputs held at vout (doc/benches.rst, dac8s).

``signoff sim`` of the selfcal deck on the schematic at tt with two mismatch samples gave a largest gap of 0.00045 and 0.00056 LSB between the recovered and the direct errors, against the row's 0.05 LSB, and on the extracted block (``signoff sim signoff/dac8s-selfcal.toml selfcal --samples 2``) 0.00067 and 0.00073 LSB. The largest direct error of a unary cell in those samples is 0.123 LSB (u24 of sample 1), so the recovery follows each cell to within a two-hundredth of its largest error. Each sample takes about 10 minutes on one core on the schematic and 16 minutes extracted. The row calls for 40 samples on the extracted block, which were not run, and it stays in ``signoff/pending``. The map below and the table of the worst cells are drawn by ``necma plot-selfcal --runs build/signoff/selfcal_sample/spec/selfcal`` from those two schematic samples, not from the 40 extracted samples that the datasheet is to carry. Each cluster shows the error of larger magnitude of its two samples, at its place in the order table, and the place numbered 64 shows the binary bit of larger error.

.. image:: dac8s_selfcal_map.png
   :alt: recovered and direct error of every cluster of dac8s
   :width: 100%

.. list-table::
   :header-rows: 1

   * - cell
     - sample
     - recovered (LSB)
     - direct (LSB)
     - gap (LSB)
   * - u35
     - 1
     - 0.0585
     - 0.0580
     - 0.00056
   * - u53
     - 1
     - 0.1016
     - 0.1021
     - -0.00046
   * - u42
     - 2
     - -0.0698
     - -0.0702
     - 0.00045
   * - u58
     - 2
     - -0.0876
     - -0.0880
     - 0.00039

The gap does not follow the size of the error, since u43 at -0.103 LSB and u59 at -0.008 LSB show gaps of -0.00036 and -0.00039 LSB. The configuration is ``signoff/dac8s-selfcal.toml`` (``make signoff-dac8s-selfcal``).
