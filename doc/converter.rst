Converter study
===============

``necma.converter`` recomputes the arithmetic of *Study on high-precision analog-to-digital and digital-to-analog converters using self-correction technique* (M. Hotta), sections 4(1) and 4(2)④, and prints it beside the report's own values. ``necma report`` prints the tables of this page, followed by one row for each printed value with its difference and status, and then, in a table of their own, the rows that no printed value can change. Every figure on this page comes from ``necma report`` run on the committed comparison data.

The printed values are read from the report's text copy by ``python -m necma.report_values`` into ``tests/fixtures/report_values.json``. This file names the report and records a hash of the text. ``necma report`` and the tests read only that file. ``tests/fixtures/README.md`` gives the command that made it.

Searches
--------

The report describes the two binary searches in words and in figures 2 and 3, which the text copy does not contain. The project therefore reconstructs them from the text and from equations 1-1 and 1-3. Both searches convert 10 bits, with V_FS = 1024 LSB. As the report defines it, p(k) is the amount added to or subtracted from the reference on the way into step k. In both searches p(k) = 2^(M - k) LSB, where M is the number of steps.

.. list-table::
   :header-rows: 1

   * - search
     - steps M
     - references of step k
     - next centre R(k+1)
     - first centre R(1)
     - last move p(M+1)
   * - three comparators
     - 9
     - R(k) - p(k), R(k), R(k) + p(k)
     - R(k) + s p(k+1), s = -3, -1, 1 or 3
     - 512 LSB
     - 1/2 LSB
   * - two comparators
     - 10
     - R(k) - p(k+1)/2, R(k) + p(k+1)/2
     - R(k) + s p(k+1), s = -1, 0 or 1
     - 511.5 LSB
     - 1 LSB

The outcome s of each step counts the references that the input reaches, and the output code is R(M+1) - 1/2 LSB. The first references of the three-comparator search are 1/4, 1/2 and 3/4 V_FS, as section 4(1)① sets them. The centres of the two-comparator search are code centres, so its first references are 383.5 and 639.5 LSB (near 3/8 and 5/8 V_FS). With no error, both searches convert every input from 0 to 1024 LSB to its code.

Redundancy
----------

q(k) is the largest settling error that the references of step k can carry while every input still converts to its own code. Equations 1-1 (three comparators) and 1-3 (two comparators) give it in LSB for k < M:

.. code-block:: text

   q(k) = -p(k+1) + 2 + 3 (p(k+2) + ... + p(M))          (1-1)
   q(k) = -p(k+1)/2 + 1.5 + (p(k+2) + ... + p(M))        (1-3)

``necma report`` evaluates both equations with the coefficients of the comparison data, as printed. In both searches p(k+2) + ... + p(M) = p(k+1) - 1 LSB, so q(k) depends on the three coefficients only through two sums (2 p(k+1) - 1 for 1-1 and p(k+1)/2 + 1/2 for 1-3). The coefficients are therefore compared through the q(k) they give and not one by one.

The last step decides the LSB, so it has no redundancy and q(M) = 0.

The simulated search moves every reference of step k by the same error e, converts a fixed grid of inputs and compares each code with the floor of the input. The grid holds 16384 inputs, placed 1/1024 LSB either side of every multiple of 1/8 LSB from 0 to 1024 LSB. The error starts at 1 LSB and is doubled, at most 16 times, until some input converts wrongly. Then 40 bisection steps find the boundary. Both signs of e are run, and the smaller result is kept. Every reference and code edge of both searches lies on a multiple of 1/2 LSB, so the simulated value exceeds q(k) by the grid offset, 0.001 LSB. A simulated q(k) agrees with the equation when the two lie within twice the grid offset (2/1024 LSB). At the last step the report prints no value, so the simulated q(M) is marked checked.

.. list-table:: Three comparators, equation 1-1
   :header-rows: 1

   * - k
     - p(k) (LSB)
     - q(k) (LSB)
     - q(k) / V_FS
     - simulated (LSB)
   * - 1
     - 256
     - 255
     - 0.2490
     - 255.001
   * - 2
     - 128
     - 127
     - 0.1240
     - 127.001
   * - 3
     - 64
     - 63
     - 0.0615
     - 63.001
   * - 4
     - 32
     - 31
     - 0.0303
     - 31.001
   * - 5
     - 16
     - 15
     - 0.0146
     - 15.001
   * - 6
     - 8
     - 7
     - 0.0068
     - 7.001
   * - 7
     - 4
     - 3
     - 0.0029
     - 3.001
   * - 8
     - 2
     - 1
     - 0.0010
     - 1.001
   * - 9
     - 1
     - 0 (last step)
     - 0
     - 0.001

.. list-table:: Two comparators, equation 1-3
   :header-rows: 1

   * - k
     - p(k) (LSB)
     - q(k) (LSB)
     - q(k) / V_FS
     - simulated (LSB)
   * - 1
     - 512
     - 128.5
     - 0.1255
     - 128.501
   * - 2
     - 256
     - 64.5
     - 0.0630
     - 64.501
   * - 3
     - 128
     - 32.5
     - 0.0317
     - 32.501
   * - 4
     - 64
     - 16.5
     - 0.0161
     - 16.501
   * - 5
     - 32
     - 8.5
     - 0.0083
     - 8.501
   * - 6
     - 16
     - 4.5
     - 0.0044
     - 4.501
   * - 7
     - 8
     - 2.5
     - 0.0024
     - 2.501
   * - 8
     - 4
     - 1.5
     - 0.0015
     - 1.501
   * - 9
     - 2
     - 1
     - 0.0010
     - 1.001
   * - 10
     - 1
     - 0 (last step)
     - 0
     - 0.001

Equation 1-2 prints q(2) = V_FS/8 - 1 LSB, which is 127 LSB and agrees with 1-1. Equation 1-4 prints q(2) = V_FS/16 - 1/2 LSB, which is 63.5 LSB. Equation 1-3 and the simulated search both give V_FS/16 + 1/2 LSB (64.5 LSB), so the printed 1-4 is 1 LSB low. The project follows 1-3, and the test of q(2) against 1-4 is kept as a listed miss.

One-comparator search
---------------------

Equation 1-5 prints q(k) = -V_FS/2^k - 2p(k+1) for the non-binary search. Its right side is negative at every step, so it cannot be taken as printed, and the comparison data marks it unreadable. Equation 1-6 reads as printed, q(2) = V_FS/4 - 2p(3), which is 1-5 at k = 2 with the sign of its first term reversed. The text calls 1-6 the value at step 1, although its left side reads q(2). It cannot be evaluated, because the report does not give p(k) of this search, so ``necma report`` lists it as printed only. For the same reason the project does not simulate this search.

Section 4(1)③ gives the steps that the one-comparator search needs for the redundancy of the other two searches, taking 10 bits as the example.

.. list-table::
   :header-rows: 1

   * - count
     - printed
     - computed
     - followed
   * - M_2 = log2(3^M - 1), M = 10
     - about 16
     - 15.85
     - 16
   * - M_3 = 2M
     - 18
     - 20 for M = 10, 18 for M = 9
     - 18

The line for M_3 prints its equation as "M_2 = 2M = 18". With M = 10, as in M_2, 2M is 20. The printed 18 is 2M for M = 9, the step count of the three-comparator search. The expression for M_2 reads the same way, since 3^M counts the outcomes of the two-comparator search over its own 10 steps, and 4^9 = 2^18 counts those of the three-comparator search over its 9. The project follows 18, because table 1 counts 18 steps for this search and its conversion time is built on them.

Settling and conversion time
----------------------------

A current-cell DAC output with time constant tau settles into the redundancy range B of a step of amplitude A when A (1 - exp(-T_s/tau)) = A - B (equation 1-8). This gives T_s = tau ln(A/B), the longest step takes T_L = 2 T_s (equation 1-9), and a conversion of M steps takes T_T = T_L M (equation 1-7). ``necma report`` also solves equation 1-8 by bisection and holds the result to ln(A/B) within 1e-9 tau.

The report does not say which amplitude it took. The project takes A as the largest move of the centre reference into step k (3 p(k) for three comparators and p(k) for two) and B = q(k). The move into step 1 is half of full scale, from a previous code at either end of the range, and B is 1/2 LSB at the last step. The longest step is the one with the largest A/B.

.. list-table::
   :header-rows: 1

   * - search
     - longest step
     - A (LSB)
     - B (LSB)
     - A/B
     - T_L (tau)
     - T_T (tau)
   * - three comparators
     - 8 (step 9 gives the same A/B)
     - 6
     - 1
     - 6.000
     - 3.584
     - 32.3
   * - two comparators
     - 1
     - 511.5
     - 128.5
     - 3.981
     - 2.763
     - 27.6

Table 1
-------

Table 1 of the report compares the three searches for 10 bits. Each printed time implies A/B = exp(T_T / (2 M tau)), given below to three decimals. ``necma report`` rebuilds each printed time from the A/B that it implies. These three rows hold for any printed time, so they are listed apart as restated and are not counted as agreeing.

.. list-table::
   :header-rows: 1

   * - search
     - steps
     - T_T printed (tau)
     - A/B implied
     - A/B of q(k)
     - T_T of q(k) (tau)
     - power ratio
   * - one comparator (non-binary)
     - 18
     - 55.4
     - 4.659
     - not derived
     - not derived
     - 1.52
   * - two comparators
     - 10
     - 35.8
     - 5.989
     - 3.981
     - 27.6
     - 1.04
   * - three comparators
     - 9
     - 27.7
     - 4.659
     - 6.000
     - 32.3
     - 1

The step counts agree with the searches above and with M_3. The one-comparator time is twice the three-comparator time, so the two columns share one longest step (A/B = 4.659) and differ only in their step counts. ``necma report`` compares the one-comparator time with the time rebuilt from the three-comparator column. This is the only comparison that a wrong printed time can fail, and no comparison reaches the two-comparator time. The A/B that q(k) gives does not agree with the printed times, and it would put the two-comparator search ahead of the three-comparator one. The printed times are kept, because the report does not give the amplitude it took, and the project's amplitude is its own choice. The power ratios are compared with the ratio in the text of section 4(1)⑤ (1.52 : 1.04 : 1) and are not derived. The text gives the block powers (comparator 1 mW, SAR 4 mW, DAC 9 mW), but not how each of them scales with the conversion time.

The first row of table 1, the redundancy of step 1, is partly legible in the text copy. Each cell reads as a fraction followed by the factor 1/F_2, which the report does not define. The fractions are 1/4, 1/3 and 1/4 for one, two and three comparators, and the comparison data keeps them beside cells that are marked unreadable, because the factor is garbled.

Read as fractions of V_FS, the cells would mean the following. The three-comparator cell, V_FS/4, is close to q(1) = 255 LSB (0.249 V_FS). The two-comparator cell, V_FS/3, is well above q(1) = 128.5 LSB (0.125 V_FS), and it would give this search more first-step redundancy than the three-comparator search. That contradicts section 4(1)⑤, which finds the three-comparator search best in redundancy. The one-comparator cell, V_FS/4, matches the first term of equation 1-6. ``necma report`` prints q(1) beside each cell and gives this reading in its notes, without a comparison.

Detection limit
---------------

Section 4(2)④ sets the resolution of the chopper error detector by its loop gain.

.. list-table::
   :header-rows: 1

   * - quantity
     - printed
     - computed
   * - loop gain
     - 52 dB, taken as 400
     - 20 log10(400) = 52.04 dB, and 52 dB is 398.1
   * - detection limit 2e-3 / 400
     - 5 ppm
     - 5.000 ppm (5.024 ppm with a gain of 398.1)
   * - current step 500 uA +/- 0.5 uA
     - 0.2%
     - 0.2% from end to end, 0.1% on each side
   * - corrected difference 2e-3 x 500 uA / 400
     - about 2.5 nA
     - 2.500 nA
   * - 2.5 nA / 500 uA
     - 5 ppm
     - 5.000 ppm
   * - 18-bit target
     - about 4 ppm
     - 2^-18 = 3.815 ppm

The 2e-3 of the detection limit is the whole span of the +/- 0.5 uA step, and the simulated 2.5 nA equals that span divided by 400. The 5 ppm limit is 1.31 times the 18-bit step. The 5 ppm found with the current-mirror bench of section 4(2)③ is a circuit simulation of the report and is listed without a computation.

Comparison status
-----------------

Each row takes one of the statuses below. A printed value agrees when the computed value lies within half a unit of its last printed digit, and only where a wrong printed value would change the row. A restated or checked row that fails to meet its own value is marked DIFFERS.

.. list-table::
   :header-rows: 1

   * - status
     - meaning
   * - agrees
     - the computed value meets the printed one
   * - restated
     - the computed value is rebuilt from the printed value itself (the times of table 1 from their own A/B), so the row holds for any printed value
   * - checked
     - two computations of the project meet, and no printed value is involved (the simulated q(M), and equation 1-8 solved against ln(A/B))
   * - explained
     - the two differ by exactly the amount that a stated reason accounts for (equation 1-4 and M_3)
   * - printed kept
     - a value of the project's own is shown beside a printed value that is kept (the times of q(k), and the exact gain of 52 dB)
   * - unreadable
     - the comparison data marks the value unreadable, because it is illegible or cannot be taken as printed
   * - printed only
     - no computation exists for the value
   * - DIFFERS
     - none of the above

``necma report`` exits with 1 when any row differs, and with 2 when the comparison data is missing or garbled. On the committed data it reports the counts below. The rows that agree include the 17 simulated q(k) of steps 1 to M - 1, which are shown in the redundancy tables and not repeated in the comparison table.

.. list-table::
   :header-rows: 1

   * - status
     - rows
   * - agrees
     - 33
   * - explained
     - 2
   * - printed kept
     - 4
   * - unreadable
     - 4
   * - printed only
     - 2
   * - restated
     - 3
   * - checked
     - 4
   * - DIFFERS
     - 0

On one core, ``time taskset -c 2 .venv/bin/necma report`` measured between 2.4 and 3.3 s of wall time in ten runs, at the commit that lands.

``tests/test_converter.py`` checks q(2) of both searches by hand, the simulated search just inside and just past q(k) at two steps of each search, the times of table 1 from the printed ratios and the 5 ppm limit. It also checks the counts above, and that a step count, a power ratio, the one-comparator time, M_2, M_3, equation 1-2, the detection limit or a coefficient of 1-1 or 1-3 changed in a copy of the data makes the comparison fail. Among them, the constant of 1-1 is moved just inside and just past the limit of agreement with the simulated search, in both directions. A table 1 time set to 99.9 or 5.0 tau in a copy leaves its own row restated. Set in the one- or three-comparator column it fails the comparison between those two columns, and set in the two-comparator column it fails nothing.
