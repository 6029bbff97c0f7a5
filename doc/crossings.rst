Crossings
=========

The corners of the specification cross process and temperature at the nominal 1.8 V, and the resistors and capacitors follow the devices (high with ss, low with ff). The crossings run holds every row at four more corners, where those ranges meet the other way: slow devices cold with the supply at 1.98 V, fast devices hot at 1.62 V, and the passives against the transistors (ss devices with low resistors and capacitors, ff devices with high ones, both at 27 C). Its configuration, ``signoff/dac6-crossings.toml``, includes ``signoff/dac6.toml`` and with it the locked limits, and adds the four corners. It runs outside CI, with ``make crossings`` (``signoff run signoff/dac6-crossings.toml --only spec``).

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temp (C)
     - res, cap
   * - ss_cold_high_supply
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 125
     - low
   * - ss_low_passives
     - ss
     - 1.8
     - 27
     - low
   * - ff_high_passives
     - ff
     - 1.8
     - 27
     - high

Run
---

``make crossings`` was run once on a clone of commit 1297663 on two cores (``taskset -c 2,3``), in 4 minutes 30 seconds. Its spec check ran every row at the seven locked corners and the four above, and the table gives the worst figure of each row at each crossing corner, over its conditions (vout, tsettle and, for saturation_supply, vdd). It was written by ``studies/crossings_table.py build/signoff/dac6-crossings signoff/dac6-crossings.toml`` from the run's values.csv.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_low_passives
     - ff_high_passives
   * - full_scale
     - 53.55 to 72.45 uA
     - 62.65
     - 61.88
     - 62.56
     - 62.58
   * - dnl_corners
     - at most 0.5 LSB
     - 1.217e-09
     - 1.015e-08
     - 6.741e-08
     - 1.515e-08
   * - inl_corners
     - at most 0.5 LSB
     - 7.094e-10
     - 5.513e-09
     - 5.248e-08
     - 1.364e-08
   * - settling_half
     - at most 0.5 LSB
     - 0.008437
     - 0.1125
     - 0.01335
     - 0.01555
   * - settling_carry
     - at most 0.5 LSB
     - 0.0004741
     - 0.0005498
     - 0.0005663
     - 0.0004751
   * - saturation
     - at least 0 mV
     - 398.5
     - 53.85
     - 221.9
     - 257.9
   * - settling_fast (stretch)
     - at most 0.5 LSB
     - 0.002376
     - 0.002633
     - 0.002799
     - 0.00238
   * - saturation_supply (stretch)
     - at least 0 mV
     - 66.27
     - 53.85
     - 51.31
     - 84.57

Every row is met at every crossing corner.

The self-measurement row had no bench at that commit, and the run's verdict was SIGNOFF FAIL for that row alone. It is sampled at tt only, so the crossings do not bear on it. The least margin falls to 54 mV with fast devices hot at 1.62 V and vout = 1.2 V, against about 200 mV at the locked corners, as the 1.62 V supply takes 180 mV of headroom away. The half-scale settling error is largest at the same corner (0.11 LSB at 200 ns). Every row holds, so nothing was changed.

dac8s
-----

``signoff/dac8s-crossings.toml`` includes ``signoff/dac8s.toml`` and with it dac8s's locked limits, and adds the same four corners. ``make crossings-dac8s`` (``signoff run signoff/dac8s-crossings.toml --only spec``) was run once on the inputs of commit f9ec899, which the commit that lands leaves unchanged, on two cores of a machine shared with two other signoff runs (``taskset -c 5,6``). It took 38 minutes 30 s of wall time and 75 minutes 56 s of CPU time (user and system, ngspice included, from the shell's ``time``), for 116 runs of the benches: transfer 22, step 22 and compliance 66 at the crossing corners and the locked ones, and the four linearity_short and two selfcal_short samples at tt. The table was written by ``studies/crossings_table.py build/signoff/dac8s-crossings signoff/dac8s-crossings.toml`` from the run's values.csv, and gives the worst figure of each row at each crossing corner, over its conditions (vout, tsettle and, for saturation_supply, vdd).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_low_passives
     - ff_high_passives
   * - full_scale
     - 216.75 to 293.25 uA
     - 253.9
     - 246.7
     - 253.4
     - 253.6
   * - dnl_corners
     - at most 0.5 LSB
     - 9.515e-09
     - 8.296e-09
     - 7.976e-09
     - 8.088e-09
   * - inl_corners
     - at most 0.5 LSB
     - 7.681e-09
     - 8.058e-09
     - 7.744e-09
     - 5.424e-09
   * - settling_half
     - at most 0.5 LSB
     - 0.03711
     - 0.4844
     - 0.05971
     - 0.06402
   * - settling_carry
     - at most 0.5 LSB
     - 2.394e-05
     - 1.547e-05
     - 1.432e-05
     - 1.832e-05
   * - saturation
     - at least 0 mV
     - 355.3
     - -14.23
     - 167.1
     - 206.3
   * - settling_fast (stretch)
     - at most 0.5 LSB
     - 4.6e-05
     - 2.211e-05
     - 5.013e-05
     - 5.319e-05
   * - glitch (stretch)
     - at most 1.0 LSB ns
     - 8.979
     - 7.331
     - 8.833
     - 7.704
   * - saturation_supply (stretch)
     - at least 0 mV
     - 23.82
     - -14.23
     - -2.747
     - 33.17

The worst figure of each row over the four crossing corners is this: full_scale 246.7 uA at ff_hot_low_supply, dnl_corners 9.5e-9 LSB and settling_carry 2.4e-5 LSB at ss_cold_high_supply, inl_corners 8.1e-9 LSB, settling_half 0.484 LSB and saturation -14.23 mV at ff_hot_low_supply, settling_fast 5.3e-5 LSB at ff_high_passives, glitch 8.98 LSB ns at ss_cold_high_supply and saturation_supply -14.23 mV at ff_hot_low_supply.

saturation is missed at ff_hot_low_supply, where the least \|VDS\| - VDSAT of the 256 current sources is -14.23 mV at vout = 1.2 V: the 0.42 V between VDD at 1.62 V and the output is less than the unit source and its switch need. The locked row holds its margin at 1.8 V, and its specification says so (saturation_supply: "the specification holds at 1.8 V only"). At 1.62 V the same margin is the stretch row saturation_supply, which the locked corners already miss with -49.9 mV at ss_hot, and which the sizing predicts at -53 mV (doc/sizing.rst, segmented blocks). Meeting it needs a unit source of lower saturation voltage at the same sigma(I)/I, that is a larger gm/ID on a larger area, and a new block, record and sign-off. That was not done, and the miss stands in ``signoff/pending`` as necma:crossings:dac8s with its figure. settling_half holds at the same corner with 0.484 LSB against 0.5 LSB, the least margin of any row that is met, against 0.271 LSB at ff_hot and 1.8 V. At 1.8 V the half-scale error is the bias net's recovery (doc/dac8s.rst, bias net and drain coupling); why it grows at 1.62 V was not traced. Every other row is met at every crossing corner. The stretch rows glitch and saturation_supply are missed there as at the locked corners.

dnl_yield, inl_yield and self_measurement have no bench in this configuration, as in CI's (doc/dac8s.rst, sign-off); they are sampled at tt only, so the crossings do not bear on them. The run's verdict was SIGNOFF FAIL, for those three rows and the saturation miss.
