Tuning sweeps of the behavioural model
======================================

The behavioural model (lcvco/model.py) solves the tank, the pair's describing function and the
block loads for frequency and amplitude at one bank code and vtune. We use it here for the
sweeps that are too long for CI, and check it against the whole circuit on transistors at a few
points. As in the model bench, every drawn leaf is extracted (capacitance only), with the macro's
lines and the varactor's channel loss from the top cell.

Every figure and table in this note is from ``make sweeps`` on commit bdbbee1, which took
37 minutes on three cores while other runs shared the machine.

What was run
------------

- The bench ``sweeps`` runs at typical, slow_cold and fast_hot. At each corner the model
  solves every code from 000 to 111 at vtune = 0 to vdd in steps of vdd/8, which is 72 points.
  The whole circuit is simulated at codes 000, 011 and 111 with vtune = vdd/4 and 3 vdd/4.
- Kvco is the slope between neighbouring model points of one code, placed at the middle of
  the vtune step.
- The bench ``pushing`` runs at typical with vdd = 1.71 V, 1.8 V and 1.89 V, at code 011. It
  solves the model and simulates the whole circuit with vtune held at 0.9 V, because a loop
  filter holds vtune and not a share of vdd. For comparison it also solves the model with vtune
  at vdd/2.
- Neither bench has a spec row, so ``signoff run`` does not run them. The points are kept in
  build/sweeps/spec/sweeps/CORNER/sweeps.csv and spots.csv, and in
  build/pushing/spec/pushing/typical_vdd_VDD/pushing.csv. The tables below are those that
  ``make sweeps`` writes to build/sweeps/summary.rst.

``make sweeps`` refuses to start, and to draw, while lcvco/, benches/, cells/, layout/ or
signoff/vco.toml has uncommitted changes, because every figure names the commit.

Tuning range
------------

.. list-table:: Model frequency from vtune = 0 to vdd in GHz, range in MHz
   :header-rows: 1

   * - Code
     - typical
     - slow_cold
     - fast_hot
   * - 000
     - 2.452 to 2.588 (136)
     - 2.495 to 2.619 (124)
     - 2.431 to 2.572 (141)
   * - 001
     - 2.413 to 2.543 (130)
     - 2.449 to 2.567 (118)
     - 2.398 to 2.533 (135)
   * - 010
     - 2.376 to 2.499 (124)
     - 2.404 to 2.516 (112)
     - 2.366 to 2.495 (129)
   * - 011
     - 2.341 to 2.459 (118)
     - 2.362 to 2.469 (107)
     - 2.335 to 2.459 (124)
   * - 100
     - 2.306 to 2.419 (113)
     - 2.321 to 2.423 (102)
     - 2.305 to 2.424 (119)
   * - 101
     - 2.274 to 2.382 (108)
     - 2.282 to 2.380 (98)
     - 2.277 to 2.391 (114)
   * - 110
     - 2.242 to 2.346 (104)
     - 2.244 to 2.338 (94)
     - 2.249 to 2.359 (110)
   * - 111
     - 2.212 to 2.312 (100)
     - 2.209 to 2.299 (90)
     - 2.223 to 2.329 (106)

The model covers the required 2.36 GHz to 2.52 GHz at all three corners. Read from the table,
its smallest overlap of adjacent codes is about 70 MHz at typical, 55 MHz at slow_cold and
80 MHz at fast_hot, against 69.9 MHz, 54.7 MHz and 79.8 MHz from the tuning bench on
transistors in the datasheet. The range of one code shrinks with the code, from 136 MHz to
100 MHz at typical, because the bank's capacitance dilutes the varactor's.

.. image:: plots/tuning_curves.png

Each line is one code from the model, and each cross is the whole circuit at that point. The
grey band is the required band. Drawn by ``make sweeps`` on commit bdbbee1.

Tuning gain
-----------

.. list-table:: Model Kvco in MHz/V, with the code and the middle of the vtune step
   :header-rows: 1

   * - Corner
     - Lowest
     - Highest
   * - typical
     - 3 (111, 1.69 V)
     - 144 (000, 0.56 V)
   * - slow_cold
     - 1 (111, 1.52 V)
     - 149 (000, 0.30 V)
   * - fast_hot
     - 7 (111, 1.86 V)
     - 147 (000, 0.87 V)

The peak gain is nearly the same at every corner, but its vtune moves with the tank common
mode, which the model puts near 0.95 V at slow_cold, 1.2 V at typical and 1.45 V at fast_hot.
At typical the gain of code 000 peaks at 144 MHz/V near 0.56 V, below vdd/2, and at slow_cold
at 149 MHz/V near 0.30 V. Above about 1.35 V at typical every code's gain is below 15 MHz/V,
and above 1.2 V at slow_cold below 5 MHz/V, so the top of the vtune range adds little tuning
there. At slow_cold the gain over the bottom step is still 86 MHz/V to 126 MHz/V, and at
fast_hot it is 11 MHz/V to 16 MHz/V.

Inside the tuning window (vtune from 0.3 V to vdd - 0.3 V, steps whose middle lies inside it)
the gain between neighbouring points runs from 10 MHz/V to 144 MHz/V at typical, 2.5 MHz/V to
149 MHz/V at slow_cold and 25 MHz/V to 147 MHz/V at fast_hot, read from the sweep's points.

.. image:: plots/kvco.png

Code 000 is drawn darkest and code 111 lightest. Drawn by ``make sweeps`` on commit bdbbee1.

Spot checks
-----------

.. list-table:: Spot checks
   :header-rows: 1

   * - Corner
     - Code
     - vtune (V)
     - Model (GHz)
     - Transistors (GHz)
     - Error (%)
   * - typical
     - 000
     - 0.450
     - 2.4871
     - 2.4902
     - -0.124
   * - typical
     - 000
     - 1.350
     - 2.5834
     - 2.5869
     - -0.132
   * - typical
     - 011
     - 0.450
     - 2.3697
     - 2.3715
     - -0.076
   * - typical
     - 011
     - 1.350
     - 2.4552
     - 2.4576
     - -0.096
   * - typical
     - 111
     - 0.450
     - 2.2349
     - 2.2355
     - -0.026
   * - typical
     - 111
     - 1.350
     - 2.3088
     - 2.3099
     - -0.048
   * - slow_cold
     - 000
     - 0.405
     - 2.5509
     - 2.5521
     - -0.046
   * - slow_cold
     - 000
     - 1.215
     - 2.6177
     - 2.6204
     - -0.105
   * - slow_cold
     - 011
     - 0.405
     - 2.4099
     - 2.4094
     - +0.025
   * - slow_cold
     - 011
     - 1.215
     - 2.4680
     - 2.4685
     - -0.023
   * - slow_cold
     - 111
     - 0.405
     - 2.2494
     - 2.2479
     - +0.068
   * - slow_cold
     - 111
     - 1.215
     - 2.2981
     - 2.2972
     - +0.040
   * - fast_hot
     - 000
     - 0.495
     - 2.4454
     - 2.4477
     - -0.095
   * - fast_hot
     - 000
     - 1.485
     - 2.5615
     - 2.5638
     - -0.090
   * - fast_hot
     - 011
     - 0.495
     - 2.3470
     - 2.3489
     - -0.079
   * - fast_hot
     - 011
     - 1.485
     - 2.4499
     - 2.4518
     - -0.079
   * - fast_hot
     - 111
     - 0.495
     - 2.2322
     - 2.2335
     - -0.059
   * - fast_hot
     - 111
     - 1.485
     - 2.3208
     - 2.3222
     - -0.059

The error is the model over the transistors, less one. The worst is -0.132% at typical, code
000 and vtune = 3 vdd/4, inside the 1% of the model_agreement row. The model reads low at most
spots, and furthest low at code 000, where the bank adds least capacitance.

Supply pushing
--------------

.. list-table:: Code 011 at typical, frequency in GHz
   :header-rows: 1

   * - vdd (V)
     - Model, vtune = 0.9 V
     - Model, vtune = vdd/2
     - Transistors, vtune = 0.9 V
     - Error (%)
   * - 1.71
     - 2.4357
     - 2.4312
     - 2.4376
     - -0.079
   * - 1.8
     - 2.4266
     - 2.4266
     - 2.4287
     - -0.086
   * - 1.89
     - 2.4167
     - 2.4220
     - 2.4189
     - -0.093
   * - Pushing (MHz/V)
     - -105.8
     - -50.6
     - -103.9
     -

Pushing is the least-squares slope over the three supplies. With vtune held at 0.9 V the
frequency falls by about 105 MHz/V of supply, and the model is within 2 MHz/V of the
transistors. With vtune at vdd/2 the varactor takes half of each supply step, and at 0.9 V its
gain of about 100 MHz/V takes back about half of the pushing.
