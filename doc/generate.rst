Generated blocks
================

``necma dac --bits N --unit-current I [--name NAME]`` turns a resolution and a unit current into a binary-weighted array with its LSB reference cell, sized, drawn and ready for signoff. The block is dac6's design at another size. It has 2^N - 1 units in N bits and one reference unit, a common-centroid core in a ring of dummies, one switch pair for every unit and one driver for every bit and for REF. The command writes everything into build/NAME/ (build/dacN/ unless a name is given) and never into designs/ or signoff/.

.. list-table::
   :header-rows: 1

   * - file
     - contains
   * - designs/NAME.toml
     - the design record, as ``necma design`` writes it
   * - gds/CELL.gds, spice/CELL.spice
     - layout and schematic of the block and of its leaf cells
   * - benches/transfer.sp, linearity.sp, step.sp, selfcal.sp
     - the testbenches of the block
   * - signoff/NAME.limits.toml
     - the limits, scaled from dac6's specification
   * - signoff/NAME.toml
     - the signoff configuration
   * - signoff/spice.toml
     - a copy of the project's ngspice start-up (doc/benches.rst), which the configuration includes
   * - datasheet.rst
     - a stub with the ports, the sizes and the predicted figures

The block is signed off from the project's root with ``signoff run build/NAME/signoff/NAME.toml``. Every path in the configuration is relative to the root, so the folder must not be moved.

Tables
------

The sizing reads the gm/ID tables of both devices at every corner of dac6's limits and the mismatch record pelgrom.json, from build/tables or from the folder given with ``--tables``. When any of them is missing, ``necma dac`` first builds the missing ones with the builders of ``necma tables`` (necma.gmid and necma.pelgrom) on all cores, and prints one line for each device and corner as its table is written and one line for each device's mismatch coefficient. A first ``necma dac`` on a fresh clone therefore needs only ``make dac`` before it. The folder is not marked done for make, so a later ``make tables`` sweeps the kit again. If the extracted mismatch of a device disagrees with the kit's constant, the command stops and pelgrom.json is not written.

Range
-----

The resolution must be 4 to 8 bits. The name must begin with a letter and hold only letters, digits and underscores, and it must be neither the name of a leaf cell nor a name that ends in an underscore and a leaf cell's name, in either case, because dac6_dummy is the dummy cell of dac6 and the two would clash in one chip.

A unit current is served when the search of necma.sizing finds a unit for it at the resolution asked for. The sizing checks this before the search, with the search's own tests in a cheaper order. One of the search's candidate units must meet the sigma(I)/I limit of the yield target at tt, and one switch width must leave it the saturation margin at every corner and at both ends of the output range. The switch pair must also have an operating point at both supplies of the stretch rows. The served range narrows as the resolution grows, because the sigma(I)/I limit falls with it.

A current that is not served is refused with the range served at its resolution, and zero and negative currents are refused in the same way. The range is found by bisection on a logarithmic scale. Each end is a served current, and a refused current lies within 1% beyond it, unless the end is that of the switch pair. The bisection takes the served currents to form one interval, and a current inside the printed range that the search does not serve is refused with a message that says so. A block whose area exceeds the area row of its own limits is refused after the search. Every refusal is made before any file is written.

The ranges below are those that ``necma dac --bits N --unit-current 1m`` printed at commit 22a1f46, each run on one core (``taskset -c 4``) and timed with ``/usr/bin/time``. The sizing and the range search have not changed since.

.. list-table::
   :header-rows: 1

   * - bits
     - served unit current
     - refused after (s)
   * - 4
     - 16.6 nA to 23.8 uA
     - 39.3
   * - 5
     - 16.6 nA to 21.4 uA
     - 46.4
   * - 6
     - 22.2 nA to 18.4 uA
     - 82.2
   * - 7
     - 77 nA to 15.5 uA
     - 65.7
   * - 8
     - 422 nA to 12.6 uA
     - 68.1

The lower ends at 4 and 5 bits are those of the switch pair, below which the narrowest switch carries more than the unit even at the lowest source voltage of the tables.

The chain builds every file in a folder beside build/NAME/ and moves them in only when all are built, so a failure leaves an earlier block of the same name whole. necma.generate holds the chain as functions (check, size, record, views, benches, limits, configuration and datasheet stub), and necma.views writes the layout and schematic views, staged in the same way, for both ``necma views`` and ``necma dac``.

Testbenches
-----------

necma.benches writes the four decks from the design record. The decks of dac6 in benches/ are its output for designs/dac6.toml, regenerated with ``.venv/bin/python -m necma.benches designs/dac6.toml benches``, and a test holds them equal to fresh ones. Their circuits and control sequences are those of the decks that dac6 was signed off with. Only the second line, which names the generator, is new.

.. list-table::
   :header-rows: 1

   * - testbench
     - at N bits
   * - transfer, linearity
     - one DC sweep of codes 0 to 2^N - 1, data inputs D0 to D(N-1)
   * - step
     - levels at codes 0, 2^N - 1, 2^(N-1) - 1 and 2^(N-1), steps from 0 and from 2^(N-1) - 1 to 2^(N-1)
   * - selfcal
     - two swapped readings for each of the N bits, then every group alone
   * - every testbench
     - IBIAS draws the unit current of the record

The post scripts of necma.measure take the resolution from the record given with --design, which every generated configuration passes. Without it, transfer and linearity take the code count from the data and step takes it from the highest code in levels.txt, and each refuses a count that is not 2^N for N from 4 to 8.

Limits
------

necma.specification reads dac6's locked limits (signoff/dac6.limits.toml) and dac6's record, and scales each row by the rule below. The corners, kind and kit are copied. The rows keep dac6's conditions except rload, and each row's about text states how it was scaled. A row of the template with no rule, a missing row, or a number that does not parse stops the generator with the file and the row in its message. dac6's fault msb_missized is not carried over, because its patch edits dac6's own record.

.. list-table::
   :header-rows: 1

   * - rows
     - rule
   * - full_scale
     - min and max times (2^N - 1) I / 63 uA, so the window stays +/-15%
   * - dnl_yield, inl_yield, dnl_corners, inl_corners, dnl_3sigma
     - unchanged, because the bounds are in LSB
   * - settling_half, settling_carry, settling_fast, self_measurement
     - rload = 15 kOhm x 63 uA / ((2^N - 1) I) to three significant digits, so full scale gives 0.945 V
   * - saturation, saturation_supply
     - unchanged
   * - area, area_goal
     - max times 2^N / 64, the number of unit places of the core against dac6's

.. list-table::
   :header-rows: 1

   * - block
     - full scale
     - rload
     - area bound
   * - dac4, 1 uA
     - 15 uA
     - 63k
     - 3750 um2
   * - dac5, 2 uA
     - 62 uA
     - 15.2k
     - 7500 um2
   * - dac7, 1 uA
     - 127 uA
     - 7.44k
     - 30000 um2
   * - dac8, 1 uA
     - 255 uA
     - 3.71k
     - 60000 um2

The sizing of a generated block takes its area bound from the block's own area row, not from dac6's. The configuration includes the generated limits file and lists the block, its leaf cells and a NAME_unit_source_bK cell for every bit whose unit differs from the unit source.

Run time
--------

``necma dac --bits 8 --unit-current 1u`` took 35.8 s with a peak resident size of 930 MB on one core (``taskset -c 4``, timed with ``/usr/bin/time -v``) at commit 22a1f46, with the tables already built, and 32.2 s with 931 MB on two cores of a shared machine (``taskset -c 0,1``) at commit 91a69f9. ``necma dac --bits 8 --unit-current 39u`` was refused after 63.9 s in the same way. A refusal takes longer than most served currents, because every step of the bisection runs the check on each candidate unit, and a step that refuses must reject them all.

The Monte Carlo draws one normal number of variance 2^k for bit k of each of its 200,000 samples, not one for each unit, so its memory grows with N and not with 2^N.

Signed-off blocks
-----------------

CI signs off dac6 and dac5 (5 bits, 2 uA, a 4 x 8 core), each with ``signoff run`` whole. The table is from signoff runs of commit 91a69f9 made outside CI one after another, each on two cores of a shared machine (``taskset -c 0,1``) and timed with ``/usr/bin/time -v``. Each block was generated with ``necma dac --bits N --unit-current I`` (with ``--name dac5`` for dac5) and signed off with the command it printed, ``signoff run build/NAME/signoff/NAME.toml``. The signoff runs of dac4, dac5, dac7 and dac8 took 2 minutes 5 s, 2 minutes 37 s, 6 minutes 44 s and 17 minutes 50 s of wall time. Every run ended in SIGNOFF PASS, with lock, lef, drc, lvs, pex and spec passed. The table gives each row's worst figure over the corners, conditions and samples of the block's own limits, as report.json holds it.

.. list-table::
   :header-rows: 1

   * - row
     - dac4, 1 uA
     - dac5, 2 uA
     - dac7, 1 uA
     - dac8, 1 uA
   * - full_scale (uA)
     - 14.80
     - 60.96
     - 126.12
     - 253.30
   * - dnl_yield, inl_yield
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - settling_half (LSB at 200 ns)
     - 0.355
     - 0.0013
     - 0.147
     - 0.153
   * - settling_carry (LSB at 200 ns)
     - 0.045
     - 0.0002
     - 0.0033
     - 0.0041
   * - saturation (mV)
     - 294
     - 118
     - 122
     - 101
   * - self_measurement (LSB)
     - 0.0025
     - 0.0085
     - 0.0136
     - 0.0116
   * - area (um2)
     - 867
     - 1592
     - 6389
     - 15073
   * - dnl_3sigma, stretch (LSB)
     - 0.455, missed
     - 0.423, missed
     - 0.382, missed
     - 0.351, missed
   * - saturation_supply, stretch (mV)
     - 120
     - -47.9, missed
     - -49.9, missed
     - -75.7, missed

The half-scale step of dac4 is the slowest of the four, because its load of 63 kOhm and 1 pF has a time constant of 63 ns, and 200 ns leave 0.35 LSB of its 8 LSB step. The stretch row saturation_supply is missed at 1.62 V by every block whose least margin at 1.8 V is near 100 mV. dac6 was signed off in the same series, with ``necma views --design designs/dac6.toml --out build`` and then ``signoff run signoff/dac6.toml``, which ended in SIGNOFF PASS after 5 minutes 51 s. doc/datasheet.rst is written from that run.
