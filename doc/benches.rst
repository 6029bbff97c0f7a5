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

It runs one operating point at the corner, supply and vout of the row, with every data input and REF high, both outputs held at vout and 1 uA drawn out of IBIAS, and prints margin_mv, the least margin over the sources. It also takes the full scale as the specification defines it, with REF low so that the reference cell flows into IOUTB, at 0.3 V and 1.2 V, and prints fs_change_lsb, the fall of the current into IOUT from the one to the other in LSB of the full scale at 0.3 V over 2^N - 1, because a positive margin near the top of the range does not mean a flat current. With REF high, as at the margin's operating point, IOUT carries 2^N units (63.669 uA against 62.674 uA with REF low on the dac6 schematic at tt and 0.3 V), and an LSB taken from it would come out 2^N / (2^N - 1) of one.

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

dac8s
-----

The decks of dac8s are benches/dac8s_transfer.sp, dac8s_linearity.sp, dac8s_step.sp and dac8s_selfcal.sp, written by ``python -m necma.benches designs/dac8s.toml benches`` with their default conditions taken unscaled from signoff/dac8s.limits.toml. They carry the block's name because they stand beside dac6's decks, which the same command leaves as they are. The step deck selects ngspice's KLU solver, which runs the transient of a netlist of this size in about two thirds of the time of the default solver. The DC decks keep the default solver. With KLU and the capacitors of the extracted block, Newton did not converge from the previous code's solution at any of the first 32 codes of a transfer sweep, not in 2,000 iterations either, and every code fell back on gmin stepping (run at tt, vout 0.3 V, with pivrel 0.1, 0.5 and 0.9 and with rshunt 1e12 alike). The default solver converges at 31 iterations a code over the same 32 codes, and without gmin stepping on most codes.

The transfer deck is dac6's with CLK held high, so that every latch is transparent, and the code swept from 0 to 255. Its figures are those of dac6 over 256 codes.

The linearity deck holds both outputs and CLK as the transfer deck does, and makes the code from two sources, code = 4 unary + binary. It sweeps the 64 unary states with the binary bits low into unary.txt, then the four binary states with every unary cell off into binary.txt. The post script (``necma.measure linearity unary.txt --binary binary.txt``) adds them into every code, I(4u + k) = U(u) + B(k) - B(0), which is exact while both outputs are held, because each cell's current then flows alone. The decoder is still driven through every unary state. tests/test_dac8s_benches.py holds the sum of one mismatch sample of the schematic equal to the same sample's sweep of all 256 codes within 1e-3 LSB.

The step deck runs both steps in one transient. The code steps from 0 to 128 at the first release, back to 127 at the second and to 128 at the third, which is the major carry. Before each release CLK falls, and the data inputs change 2 ns later while it is low. The rising edge of CLK at the release lets every latch take its new state at once.

.. list-table::
   :header-rows: 1

   * - instant
     - time
   * - first release
     - 20 ns
   * - second release
     - tsettle + 30 ns
   * - third release (major carry)
     - tsettle + 70 ns
   * - end of the run
     - 2 tsettle + 80 ns

The mark rises to 1 with the first release and to 2 at tsettle after it, and to 3 from 2 ns later. It rises to 4 at 10 ns before the third release, to 5 with it and to 6 at tsettle after it. The post script (``necma.measure step steps.txt``) cuts the run into the half-scale window, up to the mark's rise through 2.5, and the major carry's window, from its rise through 3.5, and measures each window as dac6's step. The glitch figure of the major carry therefore includes what CLK and the data couple into IOUT while CLK is low.

The compliance bench is dac6's command with designs/dac8s.toml, and finds 256 current sources. In the schematic the sources sit inside the cluster cells, so necma.compliance expands every subcircuit that the block places and names a device by its path (XC32.XU3.XM1) and an inner net by the path of its cell.

The self-measurement deck compares each unary cell with bits 1 and 0 and the reference cell together, 4 units against 4, and bits 1 and 0 as dac6's deck does. For unary cell j the first reading puts cells 1 to j on IOUT and the group on IOUTB, and the second puts cells 1 to j - 1 and the group on IOUT and cell j on IOUTB. The cells below j add the same current to IOUT in both readings, and the cells above j the same to IOUTB, so both cancel from the correction, as the bits above k do in dac6. Both outputs are loaded by rload. The direct readings follow with the outputs held at vout, cells 1 to j on IOUT for every j, so that cell j's own current is the step from j - 1 to j. All 197 readings are points of two DC sweeps of one index, which selects the code and REF of each through two table sources, so that every reading starts from the solution of the one before. On the schematic at tt this takes 5 min 20 s, against about 14 min for one operating point a reading as dac6's deck takes them. The post script (``necma.measure selfcal --design designs/dac8s.toml``) recovers bits 0 and 1 as in dac6, then each unary cell as the group's current plus its correction, and prints recovery_error_lsb over the 63 cells and 2 bits with every cell's recovered and direct error.

The decks run under ``signoff/dac8s-benches.toml`` (``make signoff-dac8s-benches``), outside CI, and not under ``signoff/dac8s.toml``, because they do not fit CI's hour. A 256-code DC sweep of the schematic takes 123 to 377 s on one core over the corners, and 587 s on the extracted block at tt, where Newton falls back to gmin stepping at 223 of the 256 points. The whole set of runs that the rows call for (14 transfer, 80 linearity, 14 step and 42 compliance runs, and the transfer runs again under the fault decoder_stuck) comes to about 230 CPU minutes on the schematic, against the 33 s sweep that the design review (DS2) assumed. KLU takes a third off each sweep of the schematic, but on the extracted block it fails as described above, and the default solver brings the extracted sweep at tt from 587 s to 326 s. A larger iteration limit, no gmin stepping and a Gray-code order of the codes, in which one data input changes at each step, left the sweep within 20% of its time.
