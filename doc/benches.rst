Benches
=======

The benches are ngspice decks in benches/ that ``signoff run signoff/dac6.toml`` runs on the extracted netlist of dac6, at every corner of the limits file and at every vout of a row's conditions. signoff supplies the models, the temperature, {vdd} and the mismatch seed. A post script of necma.measure reads what each run wrote into its folder and prints the figures.

Transfer and linearity
----------------------

Both decks hold IOUT and IOUTB at {vout}, draw 1 uA out of IBIAS with an ideal sink, hold REF low, and sweep the code from 0 to 63 in one DC sweep. Behavioural sources turn the code into the data inputs (bit k of the code drives Dk to {vdd}), so every code is one point of the sweep. The current into IOUT at each code is written to transfer.txt or linearity.txt.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - definition
   * - fs_ua
     - transfer
     - current into IOUT at code 63
   * - dnl_lsb
     - transfer, linearity
     - largest \|(I(c) - I(c - 1)) / LSB - 1\| over codes 1 to 63, with LSB = (I(63) - I(0)) / 63
   * - inl_lsb
     - transfer, linearity
     - largest \|(I(c) - I(0)) / LSB - c\| over all codes
   * - dnl_pass, inl_pass
     - linearity
     - 1 where dnl_lsb or inl_lsb is within the window given on the post line, else 0

The linearity bench's post line names $SIGNOFF_DNL_LIMIT and $SIGNOFF_INL_LIMIT, so that signoff knows the deck uses the rows' windows. Each run also leaves codes.csv with the DNL and INL of every code, which ``necma plot-linearity`` draws for every sample of a run into build/plots. A missing, empty or garbled data file, a code missing from the sweep, or a transfer that does not rise makes the post script exit with an error, which fails the run.

The figures of the last run are in doc/datasheet.rst, written by ``necma datasheet`` from the run's folder.

Step
----

The step bench loads each output with {rload} parallel {cload} to VSS, draws 1 uA out of IBIAS and drives the data inputs from piecewise-linear sources whose edges take 1 ns, so the block's own drivers make the switch gates. Before the transients, four operating points give the output voltage into the load at codes 0, 31, 32 and 63, and the LSB is (V(63) - V(0)) / 63. Two transients follow, from code 0 to 32 and from code 31 to 32 (the major carry), each with the data edge at 20 ns.

A source named mark rises from 0 to 1 with the data edge and from 1 to 2 at {tsettle} after the edge starts, and the transient runs to 20 ns past that instant, so {tsettle} is used in circuit lines and the post script reads the instant from the waveform. The post script (``necma.measure step``) takes the time origin at the middle of the data edge.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - half_error_lsb, carry_error_lsb
     - \|v(IOUT) - V(32)\| / LSB at the instant that mark gives, for the step from 0 and from 31
   * - half_settle_ns, carry_settle_ns
     - time from the middle of the data edge until v(IOUT) stays within 0.5 LSB of V(32); the run's length where it never does
   * - glitch_peak_lsb, glitch_lsb_ns
     - largest \|v(IOUT) - r(t)\| / LSB and its integral over the run, for the major carry, where r(t) = V(31) + (V(32) - V(31)) (1 - exp(-t / (rload cload))) is a single-pole step of the same size from the middle of the edge

Compliance
----------

The compliance bench is a command (``necma.compliance``) that reads the extracted netlist of the block and picks its current sources by their terminals: gate on IBIAS, one diffusion on VDD and the other on neither VDD nor IBIAS. This leaves out the bias diode, any capacitor on the bias net and every dummy. Magic orders source and drain by position, so either diffusion may be the one on VDD, and the margin of each source is taken from node voltages as \|v(VDD) - v(other diffusion)\| - \|vdsat\|. The bench fails unless it finds exactly 2^N sources (64 for dac6).

It runs one operating point at the corner, supply and vout of the row, with every data input and REF high, both outputs held at vout and 1 uA drawn out of IBIAS, and prints margin_mv, the least margin over the sources. In the same ngspice run, alter then moves the outputs and REF for two more operating points, so that the kit's models are expanded once, and the run takes the start-up and options of signoff/spice.toml as signoff's own benches do (ngspice start-up, below). It also takes the full scale as the specification defines it, with REF low so that the reference cell flows into IOUTB, at 0.3 V and 1.2 V, and prints fs_change_lsb, the fall of the current into IOUT from the one to the other in LSB of the full scale at 0.3 V over 2^N - 1, because a positive margin near the top of the range does not mean a flat current. With REF high, as at the margin's operating point, IOUT carries 2^N units (63.669 uA against 62.674 uA with REF low on the dac6 schematic at tt and 0.3 V), and an LSB taken from it would come out 2^N / (2^N - 1) of one.

Self-measurement
----------------

The self-measurement bench performs the sequence of the report on self-correcting converters (section 4(2), item 1) on one mismatch sample of the extracted block. Every cell keeps flowing into IOUT or IOUTB, so the bits above the one under test are held low, on IOUTB, in both readings of that bit. For each bit k, with both outputs loaded by {rload} to VSS, the first reading has bit k on IOUT and the bits below it with the reference cell on IOUTB, and the second reading swaps the two groups. Then {rload} is replaced by a hold at {vout}, and each group is measured alone on IOUT, with a reading of no group for the offset of the off switches. A source of 0 or 1 per group, set with alter, drives the data inputs, so the sample's mismatch is kept through every operating point.

The post script (``necma.measure selfcal``) reads the currents from readings.txt.

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - dI_E(k)
     - ((I_IOUT - I_IOUTB) of the first reading - (I_IOUT - I_IOUTB) of the second) / 2, in which the bits above k cancel
   * - recovered error of bit k
     - B(k) - 2^k I_ref from the recursion B(k) = B(0) + ... + B(k - 1) + I_ref + dI_E(k), which is dI_E(k) plus the recovered errors of the bits below k
   * - direct error of bit k
     - (I(bit k alone) - I(none)) - 2^k (I(reference alone) - I(none)), outputs held at vout
   * - LSB
     - the sum of the direct bit currents over 2^N - 1
   * - recovery_error_lsb
     - the largest \|recovered - direct\| over the bits, in LSB

The bench prints recovery_error_lsb and the recovered and direct error of every bit (recovered_bK_lsb, direct_bK_lsb). ``tests/faults/selfcal_no_reference.patch`` drops the reference cell from the recursion, and ``tests/test_selfcal.py`` shows the figure passing on a committed sample's readings and failing under the patch.

ngspice start-up
----------------

signoff starts every ngspice run with a .spiceinit of its own, which sets one thread, the number of digits and ngspice's HSPICE compatibility for the kit (``set ngbehavior=hsa``). Every block's configuration includes ``signoff/spice.toml``, whose [spice] table adds ``set ngbehavior=spe`` after signoff's lines, so that it replaces hsa, and puts ``klu pivrel=0.5`` on the deck's .option line, so that every run uses KLU, ngspice's sparse solver for large circuits, at a relative pivot threshold of 0.5. The DC decks (transfer, linearity, selfcal) add ``.option reltol=1e-5`` themselves, and the step decks keep the default reltol of 1e-3.

What the modes change was read in ngspice's source (the frontend's compatibility flags, the DC sweep and the expression parser). Under hsa, a .dc sweep solves every point as a new operating point from junction initialisation, so each point costs as many Newton iterations as the first; under spe each point starts from the solution of the one before, as ngspice does without a compatibility mode. Both hsa and spe turn on the reading of W as the width of all fingers for devices with nf (wnflag), which the kit's models assume, and the pruning of the model bins that no instance uses, without which the set-up of the dac8s schematic took 184 s instead of 20 s. hsa alone also evaluates the power operator with a negative base in HSPICE's way and turns on numparam's HSPICE reading of parameter lines; the kit's model files use the operator only in comments, and the mismatch samples that signoff draws came out the same under both modes (below), so the drawing of mismatch is not changed.

A warm-started point is converged only to reltol. At the default of 1e-3, in a 256-code transfer of the extracted dac8s at ss_hot and vout 0.3 V, one code settled 2.7 nA off the solution of signoff's own start-up, a DNL of 0.0027 LSB where the figure of the hsa sweep is near 1e-7 LSB. With reltol 1e-5 every current of that sweep lies within 2.2e-13 A of signoff's own (9e-10 of full scale), and reltol 1e-6 moved nothing further. The transients keep reltol 1e-3, because the step run of dac8s at tt under spe with KLU took 48.8 s with it and 82.6 s with reltol 1e-5.

KLU at ngspice's default pivot threshold (pivrel 1e-3) is not robust on the extracted dac8s. Under hsa it falls back on gmin stepping at every point of a DC sweep. Under spe with reltol 1e-5 it still fell back on gmin stepping 1 to 9 times in each of the 79 linearity runs (68 points each) that finished in a run of ``signoff/dac8s-mc.toml`` with it, which was stopped, and in sample 40 at vout 0.3 V the first point failed gmin and source stepping and had not finished after 27 minutes. With pivrel 0.5 the same deck of sample 40 took 2,457 Newton iterations, with dynamic gmin stepping at two points, and 35 s of analysis, against 1,933 iterations and 78 s with ngspice's default solver under spe and 4,043 iterations under hsa, and its currents lay within 1e-16 A of the hsa sweep; the default solver under spe wrote the same currents as hsa to the last digit. The selfcal deck of sample 7 took 289 s with KLU at pivrel 0.5 and 631 s with the default solver, and its 327 readings lay within 1e-11 A of each other (these runs shared a loaded machine, so the times compare only with each other). The default solver's time would put the self-measurement's 40 samples at about seven CPU hours.

``tests/test_bench_setting.py`` holds the two start-ups equal in CI. It runs ``signoff sim --schematic`` of a sweep of dac6's 64 codes and of dac8s's 16 unary states (the first 16 of the linearity deck), once with signoff's own start-up and once with the project's, at tt, at ss_hot and for two mismatch samples, and holds every current equal within 1e-6 of full scale. It runs dac6's step and compliance benches at tt under both, the compliance command under hsa with the default solver through its --spice option, and holds the settling errors, the glitch's peak and fs_change_lsb equal within 6.3e-5 LSB (1e-6 of full scale) and the margin within 0.1 mV; the settling times and the glitch's integral are not compared. A missing run folder, a garbled data file, a figure missing from what signoff sim printed and a sample missing from a run each fail.

dac8s
-----

The decks of dac8s are benches/dac8s_transfer.sp, dac8s_linearity.sp, dac8s_step.sp and dac8s_selfcal.sp, written by ``python -m necma.benches designs/dac8s.toml benches`` with their default conditions taken unscaled from signoff/dac8s.limits.toml. They carry the block's name because they stand beside dac6's decks, which the same command leaves as they are.

The transfer and linearity decks hold both outputs at vout, hold CLK high, so that every latch is transparent, and make the code from two sources, code = 4 unary + binary. Each sweeps the 64 unary states with the binary bits low into unary.txt, then the four binary states with every unary cell off into binary.txt. The post script (``necma.measure transfer`` or ``linearity`` with ``--binary binary.txt``) adds them into every code, I(4u + k) = U(u) + B(k) - B(0), which is exact while both outputs are held, because each cell's current then flows alone. The decoder is still driven through every unary state, so a unary cell that the decoder leaves off, or turns on early, shows in the sum. The transfer figures are those of dac6 over 256 codes; the linearity bench prints unit_sigma_pct beside its window figures, sigma(I)/I of one unit source from the 63 unary steps of the sample, each of four units, times sqrt(4).

``tests/test_dac8s_benches.py::test_summed_sweeps_equal_the_full_sweep`` runs the summed deck and a sweep of all 256 codes on the schematic, at tt with one mismatch sample and at ss_hot without mismatch, under the project's start-up, and holds every code of the sum equal to the sweep within 1e-5 LSB. The sum can differ from the sweep only by what the held outputs let through: a current that depends on the state of another cell, through the bias net or the supply, which the ideal sources of the bench hold, and the convergence of each point (ngspice start-up, above). At ss_hot without mismatch on the schematic the two differed by 9.5e-7 LSB at most (3.7e-9 of full scale), in the run that chose the tolerance of the test.

The step deck runs each step in its own transient, as dac6's deck does, first the half-scale step from 0 to 128 and then the major carry from 127 to 128. Before each run alterparam sets the first code and reset makes ngspice solve the operating point at that code, so each step starts settled, whatever the step before it left on the bias net. In each run CLK falls 6 ns before the release, and the data inputs change 2 ns later while it is low. The rising edge of CLK at the release lets every latch take its new state at once. A run ends 10 ns after tsettle.

.. list-table::
   :header-rows: 1

   * - instant
     - time
   * - start of the window
     - 10 ns
   * - CLK falls
     - 14 ns
   * - data change
     - 16 ns
   * - release (CLK rises)
     - 20 ns
   * - end of the run
     - tsettle + 30 ns

The mark is -1 from the start of the run to the start of the window, rises to 0 there, to 1 with the release and to 2 at tsettle after it. The post script (``necma.measure step --design designs/dac8s.toml``) reads half.txt and carry.txt. While the mark is -1 nothing in the bench moves, and the output must stay within 0.001 LSB of the level of the first code in levels.txt. A run that strays further is refused with the step's name and its distance from that level, and the bench fails, because a residual of an earlier state would otherwise be read as the step's error. The band is a few times ngspice's vntol of 1 uV at an LSB of 3.7 mV, and an offset inside it moves an error figure by at most 0.001 LSB and the glitch figure by at most 0.22 LSB ns over a window of 220 ns. From the start of the window each run is measured as dac6's step, with the time origin at the middle of the release, so the glitch figure of the major carry includes what CLK and the data couple into IOUT while CLK is low.

The deck was run once on the extracted block of the layout of commit 91a69f9, before the change of the bias wiring (doc/dac8s.rst, bias net and drain coupling), at tt and at ff_hot with ``signoff sim signoff/dac8s.toml step --corner CORNER -j 2`` on four shared cores (``taskset -c 4-7``). The one-transient deck of that commit, which released the major carry 40 ns after the step back to 127, was run the same way, and its waveforms were measured with necma.measure of that commit. The half-scale step is the same in both. In the one-transient deck the output still sat 0.08 LSB above V(127) at tt 15 ns before the major carry's release, and that residual was read as the carry's error and glitch. Every run of the new deck started within 3e-9 LSB of its level in levels.txt. At tt the glitch's peak of 1.86 LSB falls 2 ns after the data change, while CLK is low.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, one transient
     - tt
     - ff_hot, one transient
     - ff_hot
   * - half_error_lsb
     - 0.0755
     - 0.0755
     - 0.351
     - 0.351
   * - carry_error_lsb
     - 0.0647
     - 1.05e-5
     - 0.305
     - 1.68e-5
   * - carry_error_lsb at tsettle 50 ns
     - 0.0778
     - 4.80e-5
     - 0.361
     - 3.07e-5
   * - glitch_lsb_ns
     - 20.6
     - 7.83
     - 73.6
     - 7.71
   * - glitch_peak_lsb
     - 1.80
     - 1.86
     - 1.48
     - 1.82

A run at tsettle 200 ns took 109 s at tt and 111 s at ff_hot, against 145 s for the one-transient deck at tt, each beside its run at tsettle 50 ns on a machine shared with other work, so the times compare only roughly.

The compliance bench is dac6's command with designs/dac8s.toml, and finds 256 current sources. In the schematic the sources sit inside the cluster cells, so necma.compliance expands every subcircuit that the block places and names a device by its path (XC32.XU3.XM1) and an inner net by the path of its cell.

The self-measurement deck compares each unary cell with bits 1 and 0 and the reference cell together, 4 units against 4, and bits 1 and 0 as dac6's deck does. For unary cell j the first reading puts cells 1 to j on IOUT and the group on IOUTB, and the second puts cells 1 to j - 1 and the group on IOUT and cell j on IOUTB. The cells below j add the same current to IOUT in both readings, and the cells above j the same to IOUTB, so both cancel from the correction, as the bits above k do in dac6. Both outputs are loaded by rload. The direct readings follow with the outputs held at vout, cells 1 to j on IOUT for every j, so that cell j's own current is the step from j - 1 to j. All 197 readings are points of two DC sweeps of one index, which selects the code and REF of each through two table sources, so that every reading starts from the solution of the one before. On the schematic at tt this takes 5 min 20 s, against about 14 min for one operating point a reading as dac6's deck takes them. The post script (``necma.measure selfcal --design designs/dac8s.toml``) recovers bits 0 and 1 as in dac6, then each unary cell as the group's current plus its correction, and prints recovery_error_lsb over the 63 cells and 2 bits with every cell's recovered and direct error.

``signoff/dac8s.toml``, which CI runs, lists the transfer, step and compliance benches, so that full_scale, dnl_corners, inl_corners, settling_half, settling_carry, saturation and the stretch rows of those benches are judged on the extracted block at every corner. Beside them it lists the short Monte Carlo of the project's own, the linearity and selfcal decks under the bench names linearity_short and selfcal_short, so that signoff does not run the locked 40-sample rows in CI:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - samples
   * - dnl_short, inl_short
     - dnl_lsb, inl_lsb at tt, vout 1.2 V
     - 0.5 LSB, the specification's window
     - 4
   * - unit_sigma_short
     - unit_sigma_pct at tt, vout 1.2 V
     - 1.756 %, sigma_limit_pct of the design record
     - 4
   * - self_measurement_short
     - recovery_error_lsb at tt, vout 0.75 V, rload 3.7 kOhm
     - 0.05 LSB, the specification's
     - 2
   * - dnl_decoder
     - dnl_lsb of the transfer bench at tt, vout 1.2 V
     - 0.5 LSB
     - none

signoff runs mismatch samples only in twos or more, so the selfcal deck runs at two seeds, not one. The window rows alone do not catch a unit of a quarter of the area: the sizing's model of the segmented array (``necma.sizing.SegmentedLinearity``, 200,000 samples) gives a sample within both windows with a probability of 0.99995 at the design's sigma of 1.33% at tt and 0.883 at twice that, so four samples would all pass under such a fault with a probability of 0.61. unit_sigma_short catches it in every sample, because its estimate from 63 cells has a spread of about 9% of its value (1 / sqrt(2 x 62)), and 2.66% lies 3.8 of those spreads above the row's 1.756%. Four seeds are kept because four extracted linearity runs cost 4 x 43 s on one core (the median of the runs below) and a healthy block fails one of the window rows at one of them with a probability of 2e-4. The fault unit_quarter_area (``tests/faults/unit_quarter_area.patch``) draws every unit at 0.5 / 2.5 um in place of 1.0 / 5.0 um, and must fail unit_sigma_short. decoder_stuck must fail dnl_decoder, which holds dnl_corners' window at tt alone, so that the fault costs one transfer run and not fourteen.

The locked Monte Carlo rows, dnl_yield, inl_yield and self_measurement (with the stretch row inl_3sigma printed beside them), run whole in ``signoff/dac8s-mc.toml`` (``make signoff-dac8s-mc``), outside CI: the linearity deck at 40 samples at each vout and the selfcal deck at 40 samples, on the extracted block at tt.

Cost of sign-off
----------------

Each figure below names its run. The per-run figures come from ``studies/bench_cost.py``, which reruns one deck of a signoff run's folder on one core with ngspice's rusage before and after the analyses, once under signoff's own start-up (hsa, the default solver) and once under the project's (spe, KLU at pivrel 0.5), and compares the data files that both write. They were taken from the runs of commit 91a69f9 (dac6 and dac5 from ``signoff run`` on two cores, dac8s from ``signoff run signoff/dac8s.toml`` on two cores), each deck at tt, on a machine shared with other runs, so the times compare within a row and only roughly between rows. The set-up is the reading of the models and the expansion of the netlist, and an operating point is the analysis time of the transfer deck over its points.

.. list-table::
   :header-rows: 1

   * - block
     - set-up a run (s), signoff's, project's
     - an operating point, signoff's, project's
     - step transient at tsettle 200 ns (s), signoff's, project's
     - largest difference of the data files
   * - dac6
     - 1.0, 0.8
     - 9 ms, 6 ms (64 codes)
     - 6.6, 6.3
     - 1.5e-13 A in the transfer
   * - dac5
     - 0.7, 0.5
     - 6 ms, 3 ms (32 codes)
     - 4.1, 3.2
     - 1.6e-12 A in the transfer
   * - dac8s, extracted
     - 17.8, 9.7
     - 3.99 s, 0.59 s (68 states)
     - 317, 172
     - 1e-14 A in the transfer

The dac8s transient of 317 s is signoff's own start-up with the default solver. The step deck of dac8s already set KLU before this change, and with it the same transient took 112.7 s under hsa and 115.5 s under the project's start-up (two runs side by side on two cores of the same machine), so the change of setting leaves the transients where they were and takes its gain from the DC sweeps.

The wall times of whole runs on two cores (``taskset -c 0,1`` or ``2,3``, each on the same shared machine) are these:

.. list-table::
   :header-rows: 1

   * - block
     - runs of the benches
     - before (commit f63afe2)
     - after
   * - dac6
     - 190, and 80 under msb_missized
     - 397 s (spec 308 s, faults 89 s)
     - 351 s at commit 91a69f9 (spec 236 s, faults 115 s)
   * - dac5
     - 190
     - spec 158 s
     - 157 s at commit 91a69f9 (spec 157 s)
   * - dac8s
     - 76 (14 transfer, 14 step, 42 compliance, 4 linearity_short, 2 selfcal_short), 1 under decoder_stuck and 4 under unit_quarter_area
     - not in CI; the benches ran outside CI in 4,903 s of spec runs on four cores
     - 1,824 s on the inputs of commit f9ec899 (spec 1,656 s, faults 167 s), with two other signoff runs of dac8s on the same machine; 57 minutes 30 s of CPU time

dac6 and dac5 gain little, because their netlists expand in about a second and most of their runs are single operating points, which hsa and spe solve alike. The gain is in dac8s's DC sweeps: a transfer run of 68 states costs about 50 s in place of about 290 s.

The locked Monte Carlo rows of dac8s call for 80 linearity runs (40 samples at each vout) and 40 selfcal runs on the extracted block. In the run of ``signoff run signoff/dac8s-mc.toml -j 3`` on the inputs of commit f9ec899 (three cores of a shared machine), a linearity run took 32 to 54 s (median 41 s) and a selfcal run 155 to 287 s (median 204 s), 3,287 s and 8,337 s in all. The run took 65 minutes 57 s of wall time and 194 minutes 9 s of CPU time. Two cores for 60 minutes give CI 120 CPU minutes, and the run of ``signoff/dac8s.toml`` alone takes 57 minutes 30 s of them, the dac6 and dac5 runs 11 minutes and the unit tests about 18. The locked rows would add 194 CPU minutes, about 97 minutes of wall time on two cores, so they run outside CI and stay in ``signoff/pending`` with that run's figures.
