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
     - The design record holds a unit size for every bit, and a bit whose units differ gets its own unit cell in the layout and its own subcircuit in the schematic. ``tests/faults/msb_missized.patch`` narrows the 32 MSB units to 0.975 um, and ``make views`` builds it. In ``signoff run signoff/dac6.toml`` the faults check finds it caught by dnl_yield (0.275 against 0.95). DNL(32) moves to -0.59 LSB on average and 29 of 40 samples fail at each vout, not -1 LSB in every sample, because the narrow pfet gives up less current than width (doc/datasheet.rst, from that run). ``necma check-layout`` stays out of ``make views``.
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
     - ``tests/test_netlist.py`` holds that no instance of any cell carries m= or mult=, and ``tests/test_gmid.py`` the same of the sweep decks. ``tests/test_block.py::test_schematic_gives_every_unit_its_own_instance`` holds 64 separate unit instances in the dac6 schematic, and the layout places 64 unit cells, which lvs of dac6 matches. The Monte Carlo check of the unit (``test_predicted_sigma_against_monte_carlo``) places 200 separate instances. The linearity rows then see the mismatch of every unit: 40 distinct samples in ``signoff run signoff/dac6.toml``, with a largest \|DNL\| of 0.150 LSB on average and 0.287 LSB at most (doc/datasheet.rst).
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
     - ``necma size`` and the design record report the least unit that meets the stretch row (1.02 / 6.0 um, sigma(I)/I 1.104%, a drawn block of 4024 um2) beside the chosen one (0.384 LSB predicted), as ``doc/sizing.rst`` gives. ``signoff run signoff/dac6.toml`` prints the stretch row on every run in CI, missed at 0.320 LSB in the run that doc/datasheet.rst names.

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
     - ``tests/test_decoding.py::test_decoder_at_transistor_level`` runs both thermometer decoders and the 63 decode gates and latches of the schematic at tt over all 64 unary states with CLK high, and finds exactly m cells on at state m. ``test_two_input_gate_fails_as_the_review_says`` gives 8 and 12 cells at codes 64 and 36 for the two-input gate (doc/dac8s.rst). Under the fault decoder_stuck the transfer bench finds DNL = -4.05 LSB at code 128 at all 14 corner and vout runs on the schematic, which fails dnl_corners. The benches run outside CI, and dnl_corners stays open as ``dac8s:spec:dnl_corners`` (doc/dac8s.rst).
   * - DS2
     - Sweeps of 256 codes at 40 samples do not fit CI's hour on 2 cores.
     - high
     - A netlist of dac8s's device count takes 33 s for a 256-code DC sweep and 113 s for a 700 ns transient, so the benches as planned for dac6 add up to about 52 minutes on 2 cores before DRC, LVS and dac6.
     - The linearity samples sweep the 64 unary and 3 binary states and sum the 256 codes, which is exact with held outputs. Transfer keeps the full sweep at the corners, and both steps share one transient.
     - ``tests/test_dac8s_benches.py::test_summed_sample_equals_its_full_sweep`` holds one mismatch sample's summed transfer equal to its full 256-code sweep within 8.7e-7 LSB. The finding's budget was not met. A 256-code sweep takes 123 to 377 s on one core on the schematic. On the extracted block it took 587 s with KLU, which falls back on gmin stepping at nearly every code there, and takes 326 s with ngspice's default solver, which the DC decks now use. Each code costs about 31 Newton iterations of about 10 ms on the 13,694 equations of the 2,548 transistors, and a whole run of the rows' benches took 4,903 s on four cores, about 5.4 CPU hours, and met every row it holds. The self-measurement deck takes its 197 readings as two DC sweeps, 5 min 20 s on the schematic at tt. The benches run under ``signoff/dac8s-benches.toml``, outside CI, and every row stays in ``signoff/pending`` (doc/benches.rst, doc/dac8s.rst).
   * - DS3
     - Row and column lines race at the major carry.
     - medium
     - From code 127 to 128 the lines C1 to C7 fall while R4 rises. A skew between them turns 7 cells (28 LSB) on or off for that time, and 1 LSB ns of glitch allows only 36 ps of skew.
     - Each slot has a latch between its gate and its driver, transparent while CLK is high, and bits 1 and 0 pass through gates and latches of the same kind.
     - The latch dac8s_latch is drawn and signed off with the slots (``signoff run signoff/dac8s.toml``), and the logic test holds every latch output through a change of every input with CLK low. The step bench gives a glitch of 18.4 to 73.6 LSB ns on the extracted block (``signoff sim signoff/dac8s-benches.toml step``), far above the stretch row's 1 LSB ns. It comes from the bias net, not from the race, whose peak is 0.09 LSB on the schematic (doc/dac8s.rst).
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
     - Not built yet. ``.ci/run`` on a fresh clone of commit 5be1e7b took 16 minutes on 2 cores (``taskset -c 0,1``) for the tests, dac6 and dac5.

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
