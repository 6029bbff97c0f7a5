Switching order
===============

The unary cells of dac8s are placed as an 8 x 8 grid of clusters, and the number of each place in the table below is the step at which that cell switches on. Place 64 holds bits 1 and 0 and the reference cell. The order was found by the project's own search (``necma.order``). Under the linear and quadratic gradients of *DA converter linearity improvement with layout technique using magic square* (M. Higashino, H. Kobayashi), section 3, it has the least INL of the orders compared: the regular order, a random walk and the paper's concentric and symmetric magic squares.

.. table:: Switching order of dac8s, row 1 at the top

   ===  ===  ===  ===  ===  ===  ===  ===
   48   58   29   54   20   11   56   38
   63   22   34   13   18   31   44   9
   4    6    51   40   36   32   2    7
   27   46   50   1    42   61   16   25
   15   17   45   62   26   28   64   23
   39   37   60   12   53   5    52   41
   8    43   33   19   57   21   59   47
   24   55   10   30   3    14   35   49
   ===  ===  ===  ===  ===  ===  ===  ===

Every figure on this page comes from ``necma order --spice`` (the same as ``python -m necma.order --spice``) run on the committed fixture at the commit that lands. Pinned to one core (``taskset -c 3``), the command took 8.7 to 12.7 s in nine runs. It prints the tables of this page and writes the order above to ``build/order/switching_order.toml`` for the design record of dac8s. It also draws the largest INL against the angle of the linear gradient for every order, in ``build/order/inl_angle_8x8.png`` and ``build/order/inl_angle_16x16.png``. It exits with 1 when the project's order is worse than another order at some angle or under the quadratic gradient, and with 2 when the fixture is missing or garbled.

Gradient models
---------------

Each cell carries the current I (1 + d e), where e is the model's error at the cell's centre and d its amplitude. Positions x and y are in cell pitches from the middle of the grid, x along a row towards higher columns and y towards row 1.

.. list-table::
   :header-rows: 1

   * - model
     - paper
     - error before scaling
   * - linear
     - equation 3
     - cos(theta) x + sin(theta) y, theta from 0 to 180 degrees in 5 degree steps
   * - quadratic
     - equation 4
     - x^2 + y^2 - a0, with a0 the mean over the grid
   * - combined
     - equation 5
     - the two above added, at peaks of 1 and 0.5 (linear larger) or 0.5 and 1 (quadratic larger)

Each model is scaled so that its largest error over the grid is 1, as section 5.2 does for the linear gradient. The errors have zero mean, so the endpoint line has the ideal slope, and the endpoint INL after k cells is exactly d times the sum of the first k errors at any amplitude. INL is therefore given in units of the peak cell error. With a peak error of 1% of the unit current, a figure of 0.714 is 0.00714 cell, and because a cell of dac8s is four units, 0.029 LSB of dac8s. Each figure is the largest \|INL\| over the codes. For the linear model it is taken at every angle, and the tables give the worst angle and the two angles of the paper's figures 14 and 16 (30 and 60 degrees). A gradient turned by 180 degrees changes the sign of every error, so the sweep stops at 180 degrees.

The paper does not give the ratio of the two gradients in figures 19 and 21, so the project takes 2 to 1 either way and also gives the combined figure at other ratios below.

Orders
------

.. list-table::
   :header-rows: 1

   * - order
     - 8 x 8 (dac8s)
     - 16 x 16 (section 5.1)
   * - regular
     - row by row from the top left, as in figure 2 of the paper
     - the same over 16 x 16
   * - random walk
     - a random permutation drawn with numpy's ``default_rng(1)``
     - the same over 256 cells
   * - concentric
     - figure 11 of section 4.2
     - four squares of figure 11
   * - symmetric
     - figure 12 of section 4.2
     - four squares of figure 12
   * - own
     - the project's search
     - four squares of the 8 x 8 own order

The paper treats the random walk as a kind of random order (section 3) and does not give its own. The study therefore also draws 1000 random orders (``default_rng(2)``) and gives the share of them for which each finding holds.

The fully unary 8-bit scheme of section 5.1 takes four squares, A1 and A2 of the square itself and B1 and B2 of the square turned 90 degrees to the left. Step 4(k - 1) + 1 to 4k switch number k of A1, A2, B1 and B2 in that order. The sense of the turn is the one of figure 8, where the 3 x 3 square (1) turned to the left gives (2), and the tests hold the turn to that figure. The places of the four squares are drawn in figure 13, which is not in the text. The project places A1 at the top left, B1 at the top right, B2 at the bottom left and A2 at the bottom right, so that the two squares of each kind stand diagonally opposite. Every finding on the 16 x 16 case is also judged on all 24 placements.

The search anneals over swaps of two steps from a random order. It runs a fixed 40,000 steps with ``default_rng(1)``, and the temperature falls linearly from 0.02 to 0. Its score is the 16-norm of every INL value at all 37 angles of the linear model and of the quadratic model at a weight of 0.5, a smooth stand-in for the largest value. The search gives the same order on every run. The own order of the 16 x 16 case is built from the 8 x 8 one and is not searched for on its own.

Results
-------

.. list-table:: 8 x 8, the unary array of dac8s
   :header-rows: 1

   * - order
     - linear, worst angle
     - linear, 30 deg
     - linear, 60 deg
     - quadratic
     - combined, linear larger
     - combined, quadratic larger
   * - regular
     - 18.286 at 90 deg
     - 6.693
     - 11.593
     - 4.857
     - 18.786
     - 12.000
   * - random walk
     - 4.000 at 90 deg
     - 2.265
     - 2.878
     - 3.571
     - 3.571
     - 4.214
   * - concentric
     - 1.714 at 0 deg
     - 1.105
     - 1.181
     - 6.000
     - 4.143
     - 6.143
   * - symmetric
     - 1.000 at every angle
     - 1.000
     - 1.000
     - 4.857
     - 3.429
     - 5.357
   * - own
     - 0.714 at 0 deg
     - 0.571
     - 0.610
     - 1.429
     - 1.214
     - 1.643
   * - random orders, median (5% to 95%)
     - 4.79 (3.14 to 7.43)
     - 2.88 (1.74 to 4.97)
     - 2.88 (1.78 to 5.17)
     - 2.86 (1.71 to 4.71)
     - 5.36 (3.64 to 7.93)
     - 4.36 (2.86 to 6.43)

.. list-table:: 16 x 16, the fully unary scheme of section 5.1
   :header-rows: 1

   * - order
     - linear, worst angle
     - linear, 30 deg
     - linear, 60 deg
     - quadratic
     - combined, linear larger
     - combined, quadratic larger
   * - regular
     - 68.267 at 90 deg
     - 24.987
     - 43.279
     - 15.743
     - 69.833
     - 42.690
   * - random walk
     - 12.200 at 90 deg
     - 9.902
     - 9.831
     - 5.714
     - 14.029
     - 10.848
   * - concentric
     - 2.600 at 0 deg
     - 2.258
     - 2.008
     - 5.371
     - 4.786
     - 5.852
   * - symmetric
     - 2.067 at 0 deg
     - 1.377
     - 1.556
     - 4.400
     - 3.914
     - 5.233
   * - own
     - 1.533 at 0 deg
     - 1.143
     - 1.120
     - 1.743
     - 1.900
     - 2.176
   * - random orders, median (5% to 95%)
     - 9.33 (6.20 to 14.27)
     - 5.65 (3.56 to 9.68)
     - 5.78 (3.52 to 9.64)
     - 5.00 (3.00 to 8.00)
     - 10.32 (7.12 to 15.25)
     - 7.89 (5.41 to 11.83)

On the 8 x 8 grid the own order is below every other order at every one of the 37 angles (at most 0.714 against the symmetric square's 1.000) and under the quadratic gradient (1.429 against the random walk's 3.571). It therefore meets the requirement of the study with margin, and it is also the lowest under both combined models and on the 16 x 16 case. The drawn random walk of 64 cells lies near the middle of the random orders. The one of 256 cells is worse than most under the linear gradient, so the share of draws is the better guide there.

Reproduction of the paper
-------------------------

The paper's INL plots (figures 14 to 21) are not in its text copy, so no curve is compared point by point. The findings of sections 5.2 and 6 are compared instead. The results of section 5.2 are those of the four-square scheme of section 5.1, so the 16 x 16 case is the paper's own, and the 8 x 8 case is the one of dac8s. Figures are the worst angle and, for the linear and combined models, 30 and 60 degrees. A finding holds at a point where the better order's figure is lower by more than 1e-9, so a tie does not count. A finding agrees when it holds at every point and, where the random walk takes part, in at least 90% of the draws. It disagrees when it holds at no point and, where the random walk takes part, in at most 10% of the draws. Every other finding depends on the draw, or on the angle where no random walk takes part.

The draws column gives the share of the 1000 random orders for which the finding holds at each of the points. The next column gives the share for which it holds at every one of the 37 angles, for the linear and combined models. Shares are printed to 0.1%, and finer where a share short of 100% or above 0% would otherwise round to it. On 16 x 16 every placement of figure 13 is judged as well, at every angle of the sweep or under the quadratic gradient alone, and the placements column counts the placements at which the finding holds at every angle, at some angles only and at none. A finding that agrees (or disagrees) but holds at some angles only at some placements is given as agreeing (or disagreeing) at the other placements and depending on the angle at these. A finding that agrees but holds at no angle at some placement, or disagrees but holds at every angle at some placement, depends on the placement. Draws are given only where the random walk takes part and placements only on 16 x 16 (n/a elsewhere).

.. list-table:: Findings of sections 5.2 and 6
   :header-rows: 1

   * - finding
     - section
     - case
     - figures (better / worse)
     - draws
     - draws, every angle
     - placements (every / some / no angle)
     - status
   * - linear: concentric beats random walk
     - 5.2
     - 8 x 8
     - worst angle 1.71 / 4.00, 30 deg 1.10 / 2.27, 60 deg 1.18 / 2.88
     - 100.0%, 100.0%, 99.9%
     - 98.5%
     - n/a
     - agrees
   * - linear: concentric beats random walk
     - 5.2
     - 16 x 16
     - worst angle 2.60 / 12.20, 30 deg 2.26 / 9.90, 60 deg 2.01 / 9.83
     - 100.0%, 99.9%, 100.0%
     - 99.9%
     - 24 / 0 / 0
     - agrees
   * - quadratic: random walk beats concentric
     - 5.2
     - 8 x 8
     - worst angle 3.57 / 6.00
     - 99.3%
     - n/a
     - n/a
     - agrees
   * - quadratic: random walk beats concentric
     - 5.2
     - 16 x 16
     - worst angle 5.71 / 5.37
     - 58.9%
     - n/a
     - 14 / 0 / 10
     - depends on the draw
   * - combined, linear larger: concentric beats random walk
     - 5.2
     - 8 x 8
     - worst angle 4.14 / 3.57, 30 deg 3.61 / 2.75, 60 deg 3.68 / 2.87
     - 82.0%, 37.3%, 35.3%
     - 1.1%
     - n/a
     - depends on the draw
   * - combined, linear larger: concentric beats random walk
     - 5.2
     - 16 x 16
     - worst angle 4.79 / 14.03, 30 deg 3.17 / 12.44, 60 deg 3.67 / 12.34
     - 100.0%, 98.9%, 95.5%
     - 64.9%
     - 24 / 0 / 0
     - agrees
   * - combined, quadratic larger: random walk beats concentric
     - 5.2
     - 8 x 8
     - worst angle 4.21 / 6.14, 30 deg 3.90 / 6.00, 60 deg 3.82 / 6.00
     - 92.2%, 98.6%, 98.9%
     - 91.5%
     - n/a
     - agrees
   * - combined, quadratic larger: random walk beats concentric
     - 5.2
     - 16 x 16
     - worst angle 10.85 / 5.85, 30 deg 10.51 / 5.45, 60 deg 10.45 / 5.43
     - 10.6%, 42.2%, 42.8%
     - 7.8%
     - 0 / 24 / 0
     - depends on the draw
   * - quadratic: symmetric beats concentric
     - 6
     - 8 x 8
     - worst angle 4.86 / 6.00
     - n/a
     - n/a
     - n/a
     - agrees
   * - quadratic: symmetric beats concentric
     - 6
     - 16 x 16
     - worst angle 4.40 / 5.37
     - n/a
     - n/a
     - 24 / 0 / 0
     - agrees
   * - linear: concentric beats symmetric
     - 6
     - 8 x 8
     - worst angle 1.71 / 1.00, 30 deg 1.10 / 1.00, 60 deg 1.18 / 1.00
     - n/a
     - n/a
     - n/a
     - disagrees
   * - linear: concentric beats symmetric
     - 6
     - 16 x 16
     - worst angle 2.60 / 2.07, 30 deg 2.26 / 1.38, 60 deg 2.01 / 1.56
     - n/a
     - n/a
     - 0 / 8 / 16
     - disagrees at 16 of 24 placements, depends on the angle at 8
   * - quadratic: random walk beats symmetric
     - 6
     - 8 x 8
     - worst angle 3.57 / 4.86
     - 95.9%
     - n/a
     - n/a
     - agrees
   * - quadratic: random walk beats symmetric
     - 6
     - 16 x 16
     - worst angle 5.71 / 4.40
     - 34.3%
     - n/a
     - 0 / 0 / 24
     - depends on the draw

The last sentence of section 6 says that the symmetric square does not yet reduce the error below the random walk, and names no model. The project reads it under the quadratic gradient, where section 6 claims the symmetric square's gain.

The linear finding of section 5.2 holds on both grids at every angle for the drawn walk, and on 16 x 16 at every placement, but not for every draw. On 8 x 8 it holds at every angle for 98.5% of the draws, and 15 of the 1000 draws tie with the concentric square or beat it at one angle or more. On 16 x 16 it holds at every angle for 99.9% of the draws.

Under the quadratic gradient the concentric scheme of 16 x 16 (5.37) is close to the median of random orders (5.00). Seen from one quadrant, the paraboloid over the whole grid is a paraboloid of the quadrant plus a linear gradient towards the grid's corner, and the concentric square cancels that linear part well. Whether a random walk beats the scheme is then a matter of the walk drawn (58.9% of draws) and of the placement (14 of 24 with the walk drawn). On 8 x 8 the finding holds for 99.3% of draws. The same reasoning applies to the last finding of section 6, which holds for 95.9% of draws on 8 x 8 and 34.3% on 16 x 16.

The combined findings depend on the ratio of the two gradients, which the paper does not give. The tables below give the worst INL over the angles at several ratios of the quadratic peak to the linear one. On 8 x 8 the concentric square beats the drawn random walk only at a ratio of 0.25, and at 0.5 it does so for 82.0% of draws at the worst angle. On 16 x 16 the linear error of a random order grows with the grid, and the drawn walk stays behind the concentric scheme up to a ratio of 4. With the quadratic gradient alone, the random walk is ahead for 58.9% of draws.

.. list-table:: 8 x 8, combined model, worst INL over the angles
   :header-rows: 1

   * - quadratic / linear peak
     - concentric
     - random walk
     - symmetric
     - own
   * - 0.25
     - 2.79
     - 3.25
     - 2.21
     - 0.89
   * - 0.5
     - 4.14
     - 3.57
     - 3.43
     - 1.21
   * - 1
     - 6.86
     - 5.14
     - 5.86
     - 1.86
   * - 2
     - 12.29
     - 8.43
     - 10.71
     - 3.29
   * - 4
     - 24.00
     - 15.00
     - 20.43
     - 6.14

.. list-table:: 16 x 16, combined model, worst INL over the angles
   :header-rows: 1

   * - quadratic / linear peak
     - concentric
     - random walk
     - symmetric
     - own
   * - 0.25
     - 3.69
     - 13.11
     - 2.86
     - 1.65
   * - 0.5
     - 4.79
     - 14.03
     - 3.91
     - 1.90
   * - 1
     - 6.97
     - 15.98
     - 6.07
     - 2.61
   * - 2
     - 11.70
     - 21.70
     - 10.47
     - 4.35
   * - 4
     - 21.69
     - 33.12
     - 19.27
     - 7.84

The symmetric square cuts the quadratic error of the concentric one by 19% on 8 x 8 and 18% on 16 x 16, and it is lower at every placement. Section 6 calls the cut large, which these figures do not bear out.

Section 6 finds the concentric square better under the linear gradient. On 8 x 8 the project finds the symmetric square better at every angle. In the symmetric square, every four cells that switch one after another (numbers 4m + 1 to 4m + 4) have their centroid at the middle of the grid. Under any linear gradient its INL therefore returns to zero after every fourth cell, and its largest value is 1.000 at every angle. Eight of the sixteen groups of the concentric square are off the middle. The scaling of the linear gradient is common to both orders at each angle, so no normalisation can turn the ranking.

On 16 x 16 the finding disagrees at 16 of the 24 placements and depends on the angle at the other 8. Every run of 16 steps takes one group of four from each square, so the symmetric scheme returns to zero after every 16th cell at every placement, and within a run the placement of the squares sets the INL. At the project's placement and at 15 others the concentric scheme is lower at no angle. At the 8 placements where the two A squares stand in the left column or in the bottom row, the concentric scheme is lower at some angles between 30 and 65 degrees, as the table below gives.

.. list-table:: 16 x 16, placements at which the concentric scheme is lower than the symmetric one at some angles
   :header-rows: 1

   * - top left
     - top right
     - bottom left
     - bottom right
     - angles at which it is lower (concentric / symmetric)
   * - A1
     - B1
     - A2
     - B2
     - 30 deg 1.700 / 1.779, 35 deg 1.600 / 1.718, 40 deg 1.600 / 1.658
   * - A1
     - B2
     - A2
     - B1
     - 30 deg 1.700 / 1.779, 35 deg 1.600 / 1.718, 40 deg 1.600 / 1.658
   * - A2
     - B1
     - A1
     - B2
     - 30 deg 1.700 / 1.779, 35 deg 1.600 / 1.718, 40 deg 1.600 / 1.658
   * - A2
     - B2
     - A1
     - B1
     - 30 deg 1.700 / 1.779, 35 deg 1.600 / 1.718, 40 deg 1.600 / 1.658, 55 deg 1.600 / 1.627, 60 deg 1.601 / 1.676, 65 deg 1.697 / 1.727
   * - B1
     - B2
     - A1
     - A2
     - 30 deg 1.650 / 1.676, 35 deg 1.600 / 1.627, 50 deg 1.600 / 1.658, 55 deg 1.600 / 1.718, 60 deg 1.700 / 1.779
   * - B1
     - B2
     - A2
     - A1
     - 50 deg 1.600 / 1.658, 55 deg 1.600 / 1.718, 60 deg 1.700 / 1.779
   * - B2
     - B1
     - A1
     - A2
     - 50 deg 1.600 / 1.658, 55 deg 1.600 / 1.718, 60 deg 1.700 / 1.779
   * - B2
     - B1
     - A2
     - A1
     - 50 deg 1.600 / 1.658, 55 deg 1.600 / 1.718, 60 deg 1.700 / 1.779

The paper prints no figure for the symmetric square, so the difference cannot be traced further.

Check against ngspice
---------------------

The current errors that the study assumes were compared with one operating point of a row of eight unit sources of dac6's size (``designs/dac6.toml``, W/L 1.005 / 3.5 um) at tt and 27 C. Each source is mirrored from a bias diode of the same size, which takes 1 uA, and its drain is held at 0.9 V. A threshold gradient along the row raises \|Vt\| from -3 mV at unit 1 to +3 mV at unit 8. The kit's ``sky130_fd_pr__pfet_01v8`` subcircuit sets ``delvto`` inside itself from its corner parameters and takes no such parameter, so each shift is applied as a voltage source in series with the gate, which lowers vsg as a rise of \|Vt\| would. The study's model of the row is e = -(gm/ID) dVt, with gm/ID = 5.91 /V from the design record.

.. list-table:: Row of eight unit sources, tt, 27 C
   :header-rows: 1

   * - unit
     - \|Vt\| shift (mV)
     - current (uA)
     - error, ngspice (%)
     - error, model (%)
   * - 1
     - -3.000
     - 1.01517
     - +1.781
     - +1.773
   * - 2
     - -2.143
     - 1.01007
     - +1.270
     - +1.266
   * - 3
     - -1.286
     - 1.00498
     - +0.759
     - +0.760
   * - 4
     - -0.429
     - 0.99991
     - +0.250
     - +0.253
   * - 5
     - +0.429
     - 0.99484
     - -0.257
     - -0.253
   * - 6
     - +1.286
     - 0.98979
     - -0.763
     - -0.760
   * - 7
     - +2.143
     - 0.98476
     - -1.268
     - -1.266
   * - 8
     - +3.000
     - 0.97973
     - -1.772
     - -1.773

The simulated errors are those of each current against the mean of the row. They agree with the model within 0.008 percentage points, which is 0.5% of the peak error, and the largest \|INL\| of the row in the regular order is 0.0406 LSB from ngspice against 0.0405 LSB from the model. ``tests/test_order.py`` runs the same operating point and holds every error within a tenth of the peak error, which a factor of 2 in the gradient or a gradient in the wrong direction would break.

Tests
-----

``tests/test_order.py`` checks the regular order of a 2 x 2 grid under a gradient along a row and along a column against INL worked by hand, and the model's INL against the endpoint INL of the cell currents. It holds the worst angle with the largest INL placed first and last in the sweep, and the project's order as a permutation of 1 to 64 that is the same on every run and no worse than any other order at any angle or under the quadratic gradient. A case just past the best other order, first at one angle and then under the quadratic gradient, is reported as a shortfall naming that order. The tests hold both squares of the fixture as magic (every row, column and diagonal sums to 260), the concentric square with its sums kept when the outer one or two rings are removed, and the symmetric square with every pair of cells about the middle summing to 65. A copy of the fixture with a repeated number, with a row that does not sum to 260, or with an unreadable cell is refused with a message that names the square, its figure and the fault. The tests read only the committed fixture.

The judging of findings is held on made-up sweeps. A placement at which the better order is lower by only half the 1e-9 margin at the first or the last angle counts as holding at some angles only, and one at which it is lower by twice the margin as holding at every angle. The same margin is tried on a draw that misses at one angle, with the random walk as the better and as the worse order. Shares of 0.985, 0.999 and 0.9999 print as 98.5%, 99.9% and 99.99%, and a share above 1, below 0, not a number or too small to print is refused. On the study itself the tests hold the shares of draws and the eight placements of the table above, with their angles and the figures at A1 top left, B1 top right, A2 bottom left and B2 bottom right.

The fixture ``tests/fixtures/magic_square_values.json`` is generated by ``python -m necma.paper_values`` from the paper's text copy, and ``tests/fixtures/README.md`` gives the command.

Not covered
-----------

The study takes the 64 places as 64 equal cells, as the paper does. The transfer of dac8s, in which place 64 carries bits 1 and 0, and random mismatch between cells are not part of it.
