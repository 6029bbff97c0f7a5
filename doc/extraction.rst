Extraction
==========

signoff extracts every cell of dac6 from build/gds with Magic, matches the result to the schematic in build/spice (check lvs) and hands the extracted netlist to the benches (check pex). The netlist is flat and keeps the schematic's port order and net names. signoff/dac6.toml sets no ``parasitics`` key, so in CI the block and its leaf cells are extracted with capacitance only (``parasitics = "c"``). Every net is then one node with its capacitance to the substrate and its coupling to the nets around it, and no wire has resistance. The IR drop along the VDD straps, the IBIAS spine and the output tracks therefore reaches no figure of the CI run.

The wiring capacitance that ``signoff run signoff/dac6.toml`` reports for each cell (figure CELL.wiring_fF) is listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - wiring (fF)
   * - dac6
     - 620.8, in 209 capacitors
   * - unit_source
     - 2.95
   * - dummy
     - 1.96
   * - bias_diode
     - 2.89
   * - switch_pair
     - 1.38
   * - driver
     - 2.26

In the same netlist the MSB's switch nets sw_b5 and swb_b5 carry 8.6 fF and 7.4 fF of wiring, the sum of every capacitor on the net. necma.sizing estimates 9.08 fF and 8.27 fF for the same nets from the shapes that the generator draws (doc/sizing.rst, Drivers), and sizes the drivers for the larger.

Extraction with wire resistance
-------------------------------

signoff/dac6-rc.toml is signoff/dac6.toml with one more entry for the block:

.. code-block:: toml

   # dac6 with wire resistance extracted, run outside CI
   include = "signoff/dac6.toml"
   name = "dac6-rc"

   [[cell]]
   name = "dac6"
   parasitics = "rc"

The name dac6-rc makes it a variant of dac6, so it takes the locked limits of dac6 through signoff/dac6.toml. It is run outside CI with ``signoff run signoff/dac6-rc.toml -j 3 -v`` from the project's root. The figures on this page come from such a run on three cores at commit 98268b106f6e51530f47160a68a4c031980164fb, after ``make views``. The reference is the CI run of ``signoff run signoff/dac6.toml`` at the same commit. A second run of that configuration at the same commit, on the same three cores, gave every value of spec/values.csv again and supplies the CPU time below.

.. list-table::
   :header-rows: 1

   * - quantity
     - c
     - rc
   * - resistors in netlists/dac6.spice
     - 0
     - 17,365
   * - capacitors in netlists/dac6.spice
     - 209
     - 755
   * - dac6.wiring_fF
     - 620.8
     - 620.8
   * - equations in ngspice
     - 1,327
     - 2,486
   * - matrix entries before fill-in
     - 9,229
     - 46,422
   * - one linearity sweep of 64 codes
     - 1.3 s
     - 39.5 s
   * - whole run, CPU time (user)
     - 4.1 min
     - 115.4 min
   * - whole run, wall-clock time on three cores
     - 2.2 min
     - 39.3 min

The resistors are the lines of build/signoff/dac6-rc/netlists/dac6.spice that begin with R (``grep -c '^R'``), which is also the count that the pex item prints. Their values run from 0.13 ohm to 1.3e13 ohm with a median of 49 kohm. With 17,365 resistors between 1,192 nodes, the reduced network is a dense mesh within each net rather than a chain along each wire. The sweep time is one run of the linearity deck as signoff writes it (tt, vout = 0.3 V, sample 1) on one thread, timed by ``.venv/bin/python studies/rc_solver.py build/signoff/dac6-rc tt_dnl_limit_0.5_inl_limit_0.5_vout_0.3_sample_1`` and the same command on build/signoff/dac6. ngspice's default solver (Sparse) needs 878 Newton iterations for the sweep on either netlist and no gmin stepping. The analysis itself takes 37.5 s against 0.6 s, or 43 ms for each iteration against 0.7 ms, most of it in reordering (6.8 s) and factoring (24.6 s) the larger matrix with its 54,636 entries of fill-in.

Figures
-------

The tables are printed by ``.venv/bin/python studies/extraction_table.py build/signoff/dac6 build/signoff/dac6-rc``. The first holds full_scale, dnl_corners and inl_corners at every corner and vout. The second holds the mismatch statistics of the 40 linearity samples at tt, computed from each sample's dnl_lsb and inl_lsb, with the area, the wiring and the outcome of the planted fault.

.. list-table::
   :header-rows: 1

   * - corner
     - full_scale (uA) dac6
     - full_scale (uA) dac6-rc
     - full_scale change (nA)
     - dnl (LSB) dac6
     - dnl (LSB) dac6-rc
     - inl (LSB) dac6
     - inl (LSB) dac6-rc
   * - tt vout=0.3
     - 62.6739
     - 62.6686
     - -5.3
     - 5.53e-10
     - 0.000265
     - 9.55e-10
     - 0.000185
   * - tt vout=1.2
     - 62.5684
     - 62.5612
     - -7.2
     - 3.38e-08
     - 0.000384
     - 2.85e-08
     - 0.0003
   * - ss_hot vout=0.3
     - 62.7859
     - 62.7813
     - -4.6
     - 1.79e-08
     - 0.000228
     - 1.75e-08
     - 0.000158
   * - ss_hot vout=1.2
     - 62.5981
     - 62.5901
     - -8
     - 2.87e-08
     - 0.000524
     - 2.76e-08
     - 0.000369
   * - ss_cold vout=0.3
     - 62.5403
     - 62.5343
     - -6
     - 4.76e-09
     - 0.000288
     - 4.68e-09
     - 0.000203
   * - ss_cold vout=1.2
     - 62.492
     - 62.4849
     - -7.1
     - 1.47e-09
     - 0.000331
     - 1.23e-09
     - 0.000269
   * - ff_hot vout=0.3
     - 62.8234
     - 62.8186
     - -4.8
     - 3.55e-08
     - 0.000241
     - 3.48e-08
     - 0.000166
   * - ff_hot vout=1.2
     - 62.6241
     - 62.6166
     - -7.5
     - 1.05e-09
     - 0.000462
     - 8.84e-10
     - 0.00034
   * - ff_cold vout=0.3
     - 62.582
     - 62.5761
     - -5.9
     - 1.19e-08
     - 0.000304
     - 1.16e-08
     - 0.000212
   * - ff_cold vout=1.2
     - 62.5221
     - 62.5149
     - -7.2
     - 9.15e-10
     - 0.000324
     - 8.89e-10
     - 0.000275
   * - sf vout=0.3
     - 62.5926
     - 62.587
     - -5.6
     - 1.14e-09
     - 0.000264
     - 8.68e-10
     - 0.000187
   * - sf vout=1.2
     - 62.5151
     - 62.5076
     - -7.5
     - 1.86e-07
     - 0.0004
     - 1.25e-07
     - 0.000302
   * - fs vout=0.3
     - 62.7415
     - 62.7363
     - -5.2
     - 6.61e-07
     - 0.000266
     - 6.61e-07
     - 0.000184
   * - fs vout=1.2
     - 62.6064
     - 62.5992
     - -7.2
     - 4.57e-09
     - 0.000375
     - 4.83e-09
     - 0.000298

.. list-table::
   :header-rows: 1

   * - figure
     - where
     - dac6
     - dac6-rc
     - change
   * - dnl_yield
     - tt, dnl_limit=0.5 inl_limit=0.5 vout=0.3
     - 1
     - 1
     - +0
   * - dnl_yield
     - tt, dnl_limit=0.5 inl_limit=0.5 vout=1.2
     - 1
     - 1
     - +0
   * - inl_yield
     - tt, dnl_limit=0.5 inl_limit=0.5 vout=0.3
     - 1
     - 1
     - +0
   * - inl_yield
     - tt, dnl_limit=0.5 inl_limit=0.5 vout=1.2
     - 1
     - 1
     - +0
   * - dnl_lsb mean
     - tt, vout=0.3, 40 samples
     - 0.15
     - 0.1498
     - -0.00024 LSB
   * - dnl_lsb sigma
     - tt, vout=0.3, 40 samples
     - 0.05677
     - 0.05665
     - -0.00012 LSB
   * - dnl_lsb largest
     - tt, vout=0.3, 40 samples
     - 0.287
     - 0.2867
     - -0.00033 LSB
   * - dnl_3sigma
     - tt, vout=0.3, mean + 3 sigma
     - 0.3203
     - 0.3197
     - -0.00061 LSB
   * - inl_lsb mean
     - tt, vout=0.3, 40 samples
     - 0.1085
     - 0.1083
     - -0.00017 LSB
   * - inl_lsb sigma
     - tt, vout=0.3, 40 samples
     - 0.03359
     - 0.0335
     - -8.6e-05 LSB
   * - inl_lsb largest
     - tt, vout=0.3, 40 samples
     - 0.1868
     - 0.1865
     - -0.0003 LSB
   * - dnl_lsb mean
     - tt, vout=1.2, 40 samples
     - 0.1499
     - 0.1497
     - -0.00024 LSB
   * - dnl_lsb sigma
     - tt, vout=1.2, 40 samples
     - 0.0566
     - 0.05643
     - -0.00017 LSB
   * - dnl_lsb largest
     - tt, vout=1.2, 40 samples
     - 0.2863
     - 0.2862
     - -0.0001 LSB
   * - dnl_3sigma
     - tt, vout=1.2, mean + 3 sigma
     - 0.3197
     - 0.319
     - -0.00075 LSB
   * - inl_lsb mean
     - tt, vout=1.2, 40 samples
     - 0.1083
     - 0.1082
     - -0.00013 LSB
   * - inl_lsb sigma
     - tt, vout=1.2, 40 samples
     - 0.03348
     - 0.03339
     - -8.9e-05 LSB
   * - inl_lsb largest
     - tt, vout=1.2, 40 samples
     - 0.1863
     - 0.186
     - -0.00028 LSB
   * - area
     - dac6
     - 2907.73
     - 2907.73
     - +0 um2
   * - wiring
     - dac6
     - 620.8
     - 620.8
     - +0 fF
   * - fault
     - msb_missized
     - pass, caught by spec:dnl_yield: 0.275 (at least 0.95) at tt dnl_limit=0.5 inl_limit=0.5 vout=0.3, mean of 40 samples; 2 values from 0.275 to 0.275, 2 outside
     - pass, caught by spec:dnl_yield: 0.275 (at least 0.95) at tt dnl_limit=0.5 inl_limit=0.5 vout=0.3, mean of 40 samples; 2 values from 0.275 to 0.275, 2 outside
     - 

Wire resistance lowers full_scale by 4.6 nA to 8.0 nA at every corner (73 to 128 ppm, under 0.01 LSB), a little more at vout = 1.2 V than at 0.3 V. The systematic DNL of dnl_corners rises from at most 6.6e-7 LSB to between 2.3e-4 and 5.2e-4 LSB, and the INL of inl_corners to between 1.6e-4 and 3.7e-4 LSB. The largest DNL falls at code 4 at vout = 0.3 V and at code 32, the major carry, at vout = 1.2 V. Both rows stay almost a thousand times inside their limit of 0.5 LSB. The mismatch statistics move by less than 0.001 LSB, both yields stay at 1, and the stretch row dnl_3sigma stays missed (0.3197 LSB at vout = 0.3 V against 0.25 LSB). The area, the wiring capacitance and the fault's outcome do not change.

The rc run ends in SIGNOFF FAIL, where the c run ends in SIGNOFF OPEN. The failing items are the four rows that signoff/pending lists as not built (settling_half, settling_carry, saturation and self_measurement). Those rows are keyed dac6, and signoff did not apply them to signoff/dac6-rc.toml, whose file name is dac6-rc.

Solver settings
---------------

Three settings were tried on the same linearity run, each as one option line in front of the sweep, by ``.venv/bin/python studies/rc_solver.py`` as above, on one core that no other run used. The deck is otherwise unchanged, and the decks in benches/ were not changed.

.. list-table::
   :header-rows: 1

   * - setting
     - sweep time
     - Newton iterations
     - code steps with gmin stepping
     - largest change of the current
     - largest \|DNL\| of the sample
   * - none (Sparse)
     - 39.5 s
     - 878
     - 0
     - reference
     - 0.171879 LSB
   * - ``option klu``
     - 80.8 s
     - 9,198
     - 62
     - 3.8e-14 A
     - 0.171879 LSB
   * - ``option klu pivrel=0.5``
     - 20.7 s
     - 1,716
     - 0
     - 1.5e-11 A
     - 0.171882 LSB
   * - ``option klu pivrel=1``
     - 77.9 s
     - 6,541
     - 38
     - 1.1e-10 A
     - 0.171879 LSB

KLU factors each iteration several times faster than Sparse, but with ngspice's default relative pivot tolerance (pivrel = 1e-3) its Newton steps converge slowly on this matrix, and the sweep falls back on dynamic gmin stepping 62 times in its 64 points. The pivot tolerance of 0.5 was chosen after short runs of the operating point and the first code step of a linearity deck at vout = 0.75 V, which took 24 iterations with Sparse, 291 with KLU and 30 with KLU at pivrel = 0.5. A pivot tolerance of 0.5 halves the sweep time, but a tolerance of 1 loses most of the gain again, so the setting has been seen to help on this one sample only. On the c netlist every setting takes 1.1 s to 1.3 s. An operating point per code from the previous code's solution was not tried as a separate attempt, because the DC sweep already starts every code from the solution of the one before. ``rshunt`` and other gmin settings were not tried, because both add conductance to the circuit.

Decision
--------

CI keeps ``parasitics = "c"`` for dac6. The whole rc run takes 115 minutes of CPU time, about 58 minutes per core on CI's two cores, against a budget of about 10 minutes per core for the block, and the c run takes 4.1 minutes. The fastest setting above would still leave about 30 minutes per core. The figures that wire resistance moves stay almost a thousand times inside their limits, so the rc run decides no row differently from the c run. The rc run is repeated outside CI with the command above whenever the VDD straps, the IBIAS spine or the output tracks are redrawn, and for any larger block.
