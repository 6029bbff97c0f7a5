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

Each cluster joins its XA and XB drains on met3 in the gap between its two rows, where no gate lies below, and the joined net runs down a channel track beside the cluster. VDD runs on a met1 strap along every row. IBIAS joins the gates of a row on li, and wherever a drain channel crosses that li a tongue of the VDD strap above covers it, so no drain track passes over IBIAS (Bias net and drain coupling). The channels end in a fan-out channel of met3 tracks under the matrix, which brings each drain to the X pad of its slot. The 66 slots (63 unary, bit 1, bit 0 and the reference cell) stand in two rows of 33, the lower row mirrored and shifted by half a slot, so that both rows face the 19 met1 input lines between them (R1 to R7, C1 to C7, CLK, VDD, VSS, D0, D1, REF and the decoder inputs). The row decoder stands above the lines and the column decoder below them, at the right end of the rows. A drain of the lower row runs down over its own slot on met3, so its landing on the X pad is taken at least 0.35 um from the slot's clock wire. IOUT and IOUTB run on met3.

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

``make signoff-dac8s`` runs ``signoff run signoff/dac8s.toml``, which CI runs whole. drc, lvs and pex pass on the block and all twelve cells, lef passes on ``build/lef/dac8s.lef``, and lock passes. The transfer, step and compliance benches hold every corner row of the specification on the extracted block, and the short Monte Carlo of the project's own (dnl_short, inl_short, unit_sigma_short at 4 seeds, self_measurement_short at 2) stands in CI for the locked 40-sample rows, which run whole in ``signoff/dac8s-mc.toml`` (``make signoff-dac8s-mc``) outside CI (doc/benches.rst, dac8s). dnl_yield, inl_yield and self_measurement therefore stay in ``signoff/pending`` with the figures of that run, and the verdict of CI's run is SIGNOFF OPEN.

The table gives the figures of the run of ``signoff run signoff/dac8s.toml -j 2`` on the inputs of commit f9ec899, which the commit that lands leaves unchanged (two cores of a shared machine, ``taskset -c 0,1``, 30 minutes 24 s of wall time and 57 minutes 30 s of CPU time). Each is the row's worst over its corners, conditions and samples, as report.json holds it. CI's run of ``signoff/dac8s.toml`` on a fresh clone of commit 726fee6 wrote the same values.csv, line for line. The rows of the 40-sample run come from ``signoff run signoff/dac8s-mc.toml`` on the inputs of the same commit, run on three cores of the same machine (``taskset -c 2,3,4``, ``-j 3``) in 65 minutes 57 s of wall time and 194 minutes 9 s of CPU time.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - bench
   * - full_scale
     - 253.23 uA at ss_hot, vout 1.2 V (14 runs, 253.23 to 254.40 uA)
     - 216.75 to 293.25 uA
     - transfer
   * - dnl_corners, inl_corners
     - 5.1e-8, 3.4e-8 LSB at sf, vout 1.2 V
     - 0.5 LSB
     - transfer
   * - settling_half
     - 0.271 LSB at ff_hot
     - 0.5 LSB
     - step
   * - settling_carry
     - 2.6e-5 LSB at ff_cold
     - 0.5 LSB
     - step
   * - saturation
     - 122.16 mV at ss_hot, vout 1.2 V
     - 0 mV
     - compliance
   * - area
     - 15,210 um2
     - 30,000 um2
     - the drawn block
   * - dnl_short, inl_short
     - 0.0859, 0.270 LSB
     - 0.5 LSB
     - linearity_short, tt, vout 1.2 V, 4 samples
   * - unit_sigma_short
     - 1.215 to 1.423 %
     - 1.756 %
     - linearity_short
   * - self_measurement_short
     - 0.00067 to 0.00073 LSB
     - 0.05 LSB
     - selfcal_short, tt, 2 samples
   * - dnl_yield, inl_yield
     - 1, 1 at both vout (largest \|DNL\| 0.133, \|INL\| 0.301 LSB over the 80 samples)
     - 0.95
     - linearity, tt, 40 samples at each vout (outside CI)
   * - self_measurement
     - 0.00137 LSB (sample 10 of 40)
     - 0.05 LSB
     - selfcal, tt, 40 samples (outside CI)
   * - inl_3sigma (stretch)
     - 0.334 LSB at vout 0.3 V, not met
     - 0.25 LSB
     - linearity (outside CI)
   * - settling_fast (stretch)
     - 6.6e-5 LSB at ss_cold
     - 0.5 LSB
     - step
   * - glitch (stretch)
     - 8.84 LSB ns at ss_cold, not met
     - 1 LSB ns
     - step
   * - saturation_supply (stretch)
     - -49.9 mV at ss_hot, vdd 1.62 V, vout 1.2 V, not met
     - 0 mV
     - compliance
   * - area_goal (stretch)
     - 15,210 um2, not met
     - 12,000 um2
     - the drawn block

dnl_corners and inl_corners lie between 6e-9 and 5.1e-8 LSB, because without mismatch every unit is alike and only the convergence of each point and the drawn wiring separate the codes. Earlier runs gave 0.0027 LSB at ss_hot, which was a code converged only to ngspice's default reltol of 1e-3 after a warm start (doc/benches.rst, ngspice start-up); the DC decks now converge to 1e-5. inl_3sigma is worked out by signoff as the mean plus three standard deviations of the 40 largest \|INL\| values at each vout.

The saturation margin of 122.2 mV lies within 1 mV of the sizing's 121.5 mV at the same corner and vout. The half-scale settling error is largest in the hot corners (0.271 LSB at ff_hot, 0.176 LSB at ss_hot, at most 0.101 LSB elsewhere) and comes from the bias net: the step couples into IBIAS through the wiring beside it and the gate-drain capacitance of the 256 sources, and the net recovers over microseconds (Bias net and drain coupling). The major carry starts from a settled 127 and moves one unit and the binary cells, so its error at 200 ns and at 50 ns stays below 7e-5 LSB at every corner. Its glitch, the integral of the error over the step, lies between 7.5 and 8.8 LSB ns at every corner, above the stretch row's 1 LSB ns (design review, DS3). With the step deck as it stood before commit 64c1cf2, the schematic at tt gave a glitch peak of 0.09 LSB, and a 100 pF capacitor from IBIAS to VDD in the testbench brought the glitch to 0.74 LSB ns and the settling error to 0.002 LSB. The block has no such capacitor, because settling_half and settling_fast are met at every corner without one, with the 3.7k load.

The fault decoder_stuck (``tests/faults/decoder_stuck.patch``) gives its slot VSS on A and C, in the schematic and in the layout, whose router wires the gate from the same table. Under it the transfer bench on the schematic finds DNL = -4.05 LSB at code 128 at all 14 corner and vout runs, against 1.2e-8 LSB without it, so dnl_corners would fail at every corner. signoff's faults check holds the fault against dnl_decoder, dnl_corners' window at tt alone, so that it costs one run, and in that run it found 4.048 LSB of DNL under the fault on the extracted block.

The fault unit_quarter_area (``tests/faults/unit_quarter_area.patch``) draws every unit source, dummy and the bias diode at 0.5 / 2.5 um in place of 1.0 / 5.0 um. In the same run, unit_sigma_short read 2.52 to 2.91 % under it, against 1.215 to 1.423 % without it, and caught it in every sample, while dnl_short and inl_short passed in all four samples under it (largest \|DNL\| 0.154, \|INL\| 0.448 LSB). That is why the short Monte Carlo holds the spread of the units and not only the window (doc/benches.rst, dac8s).

Bias net and drain coupling
---------------------------

The bias diode holds IBIAS for the gates of the 256 unit sources. The net has no decoupling capacitor, so a step that moves the 66 drain nets (X of every slot) pulls IBIAS through each capacitance between them, and the diode brings it back with the time constant of the net's capacitance over the diode's gm. Two studies measure this on the extracted block. ``studies/drain_coupling.py`` sums the capacitors of a pex netlist between each class of nets and the 66 drain nets. Given the GDS, it also estimates each term from the drawn shapes with the area, fringe and sidewall coefficients of Magic's tech file, so that the larger terms can be placed by layer pair and by part of the block. ``studies/bias_kick.py`` reruns the step deck of a ``signoff sim`` at ff_hot, one ngspice thread a run, once on the pex netlist and once on a copy without the capacitors from IBIAS to the drain nets. It prints the IBIAS kick (the largest excursion over the half-scale step from the level before the first edge), the error 200 ns after the step, and the time constant of IBIAS's return, fitted as a straight line through log \|IBIAS - final level\| from 40 to 200 ns after the step. ``tests/test_drain_coupling.py`` and ``tests/test_bias_kick.py`` hold both to hand-worked netlists and waveforms, and a garbled or missing input fails them.

In the layout at 91a69f9, IBIAS ran on a met1 strap along every core row, under the met2 track of every drain net passing down the channels. The estimate puts 37 fF in those crossings and 14 fF in the drains' met1 beside the straps, of the 98.4 fF that Magic extracts, and 22 fF more lies inside the unit cells (0.085 fF from IBIAS to X in the extraction of dac8s_unit_source alone). CLK and the row and column lines reach only the 33 drains of the lower slot row, which run down on met3 across the input lines and over their own slot. The estimate puts 9.4 fF of R1 to R7 and 8.6 fF of C1 to C7 in the crossings of the met1 lines, and 7.2 fF of CLK in the lower slots' clock wire and the CLK pin stubs between the rows.

The layout of commit 64c1cf2 joins the gates of a row on li in place of the met1 strap. Wherever a channel crosses that li, a tongue of the VDD strap of the row above covers it, so the drain tracks pass over VDD. Each cluster joins its drains on met3 in the gap between its rows, where no gate lies below, and the reference cell's join moves to the gap above it. A drain of the lower row lands on its X pad at least 0.35 um from the slot's clock wire. The block keeps its size of 172.7 x 88.1 um (15,210 um2), and drc, lvs and pex pass on it and its twelve cells. ``tests/test_segmented_top.py::test_ibias_lies_under_no_drain_net`` fails on the layout at 91a69f9 and passes on the later one.

.. list-table::
   :header-rows: 1

   * - class
     - to the drain nets, 91a69f9 (fF)
     - 64c1cf2 (fF)
   * - IBIAS
     - 98.39
     - 66.68
   * - CLK
     - 8.21
     - 6.87
   * - R1 to R7
     - 12.86
     - 13.42
   * - C1 to C7
     - 8.21
     - 8.48
   * - D0, D1
     - 0.40
     - 0.41
   * - REF
     - 0.19
     - 0.11
   * - D2 to D7
     - 0.03
     - 0.03
   * - VDD
     - 204.85
     - 256.58
   * - VSS
     - 50.36
     - 49.61
   * - IBIAS to VDD
     - 715.80
     - 704.30

Each column comes from ``signoff run signoff/dac8s.toml --only drc,lvs,pex -j 2 --out DIR`` on the layout named, read by ``studies/drain_coupling.py DIR/netlists/dac8s.spice --gds build/gds/dac8s.gds``. The IBIAS that remains is about 1 fF per cluster whatever its row (0.86 to 1.17 fF averaged over a grid row, against 1.05 to 1.99 fF before), and the estimate places only 4 fF of it. The rest lies beyond what an estimate from overlaps and facing edges can see, and it was not traced further. The row and column lines were not mended. Their crossings with the lower row's drains need a grounded met2 shield between the met1 lines and the met3 drains, and the pin stubs of both rows leave no room for one between them.

.. list-table::
   :header-rows: 1

   * - layout, netlist
     - IBIAS kick (mV)
     - error at 200 ns (LSB)
     - carry error (LSB)
     - glitch (LSB ns)
     - recovery (us)
   * - 91a69f9, extracted
     - -0.700
     - 0.351
     - 0.305
     - 73.6
     - 1.796
   * - 91a69f9, without IBIAS to drains
     - -0.197
     - 0.098
     - 0.085
     - 25.7
     - 1.765
   * - 64c1cf2, extracted
     - -0.541
     - 0.271
     - 0.235
     - 57.3
     - 1.783
   * - 64c1cf2, without IBIAS to drains
     - -0.197
     - 0.098
     - 0.085
     - 24.7
     - 1.762

These runs used the step deck as it stood before commit 64c1cf2. It stepped from 0 to 128, went back to 127 for 40 ns and then to 128 again in the same transient, so its carry error and glitch held the bias net's recovery from the half-scale step. The IBIAS kick, the error at 200 ns and the recovery are the half-scale step's alone, which the later deck measures the same way (0.271 LSB at ff_hot in the run of the table above). Each pair of rows comes from ``signoff sim signoff/dac8s.toml step --corner ff_hot --out SIM -j 1`` and ``studies/bias_kick.py SIM DIR/netlists/dac8s.spice --out build/bias_kick -j 1`` on the layout named. The wiring beside IBIAS carried 72% of the kick at 91a69f9 and 64% at 64c1cf2. As a cross-check, the op point of the same run gives the diode a gm of 4.336 uS at 1 uA (1/gm = 230.6 kOhm), and the 257 gates on IBIAS a cgg of 6.896 pF. With the 0.771 pF of wiring that Magic extracts on the net, 7.667 pF over gm gives 1.768 us, against 1.783 us fitted to the return (1.778 us against 1.796 us at 91a69f9).

The step deck of commit 64c1cf2 runs each step in its own transient from the operating point of its first code, and its post script refuses a start that is not at that point. The run of the table in Sign-off gives these figures per corner, each read from values.csv: settling_half and settling_carry 200 ns after the half-scale step and the major carry, settling_fast 50 ns after the major carry, and the glitch of the major carry. settling_fast is met at every corner by four orders of magnitude, so no capacitor from IBIAS to VDD is added.

.. list-table::
   :header-rows: 1

   * - corner
     - settling_half (LSB)
     - settling_carry (LSB)
     - settling_fast (LSB)
     - glitch (LSB ns)
   * - tt
     - 0.0599
     - 7.4e-6
     - 4.5e-5
     - 8.20
   * - ss_hot
     - 0.176
     - 9.3e-6
     - 4.1e-5
     - 8.79
   * - ss_cold
     - 0.0539
     - 2.5e-5
     - 6.6e-5
     - 8.84
   * - ff_hot
     - 0.271
     - 1.5e-5
     - 3.2e-5
     - 7.50
   * - ff_cold
     - 0.0493
     - 2.6e-5
     - 6.2e-5
     - 8.09
   * - sf
     - 0.0554
     - 2.4e-5
     - 6.4e-5
     - 8.46
   * - fs
     - 0.101
     - 1.3e-5
     - 4.4e-5
     - 8.34

``signoff sim signoff/dac8s.toml compliance --corner ss_hot --at vout=1.2 --at vdd=1.8`` on the layout of commit 64c1cf2 gave a saturation margin of 122.16 mV, as before the change of layout, and the run of the table in Sign-off gives the same. The drain nets gain 52 fF to VDD from the tongues, which the step and compliance figures above include.

Self-measurement
----------------

Each unary cell is measured against bits 1 and 0 and the reference cell together, 4 units against 4, with the two swapped readings of dac6 and both outputs loaded by rload (3.7 kOhm). Bits 0 and 1 are measured as in dac6. The recursion of the report on self-correcting converters gives bits 0 and 1 from the reference cell, and each unary cell as the group of the two bits and the reference cell plus its correction current. ``necma.measure`` does both with the same code as dac6, and the direct error of each cell comes from the step in IOUT as that cell switches on with the outputs held at vout (doc/benches.rst, dac8s).

In the run of the table in Sign-off, self_measurement_short gave a largest gap of 0.00067 and 0.00073 LSB between the recovered and the direct errors in its two samples on the extracted block, against the row's 0.05 LSB, at 228 s and 278 s of wall time a sample on one core. The 40 samples of ``signoff/dac8s-mc.toml`` gave gaps from 0.00038 to 0.00137 LSB, and doc/datasheet_dac8s.rst gives every cell's recovered and direct error over them, with their map on the cluster grid. The map below and the table of the worst cells were drawn by ``necma plot-selfcal`` from two schematic samples of an earlier configuration (``signoff sim`` of the same deck at tt, seeds 1 and 2), not from the extracted samples. Each cluster shows the error of larger magnitude of its two samples, at its place in the order table, and the place numbered 64 shows the binary bit of larger error. Its largest direct error of a unary cell is 0.123 LSB (u24 of sample 1), so the recovery follows each cell to within a two-hundredth of its largest error.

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

The gap does not follow the size of the error, since u43 at -0.103 LSB and u59 at -0.008 LSB show gaps of -0.00036 and -0.00039 LSB.
