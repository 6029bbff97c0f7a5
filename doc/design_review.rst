Design review
=============

The architecture of dac6 went through two reviews before design work. The first hunted faults of ordinary operation, of limits and mode changes, and of the budgets, and showed most of them with short runs. The second read the architecture and the specification only. The parts planned later, dac8s, chopper and the dump output of dac6, were reviewed before their limits were locked. Each finding is kept here with the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so, and the open item stays in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 18 8 26 22 20

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - The compliance bench picks the wrong devices and the wrong sign of vds.
     - high
     - A filter of gate on the bias net and drain off it selects a bias capacitor, which reports a margin near -190 mV at every corner. Magic writes source and drain by position, so a source written VDD first reports vds = -0.55 V and a margin of -760 mV, and a diode written VDD first passes the filter.
     - Sources are picked by their terminals (gate on IBIAS, one diffusion on VDD, the other on neither), the margin is taken as \|v(VDD) - v(other)\| - \|vdsat\| from node voltages, and the bench fails unless it finds exactly 64 sources.
     - The compliance bench (``necma.compliance``) picks the sources by their terminals, takes the margin from node voltages and fails unless it finds 2^N sources. ``tests/test_compliance.py`` holds the selection with a source written VDD first, the diode in both orders, a capacitor on IBIAS and a dummy, refuses 63 and 65 sources, finds a margin of -0.5 mV as the least placed first and last, and compares the bench's margin with the instance's own vds less vdsat in an ngspice operating point at ss and 125 C. ``signoff run signoff/dac6.toml`` meets the saturation row on the extracted block at every corner (least 196 mV at ss_hot, vout 1.2 V).
   * - DR2
     - Joining each row's poly to the bias net puts the ring dummies on it.
     - high
     - In the 10 x 10 matrix every core row ends in a dummy, so 16 to 35 dummies get their gate on the bias net. LVS then finds extra pfets, the bias net gains 0.9 to 2.1 pF, and the compliance filter and the ring check both fail.
     - Core-row poly stops at the core edge and is strapped there. Each dummy has its own poly on VDD, and the ring row that holds the bias diode is broken on both sides of it.
     - Every unit, dummy and diode contacts its own gate, and the IBIAS straps on met1 span the core columns only, so no dummy gate reaches the bias net. ``signoff run signoff/dac6.toml`` passes lvs on dac6 (256 devices and 12 ports match), and ``necma check-layout`` holds every dummy terminal on VDD. ``tests/test_block.py::test_dummy_gate_on_ibias_fails`` plants a dummy whose gate reaches an IBIAS strap and sees the check fail.
   * - DR3
     - The planned MSB fault cannot be placed.
     - high
     - One unit too few leaves bit 5 with 31 units, which cannot be split into equal quadrants of centre-symmetric pairs. ``make views`` then stops, which is no catch, or breaks its own rule, and a placement-only patch fails LVS before dnl_yield runs.
     - The patch narrows the 32 MSB units to 0.975 um in the design record, 31/32 of the 1.005 um unit on the 5 nm grid, so both views follow and LVS still passes. The same-geometry layout check stays out of ``make views``.
     - The design record holds a unit size for every bit, and a bit whose units differ gets its own unit cell in the layout and its own subcircuit in the schematic. ``tests/faults/msb_missized.patch`` narrows the 32 MSB units to 0.975 um, and ``make views`` builds it. In the run of ``signoff run signoff/dac6.toml`` at commit 91a69f9 on two cores (``taskset -c 0,1``), from which doc/datasheet.rst is written, the faults check finds it caught by dnl_yield (0.15 against 0.95). DNL(32) moves to -0.61 LSB on average and 34 of 40 samples fail at each vout, not -1 LSB in every sample, because the narrow pfet gives up less current than width. ``necma check-layout`` stays out of ``make views``.
   * - DR4
     - signoff refuses rows whose conditions the deck does not use.
     - high
     - With the DNL window read only in the post script, a run stopped with "the deck of bench lin never uses {dnl_limit}", so dnl_yield, inl_yield, dnl_3sigma and the fault cannot run. A tsettle used only inside .control has the same fate.
     - Each condition is named on the post line as $SIGNOFF_NAME or used in a circuit line.
     - The linearity bench names $SIGNOFF_DNL_LIMIT and $SIGNOFF_INL_LIMIT on its post line and both DC benches use {vout} in a circuit line. The step bench uses {rload}, {cload} and {tsettle} in circuit lines (the loads, the mark source and the .tran line) and names $SIGNOFF_RLOAD and $SIGNOFF_CLOAD on its post line, and the compliance command names $SIGNOFF_VOUT and $SIGNOFF_VDD. ``signoff run signoff/dac6.toml`` runs every row of these benches, the stretch rows dnl_3sigma, settling_fast (tsettle 100 ns) and saturation_supply included. The self-measurement bench must do the same when it is built.
   * - DR5
     - The self-measurement row cannot fail.
     - medium
     - With both outputs held at one voltage the currents add exactly, so the recovered error equals the direct error for any mismatch, even with the reference cell stuck.
     - Each correction is read with bit k on IOUT and the lower bits and reference on IOUTB into rload, every recovered error is printed, and the datasheet says that the detector comes with the chopper block.
     - The self-measurement bench reads each correction with bit k on IOUT and the lower bits and the reference cell on IOUTB, then swapped, both outputs into rload, and prints every recovered and direct error. ``tests/test_selfcal.py`` applies ``tests/faults/selfcal_no_reference.patch``, which drops the reference cell from the recursion, to a copy of the code and sees the figure of a committed sample's readings pass the 0.05 LSB row unpatched and fail patched. The datasheet's self-measurement section says that the detector is the chopper block. ``signoff run signoff/dac6.toml`` meets self_measurement on the extracted block with mismatch.
   * - DR6
     - A gm/ID lookup has two answers.
     - medium
     - gm/ID = 8 occurs at VSG 1.22 V with 1 uA and again at VSG 0.46 V with 1 pA, so a plain interpolation mixes both branches and sizes W off by 10^6.
     - Lookups use only the branch above each curve's peak and refuse a target above it.
     - ``tests/test_gmid.py``: ``test_gm_id_on_both_branches_takes_the_upper`` adds a 1 pA/um leakage floor to the committed tt table, so that gm/ID = 8 occurs in weak inversion too, and the lookup returns the strong-inversion point. ``test_gm_id_above_the_peak_is_refused`` holds the refusal.
   * - DR7
     - Writing a bit with m=2^k hides its mismatch.
     - high
     - The kit's m=32 draws one mismatch sample for all 32 devices, and mult=32 scales the draw without multiplying the current, which would drop the DNL yield to about 57% or hide it.
     - Every unit is its own instance in the schematic and in the layout.
     - ``tests/test_netlist.py`` holds that no instance of any cell carries m= or mult=, and ``tests/test_gmid.py`` the same of the sweep decks. ``tests/test_block.py::test_schematic_gives_every_unit_its_own_instance`` holds 64 separate unit instances in the dac6 schematic, and the layout places 64 unit cells, which lvs of dac6 matches. The Monte Carlo check of the unit (``test_predicted_sigma_against_monte_carlo``) places 200 separate instances. The linearity rows then see the mismatch of every unit: 40 distinct samples in ``signoff run signoff/dac6.toml``, with a largest \|DNL\| of 0.148 LSB on average and 0.375 LSB at most at vout 0.3 V in the dac6 run of commit 91a69f9 (doc/datasheet.rst).
   * - DR8
     - The bias capacitor trade-off does not exist.
     - low
     - The residue (Q/C) exp(-gm t/C) falls with C above gm t = 1.6 pF, and the gate net alone is 3 pF, so the estimate would grow the capacitor to its bound. A schematic step run without it settled within 0.001 LSB at 200 ns.
     - No capacitor by default. One is added only at the least size that the extracted step bench needs.
     - No capacitor is drawn. ``signoff run signoff/dac6.toml`` meets settling_half and settling_carry on the extracted block at every corner without one, with a largest error of 0.075 LSB at 200 ns (ff_hot, from 0 to 32, in the run that doc/datasheet.rst names), and the stretch row settling_fast at 100 ns. The step bench's figures per corner are in doc/datasheet.rst.
   * - DR9
     - The stretch row dnl_3sigma fails at the first size.
     - low
     - 300 devices gave sigma(I)/I = 1.63%, and the array a largest \|DNL\| of 0.133 +/- 0.065 LSB, so mean + 3 sigma is 0.32 LSB against 0.25.
     - Kept as a stretch goal. The sizing code reports the area it would cost (W x L near 15 um2).
     - ``necma size`` and the design record report the least unit that meets the stretch row (1.02 / 6.0 um, sigma(I)/I 1.104%, a drawn block of 4024 um2) beside the chosen one (0.384 LSB predicted), as ``doc/sizing.rst`` gives. ``signoff run signoff/dac6.toml`` prints the stretch row on every run in CI. The run at commit 91a69f9 on two cores (``taskset -c 0,1``) that DR3 quotes and doc/datasheet.rst is written from misses it at 0.369 LSB.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 18 8 26 22 20

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - The self-measurement sequence has no place for the bits above k.
     - high
     - Every cell is always steered to IOUT or IOUTB. With ideal 1 uA units and k = 4, bit 5 on IOUTB gives IOUT = 16 uA and IOUTB = 48 uA, so dI_E(4) reads -32 uA where it should be 0, and dI_E(0) reads -62 uA. The loads are balanced only for k = 5. A bench that removes the upper cells would pass with a sequence the chip cannot perform.
     - The bits above k stay at one fixed setting. Two readings are taken, bit k on IOUT with the lower bits and REF on IOUTB, then those two groups swapped, and dI_E(k) is half the difference of the two output-current differences. The upper bits add the same term to both readings, so it cancels.
     - The self-measurement bench holds the bits above k low in both readings and takes dI_E(k) as half the difference of the two readings' output-current differences. ``tests/test_selfcal.py`` holds the same corrections with the upper bits at 0 and at 1 on ideal readings, and the recursion returns known errors of both signs. ``signoff run signoff/dac6.toml`` meets self_measurement with this sequence.
   * - R2
     - An n-tap ring around the array leaves the central units beyond the 15 um latch-up reach (LU.3).
     - high
     - ``studies/latchup_reach.py`` draws 10 x 10 unit sources without taps at the architecture's first estimate of the pitch, 4 x 7 um, inside one n-well and an n-tap ring. Magic's full DRC marks the P-diffusion of 24 of the 100 units with LU.3, where the case predicted at least 8.
     - Every unit, dummy and switch pair cell carries its own n-tap on VDD below its diffusion, inside its pitch, and the outer ring stays. The same study with the unit's own tap gives no LU.3 marker.
     - ``tests/test_cells.py`` holds every P-diffusion of every cell within 15 um of an n-tap of the same cell. ``necma check-layout`` holds the same reach over the whole block, and ``tests/test_block.py::test_latch_up_reach_at_its_limit`` holds it at 14.9 and 15.1 um. Magic's LU.3 runs on dac6 and every cell in ``signoff run signoff/dac6.toml`` (drc).

dac8s review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 18 8 26 22 20

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - DS1
     - The decode gate needs three inputs.
     - high
     - For 42 of the 63 unary cells the on condition reads R(a+1) as well as R(a) and C(b). A two-input R(a) AND C(b) gives 8 uA at code 64 instead of 64 uA, and 12 uA at code 36 instead of 36 uA.
     - Each slot has an AO21 gate on R(a+1), R(a) and C(b).
     - ``tests/test_decoding.py::test_decoder_at_transistor_level`` runs both thermometer decoders and the 63 decode gates and latches of the schematic at tt over all 64 unary states with CLK high, and finds exactly m cells on at state m. ``test_two_input_gate_fails_as_the_review_says`` gives 8 and 12 cells at codes 64 and 36 for the two-input gate (doc/dac8s.rst). Under the fault decoder_stuck the transfer bench finds DNL = -4.05 LSB at code 128 at all 14 corner and vout runs on the schematic. In CI, ``signoff run signoff/dac8s.toml`` holds the fault against dnl_decoder, dnl_corners' window at tt alone, on the extracted block (doc/dac8s.rst).
   * - DS2
     - Sweeps of 256 codes at 40 samples do not fit CI's hour on 2 cores.
     - high
     - A netlist of dac8s's device count takes 33 s for a 256-code DC sweep and 113 s for a 700 ns transient, so the benches as planned for dac6 add up to about 52 minutes on 2 cores before DRC, LVS and dac6.
     - The transfer and linearity benches sweep the 64 unary and 4 binary states and sum the 256 codes, which is exact with held outputs. Each step runs in its own short transient from an operating point at its first code.
     - The finding's budget was not met at first: a 256-code sweep of the extracted block took 587 s on one core, and a whole run of the rows' benches 4,903 s on four cores. The bench cost review (BC1 to BC4, below) traced that cost to the ngspice start-up. The transfer and linearity decks now sum the 256 codes from the 64 unary and 4 binary states, and ``tests/test_dac8s_benches.py::test_summed_sweeps_equal_the_full_sweep`` holds the sum equal to the full sweep within 1e-5 LSB at tt with one mismatch sample and at ss_hot without. The corner rows run in CI (``signoff/dac8s.toml``), and the 40-sample rows outside it (doc/benches.rst, cost of sign-off).
   * - DS3
     - Row and column lines race at the major carry.
     - medium
     - From code 127 to 128 the lines C1 to C7 fall while R4 rises. A skew between them turns 7 cells (28 LSB) on or off for that time, and 1 LSB ns of glitch allows only 36 ps of skew.
     - Each slot has a latch between its gate and its driver, transparent while CLK is high, and bits 1 and 0 pass through gates and latches of the same kind.
     - The latch dac8s_latch is drawn and signed off with the slots (``signoff run signoff/dac8s.toml``), and the logic test holds every latch output through a change of every input with CLK low. The step bench measures the major carry from a settled 127 and gives a glitch of 7.5 to 8.8 LSB ns over the corners on the extracted block in the run of ``signoff run signoff/dac8s.toml`` on the inputs of commit f9ec899 (doc/dac8s.rst, sign-off), above the stretch row's 1 LSB ns. Most of it couples in before the release, while CLK is low: CLK's fall and the swings of the row and column lines kick the drain nets, which meet them in the crossings of the lower slot row (doc/dac8s.rst, bias net and drain coupling). On the schematic at tt the glitch peaks at 0.09 LSB (doc/dac8s.rst), so the race itself does not show.
   * - DS4
     - The floorplan does not fit at dac6's pitch.
     - medium
     - Nine drain tracks in one channel widen the pitch to 8.31 um, and a cluster column of 12.94 um must feed eight slots of 2.17 um each in one row.
     - The drains of a cluster are split over the channels on its two sides, a fan-out channel runs under the matrix, and the slots stand in two rows.
     - dac8s_cluster splits its drains into XA and XB on its two sides, and the three slot kinds share a 4.25 um outline, so 32 slots in a row span 136 um, inside the 143.5 um of the core and its dummy ring at the cluster pitch of 7.97 um (doc/dac8s.rst). The block is 15,210 um2, which meets the area row (30,000 um2) in ``signoff run signoff/dac8s.toml`` and misses the stretch row area_goal (12,000 um2).
   * - DS5
     - The stretch area row's text did not match its number.
     - low
     - 12,000 um2 is 40% of 30,000 um2, not under half.
     - The text was corrected before the limits file was locked.
     - ``signoff validate`` of signoff/dac8s.limits.toml, which CI's ``signoff lock`` holds equal to the lock.

chopper review
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 18 8 26 22 20

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - CR1
     - Taking I_E from INB and giving it to INA balances at half the error.
     - high
     - The inputs then balance at I_a + I_E = I_b - I_E, so a perfect loop reads 750 nA, or 250 nA reversed, for a difference of 0.5 uA. A feasibility bench read I_E through 0 V sources inside the block, which LVS refuses.
     - I_E is sourced out of port IE and returned to INB outside the block, with the fixed half of the V-I converter sunk inside, so I_a = I_b + I_E as the report writes it.
     - Not built yet. The accuracy rows and a post-script test with the sign of the difference reversed come with the chopper circuit. Open under ``chopper:*``.
   * - CR2
     - The detector cannot read dac6's lower bits.
     - high
     - Every dac6 cell flows into IOUT or IOUTB, so bit 0 gives 33 uA against 31 uA and bit 4 48 uA against 16 uA. The integrator rails with 0.4 uA and 25 uA left, against a range of about 2 uA.
     - dac6 gains a dump output for the cells outside a comparison, and the system test waits for it.
     - Not built yet. Open under ``necma:system:selfcal_chip``, with the dump output to come.
   * - CR3
     - No mismatch margin at ff 125 C.
     - high
     - 12 seeds at ff_hot gave -2.03 to +0.19 nA, so all 40 samples pass with a chance near 0.25.
     - accuracy_mismatch samples tt and ff_hot, and the integrator's OTA gets two stages or a cascode with its output mid-rail.
     - Not built yet. The row accuracy_mismatch at both corners comes with the chopper circuit. Open under ``chopper:*``.
   * - CR4
     - The settling row could not fail.
     - medium
     - The run stopped at 16 us and took its final value from the last ten chop periods, so settle_us could not exceed about 13 us against 20 us, and a loop still 8 nA off passed settling.
     - settle_us is taken against the fixed 2.5 nA band, the run length tstop is a row condition used in a circuit line, settle_us is tstop where the band is never entered, and the limit is 15 us.
     - Not built yet. The settling row and a post-script test on a waveform that leaves the band and returns come with the chopper bench. Open under ``chopper:*``.
   * - CR5
     - CI cannot hold every block in the hour.
     - high
     - chopper's 28 corner runs and 80 samples at 10 to 25 s each, a fault that repeats a 28-run row, dac8s's sweeps and the extracted netlists' slower runs exceed 60 minutes on 2 cores.
     - The fault is held against a one-run row of the project's own at tt, a faster chop and loop shorten each run, and every chopper issue quotes CI's time.
     - Not built yet. ``.ci/run`` on a fresh clone of commit 726fee6 took 43 minutes 44 s on 2 cores (``taskset -c 0,1``) for the tables, the tests, dac6, dac5 and dac8s, which leaves about 16 minutes for chopper.

Dump output review
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 18 8 26 22 20

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - DU1
     - No bench ever asserts a dump input.
     - high
     - Every bench behind a locked row holds DUMP low, so a driver whose data switch ignores DUMP passes every row and LVS. At tt with bit 5 dumped, it splits 15.68 uA into IOUT and 16.17 uA into IDUMP.
     - A dump bench of the project's own steers each group to IDUMP at 0 V and at 1.2 V, with a row that IOUT and IOUTB lose exactly the group's current, and the self-measurement bench uses the dumped sequence.
     - Not built yet. The dump row and its patch test come with the dump output.
   * - DU2
     - The reference cell has two normal settings.
     - medium
     - With DUMPREF low IOUTB carries 64 uA at code 0, with it high 63 uA, and the rows measure only the first. A cell parked on an open IDUMP drives its source node to 1.80 V.
     - One normal setting, every DUMP input low, and IDUMP must be tied.
     - Not built yet. The datasheet's port table and the rows come with the dump output.
   * - DU3
     - dac8s cannot dump the other unary cells.
     - medium
     - Comparing unary cell m needs the other 62 dumped in both readings. A DUMP pin per cell is 63 pins, one shared line dumps cell m too, and the thermometer code cannot single out cell m.
     - dac8s keeps its switch pairs, and a select in every slot is planned with its measurement on chip.
     - The plan's dac8s section. Nothing to test until dac8s's measurement on chip is planned.

Bench cost review
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 18 8 26 22 20

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - BC1
     - With the Monte Carlo rows out of CI, a change that spoils the matching lands green.
     - high
     - A unit of a quarter of the area doubles sigma(I)/I, so inl_yield falls far below 0.95 while dnl_corners and inl_corners stay near 1e-7 LSB and CI passes.
     - A short Monte Carlo of the project's own in CI, the locked rows run whole outside CI at every landing that changes dac8s.
     - ``signoff/dac8s.toml`` runs the linearity deck at 4 seeds (dnl_short, inl_short, unit_sigma_short) and the selfcal deck at 2, the least signoff runs (self_measurement_short), each sample held to the specification's window. The fault unit_quarter_area draws every unit at 0.5 / 2.5 um, and signoff's faults check finds it caught by unit_sigma_short (2.52 to 2.91 % in its four samples, against the limit of 1.756 %). Under it the window rows still pass in all four samples (largest \|INL\| 0.448 LSB), as the sizing's model predicts (doc/benches.rst, dac8s). The locked rows run in ``signoff/dac8s-mc.toml`` (``make signoff-dac8s-mc``), and stay in ``signoff/pending`` with that run's figures.
   * - BC2
     - The corner rows of dac8s do not fit beside what CI already spends.
     - high
     - 84 runs at 24 to 27 s of set-up and the summed sweeps come to at least 33 minutes of wall time on 2 cores, beside 1,141 s of serial pytest.
     - The fault held against a one-run row at tt, the unit tests on both cores, the budget taken from measured step and sweep times, CI's time measured before landing.
     - decoder_stuck is caught by dnl_decoder at tt alone (4.048 LSB of DNL under the fault on the extracted block, against 7.9e-9 LSB without it, in the same run). ``make test`` runs pytest-xdist on every core. The cost of every block's sign-off is measured in doc/benches.rst (cost of sign-off), and ``.ci/run`` on a fresh clone of commit 726fee6 took 43 minutes 44 s on 2 cores (``taskset -c 0,1``, with an empty HOME) for the tables, the tests, dac6, dac5 and dac8s.
   * - BC3
     - The equality test either costs unseen time or guards nothing in CI, and it compares only DC currents.
     - medium
     - Three hsa sweeps of 68 states cost about 19 minutes, and the [spice] table also changes every transient and operating point.
     - The test runs in CI on short sweeps at tt, one extreme corner and one sample, and compares one step and one compliance run at tt on their printed figures.
     - ``tests/test_bench_setting.py`` (doc/benches.rst, ngspice start-up), which runs in CI.
   * - BC4
     - A stretch row cannot stand in signoff/pending.
     - low
     - inl_3sigma gates nothing, so no item fails under its row, and signoff wants such a row removed.
     - Only dnl_yield, inl_yield and self_measurement stay pending, and inl_3sigma is printed.
     - ``signoff/pending`` holds those three rows of dac8s. ``signoff run signoff/dac8s-mc.toml`` prints inl_3sigma as a stretch row.

Datasheet review
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 18 8 26 22 20

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - DF1
     - Settling figures hold only for the step bench's load and mid-code steps.
     - low
     - An output near 1.2 V, or a step to full scale, misses 0.5 LSB at 200 ns.
     - The pages state both conditions.
     - The datasheet tests.
