Sizing
======

The sizes of dac6 are computed, not entered. ngspice sweeps of the kit's 1.8 V devices give gm/ID tables at every corner of the specification, Monte Carlo runs of device arrays give the threshold-mismatch coefficients, and ``necma.sizing`` chooses the unit source, the switch pair and the drivers from both. The result is the design record ``designs/dac6.toml``, which the netlist and layout generators read.

.. list-table::
   :header-rows: 1

   * - command
     - does
   * - ``make tables``
     - gm/ID tables and mismatch coefficients in ``build/tables`` (``necma tables``)
   * - ``make design``
     - writes ``designs/dac6.toml`` from the tables (``necma design``)
   * - ``necma size --bits 6 --unit-current 1u``
     - prints the sizing and its predicted figures, and writes nothing

``make views`` only reads the record. ``tests/test_sizing.py`` writes a fresh record from the tables and holds the committed one equal to it, so a change of the tables or of the sizing code that moves a size fails a test.

gm/ID tables
------------

Each table holds one device (``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8``) at one corner of ``signoff/dac6.limits.toml``. The body sits at its rail (ground for the nfet, 1.8 V for the pfet), and the source is moved away from it by VSB.

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - W
     - 0.42, 0.6, 1, 2, 4, 8 um
   * - L
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.65, 0.8, 1, 1.25, 1.5, 2, 2.5, 3, 3.5, 4, 5, 6, 8 um
   * - VGS
     - 0 to 1.8 V in 20 mV steps
   * - VDS
     - 0 to 1.8 V in 100 mV steps
   * - VSB
     - 0, 0.3, 0.6, 0.9, 1.2 V

The tables hold ID, gm, gds, vth, vdsat, Cgg and Cgd of the BSIM4 instance (``@m...[id]`` and so on), with the currents, conductances and capacitances divided by W. One ngspice run sweeps every W and L of a device at one corner, with one thread, in its own folder under ``build/tables/runs``. ``make tables`` took 203 s on two cores (``taskset -c 0,1 make tables``), Pelgrom runs included.

The density of the kit's devices depends on W well beyond the usual narrow-width margin. At L = 3 um and VSG = 1.3 V the 0.42 um pfet carries more than 1.2 times the current per um of the 2 um one (``test_narrow_width_moves_the_density``), so a table swept at one width would size a narrow unit wrongly. Lookups interpolate linearly in 1/W between the swept widths, and in VDS and VSB.

A lookup by gm/ID uses only the part of the curve above its gm/ID peak and refuses a target above the peak. The tables take the channel current, which has no leakage floor, so their gm/ID falls from VGS = 0 on. A terminal current has a floor, and then every gm/ID below the peak occurs twice. The lookup is tested on a table with a floor of 1 pA/um added, where gm/ID = 8 also occurs in weak inversion, and returns the point in strong inversion. A small bump in moderate inversion can cross a target more than once above the peak, and the crossing at the highest VGS is taken. ``width_for`` finds the W that carries a current at a gm/ID by iteration, because the density itself depends on W.

A small tt table (``tests/cases/gmid``, written by ``necma tables --small``) serves the unit tests. A test rebuilds it and holds it equal to the committed one.

Mismatch coefficients
---------------------

``necma.pelgrom`` places 200 instances of each device at four sizes in one deck, biased at \|VGS\| = \|VDS\| = 0.9 V on the kit's ``tt_mm`` models with a fixed seed for each run, and reads the threshold of every instance. A_VT is sigma(VT) sqrt(WL), with a 95% interval from the chi-square distribution, and a second estimate comes from sigma(I)/I divided by gm/ID. The kit's constants are read from ``models_global.spice`` under PDK_ROOT. The nfet model multiplies its whole threshold shift, mismatch included, by a factor of W and L, which ``kit_scale`` evaluates from the model's own delvto expression (1.99 at 0.5/0.5 um, 1.03 at 4/8 um). The pfet model has no such factor.

The figures below are from ``make tables``.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - A_VT (mV um, 95%)
     - from sigma(I)/I
     - kit at W/L
   * - nfet
     - 0.5/0.5
     - 6.899 [6.282, 7.650]
     - 6.840
     - 6.689
   * - nfet
     - 1/1
     - 4.802 [4.373, 5.325]
     - 4.837
     - 4.524
   * - nfet
     - 2.2/4
     - 3.942 [3.590, 4.372]
     - 4.064
     - 3.661
   * - nfet
     - 4/8
     - 3.450 [3.142, 3.826]
     - 3.572
     - 3.447
   * - nfet
     - constant, pooled
     - 3.501 [3.337, 3.681]
     -
     - 3.356
   * - pfet
     - 0.5/0.5
     - 5.750 [5.236, 6.377]
     - 5.672
     - 5.856
   * - pfet
     - 1/1
     - 6.160 [5.610, 6.831]
     - 6.301
     - 5.856
   * - pfet
     - 2.2/4
     - 5.334 [4.858, 5.915]
     - 5.383
     - 5.856
   * - pfet
     - 4/8
     - 5.704 [5.194, 6.325]
     - 5.764
     - 5.856
   * - pfet
     - constant, pooled
     - 5.745 [5.476, 6.041]
     -
     - 5.856

Every kit value of this run lies inside its interval. Only the pooled interval of each device decides, and ``make tables`` fails where it misses the kit's constant. The interval of each size is printed and decides nothing, because four sizes of two devices at 95% would miss somewhere by chance in about one run in three. The sizing takes the upper end of the pfet's pooled interval, 6.041 mV um, so that an estimate low by chance does not undersize the unit. The models hold no current-factor mismatch, so A_beta is an input of the sizing whose default is zero.

Method
------

The linearity of a sample follows from its six bit currents. A code whose lowest set bit is k steps by B(k) less the bits below it, and the endpoint INL of a code is the sum of its bits' errors, so the largest \|DNL\| and \|INL\| come in closed form. The error of bit k is the sum of 2^k unit errors, which is one normal error of variance 2^k, so each of 200,000 samples draws six bit errors once with a fixed seed, and the memory grows with the bits, not with 2^N. The draws give the DNL and INL yields in the 0.5 LSB windows of the limits file for any sigma(I)/I. The largest sigma(I)/I whose predicted yield reaches 99.7% for both rows is 2.126%. The same draws give 1.239% for the stretch row dnl_3sigma. The sizing serves 4 to 8 bits and refuses any other resolution before it reads a table.

Every tabulated L is tried with gm/ID from 3 to 25 /V in 0.1 /V steps. The width for 1 uA is found at VSD = 0.5 V and rounded up to the 5 nm grid. The unit must be at least 1 um wide, because the kit's mismatch model scales only with area and takes no account of the edges of a narrow device. sigma(I)/I is gm/ID x A_VT / sqrt(WL) at the tt operating point of the chosen size.

The saturation margin is found at every corner, at both ends of the output range (0.3 V and 1.2 V), and at 1.8 V. The diode sets VSG for the unit's current. The conducting switch, with its gate at 0 V and its body on VDD, sets X, found from the table with the switch's own VSB. The margin is VDD - X less the source's vdsat at that VSG and VSD. The goal is 100 mV at every corner, which leaves room for supply drop and extraction. Each switch width from 0.42 to 2 um is tried, and the least that meets the goal is taken.

Candidates are taken in order of matrix area, the core and its ring of dummies in unit pitches (10 x 10 for six bits, 6 x 10 for five). The column pitch is taken from the block generator for each L and resolution, with its contacts, tap and column channel, and the row pitch is the least that keeps the straps of a row clear of the row below, 2.25 um at least (``tests/test_sizing.py`` holds both to the drawn block). The first candidate that meets both sigma and margin is chosen. The block area is then that of the block drawn by the generator with the chosen devices, so it is exact, and a yield target whose block exceeds the bound is refused. The bound is the area row's 15,000 um2, scaled with the number of unit places for other resolutions (doc/generate.rst).

Drivers
-------

Each driver is sized for the charge that its switch gates and their wiring take on a full swing. A switch is a pfet whose source sits at X and whose body is on VDD, and its gate swings from 0 to VDD, so it conducts only over the lower part of the swing. The load of one gate is its charge over the swing divided by VDD, which is the table's Cgg integrated over VSG from X - VDD to X. The tables start at VSG = 0, so the part of the swing with the gate above the source is taken at Cgg(0). X is found as for the saturation margin, and the gate is taken at the corner and output voltage of the greatest charge. For the 0.42 / 0.5 um switch this is ff_hot at 1.2 V, 0.644 fF a gate, against 1.44 fF with the gate fully on.

The wiring is estimated from the block that the generator draws in memory with the chosen unit and switch and the least driver, so the sizing reads no built view. The MSB's SW and SWB nets are traced from the pad of their first gate through poly, li, met1, met2, met3 and their cuts. Every layer of the net adds its area and perimeter capacitance at the coefficients of the nominal extract style of Magic's tech file, which ``necma.kit`` holds under the names of its statements. Poly over diffusion is left out, because the tables hold the gate. The li and met1 of the source and drain columns that lie within their spacing rule (li.3 and m1.2) of the net's poly add their fringe onto it (the tech file's sideoverlap coefficients), because in the switch row this coupling is about as large as the capacitance to the substrate. The larger of the two nets is taken.

Both inverters of the driver must swing this load halfway within 1 ns at every corner, at the current of VGS = VDD and VDS = VDD / 2, and no device is narrower than 0.42 um. For dac6 the load is 32 x 0.644 fF of gates and 9.08 fF of wiring, 29.7 fF in all, and both devices stay at 0.42 um. The figures are those of ``make design`` at the commit that lands, on one core.

Results
-------

``necma size --bits 6 --unit-current 1u`` prints the following, and the record holds the same.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - note
   * - unit source W/L
     - 1.005 / 3.5 um
     - gm/ID 5.91 /V at tt
   * - switch pair W/L
     - 0.42 / 0.5 um
     -
   * - driver nfet, pfet W
     - 0.42, 0.42 um
     - L 0.15 um, MSB load 30 fF
   * - sigma(I)/I
     - 1.904%
     - limit 2.126%
   * - DNL yield, INL yield
     - 99.906%, 100.000%
     - target 99.7%
   * - largest \|DNL\| mean + 3 sigma
     - 0.384 LSB
     - stretch row 0.25 LSB, not met
   * - least saturation margin
     - 194 mV
     - ss_hot, vout 1.2 V
   * - margin at 1.62 V supply
     - 20 mV
     - ss_hot, vout 1.2 V
   * - matrix, block area
     - 1456, 2877 um2
     - block 2877.1 um2 in ``signoff run signoff/dac6.toml`` at the commit that lands, on 2 cores

The stretch row dnl_3sigma needs sigma(I)/I below 1.239%. The least unit that meets it is 1.02 / 6.0 um (sigma 1.104%), with a matrix of 2018 um2 and a drawn block of 4024 um2, which misses the stretch row area_goal (4000 um2). The record keeps the spec's design and lists this alternative under ``[prediction.dnl_3sigma_design]``.

Segmented blocks
----------------

``make design-dac8s`` writes ``designs/dac8s.toml``, the record of the 8-bit segmented block, with ``necma design --bits 8 --unary-bits 6 --unit-current 1u --limits signoff/dac8s.limits.toml --order build/order/switching_order.toml``. Its six upper bits drive 63 unary cells of four units each, its two lower bits stay binary, and the record also holds the decode gate, the latch and the order table of the unary cells (doc/order.rst). ``--unary-bits`` takes an even count below the resolution, so that the unary cells fill a square grid, and 0 keeps the binary sizing of dac6, whose record is unchanged by the segmented code.

The transfer of a sample follows from its 63 cell currents, in switching order, and its two bit currents. A code with U cells on and binary code B sums the first U cells and the bits set in B. A step inside a segment is a binary step, and the step into segment m replaces every binary bit by cell m, so the largest \|DNL\| is the larger of the two kinds. The endpoint INL at (U, B) is the error of the first U cells plus that of the bits set in B, so its extremes are those of the two parts added, and the largest \|DNL\| and \|INL\| come in closed form as for dac6. Each cell is drawn once as one normal error of variance 4 and each bit as one of variance 2^k, in 200,000 samples with a fixed seed. ``tests/test_segmented.py`` holds the closed form equal to a code-by-code sum and to a hand calculation on a block of two unary and one binary bit.

The largest sigma(I)/I whose predicted DNL and INL yields both reach 99.7% is 1.756%, and INL sets it, with the largest \|DNL\| near 0.16 LSB at mean + 3 sigma. A segmented unit must meet that limit at every corner, not at tt alone. sigma(I)/I is taken at the operating point of each corner, at the VSD that the corner's conducting switch leaves the unit, and the largest of the seven is held to the limit. gm/ID rises in the cold corners, so ff_cold decides.

The block is not drawn yet, so candidates are ranked by an estimate of its area and then by matrix area. ``segmented_block_area_um2`` adds to the matrix a fan-out channel of 16 tracks, two rows of 34 slots (20 um tall, at least two switch pairs wide), 18 line tracks for R1 to R7, C1 to C7, CLK, D1, D0 and REF, a decoder beside each row and both guard rings. A yield target whose estimated block exceeds the area row's 30,000 um2 is refused.

Each slot's logic is sized from its load backwards. The driver swings the gates of its four switch pairs, taken as for dac6, and the wiring of the SW net in a unary slot that the slot generator draws alone (2.56 fF). The latch's output inverter swings the driver's input with 2 fF, and the decode gate swings three times the latch's input with 2 fF, because the tables hold no diffusion capacitance and each diffusion on the latch's D and N nodes is taken as a gate of its own size. Every stage must swing halfway within 1 ns at every corner and is never below 0.42 um.

``make design-dac8s`` gives the following, and ``necma size`` with the same options prints it.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - note
   * - unit source W/L
     - 1.0 / 5.0 um
     - gm/ID 4.92 /V at tt
   * - switch pair W/L
     - 0.42 / 0.5 um
     -
   * - driver, latch, decode gate nfet and pfet W
     - 0.42 um each
     - L 0.15 um, loads 5.1, 2.8 and 4.3 fF
   * - sigma(I)/I
     - 1.562% at ff_cold, 1.329% at tt
     - limit 1.756%
   * - DNL yield, INL yield
     - 100.000%, 99.933%
     - target 99.7%
   * - largest \|DNL\|, \|INL\| mean + 3 sigma
     - 0.157, 0.408 LSB
     - stretch row inl_3sigma 0.25 LSB, not met
   * - least saturation margin
     - 121 mV
     - ss_hot, vout 1.2 V
   * - margin at 1.62 V supply
     - -53 mV
     - ss_hot, stretch row saturation_supply not met
   * - matrix, block area
     - 6145, 19,691 um2
     - 18 x 18 unit pitches; the block is estimated

The stretch row inl_3sigma needs sigma(I)/I below 0.956%. The least unit that meets it is 3.34 / 8.0 um, with an estimated block of 31,297 um2, above the area row's bound, so the record keeps the specification's design and lists the alternative under ``[prediction.inl_3sigma_design]``.

Cross-checks
------------

Each kind of predicted figure is compared once with a second simulation in the tests.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - second simulation
     - test
   * - gm/ID and vdsat from the table, pfet L = 4 um at gm/ID = 8, VSD = 0.6 V, W = 2 um (swept) and 1.5 um (interpolated)
     - 7.979 and 0.2115 V, 7.979 and 0.2109 V
     - 7.993 and 0.2115 V, 8.037 and 0.2107 V (operating point)
     - ``test_table_against_a_direct_operating_point``
   * - sigma(I)/I of the unit
     - 1.904%
     - 1.928% [1.756, 2.138] from 200 units on one diode, ``tt_mm``
     - ``test_predicted_sigma_against_monte_carlo``
   * - saturation margin at ss_hot, vout 1.2 V
     - 194.1 mV
     - 196.0 mV from an operating point of the diode, unit source and switch pair schematics
     - ``test_predicted_margin_against_an_operating_point``
   * - charge of the MSB's 32 switch gates over a full swing, at ss_cold with X at 1.2 V and the outputs at 0.75 V
     - 13.0 fF at these conditions, 20.6 fF at the sizing's corner
     - 15.9 fF from a transient of the driver into the switch pair schematics
     - ``test_gate_charge_follows_the_sizing``
   * - wiring of sw_b5 and swb_b5
     - 9.08 and 8.27 fF
     - 8.50 and 7.31 fF, the sum of every capacitor on the net in ``signoff extract`` of the drawn block
     - ``test_drawn_wire_follows_the_extraction``
   * - half-swing edges of the MSB driver at ss_cold (sw_fall, sw_rise, swb_rise, swb_fall)
     - 187, 583, 602, 502 ps
     - 158, 489, 575, 401 ps in the same transient
     - ``test_half_swing_time_follows_the_sizing``

The tests bound the table check at 2%, the Monte Carlo check by the 95% interval of the sample, the margin check at 15 mV, the gate charge and wiring at 0.67 to 1.5 times the prediction, and the edges at 0.55 to 1.6 times. The second inverter's input is the first one's ramp, whose 10-90% time at constant current is 1.6 half-swing edges, and half of it is added to the second inverter's own edge in quadrature. These figures are from ``pytest tests/test_driver.py`` at the commit that lands, on one core.
