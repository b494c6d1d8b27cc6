Corner crossings
================

The sign-off corners pair slow devices with the low supply, the cold end and high passives, and
fast devices with the high supply, the hot end and low passives. The specification's ranges
(1.62 V to 1.98 V, -40 C to 85 C, tt, ss and ff, resistors and capacitors low or high) also
allow the crossings below. We ran each block's shortest bench, the bank bench for its rail row,
and the function, start-up and tuning benches once at each of them, outside CI, before the
corners are closed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot_lowvdd
     - ff
     - 1.62 V
     - 85 C
     - low
   * - slow_cold_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - fast_hot_rchigh
     - ff
     - 1.98 V
     - 85 C
     - high

slow_cold is a sign-off corner of signoff/vco.toml. The figures below were taken with the other
three in benches/crossings.toml, on the schematics of the first cut. The two passive crossings
have since become sign-off corners of signoff/vco.toml (see "What followed").

Run
---

Every figure below is from one ``signoff sim CONFIG BENCH --corner CORNER`` on commit fd3f1cb,
with CONFIG signoff/vco.toml for slow_cold and benches/crossings.toml for the other corners.
The loop gain is the range over the 40 mismatch samples that the loop_gain row asks for, which
``signoff sim`` draws with its fixed seeds at whatever corner it is given.

Results
-------

Every row holds at every crossing. A limit in brackets names a row that the specification
judges at fewer corners, and the figure is given against it for comparison only.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure
     - slow_cold
     - fast_hot_lowvdd
     - slow_cold_rclow
     - fast_hot_rchigh
     - Limit (row)
   * - pair
     - pair
     - c_diff_ff
     - 155.8
     - 189.1
     - 155.8
     - 201.8
     -
   * - pair
     - pair
     - g_diff_us
     - -184.1
     - -575.7
     - -184.1
     - -816.3
     -
   * - pair
     - loopgain
     - loop_gain, 40 samples
     - 3.07 to 3.33
     - 5.19 to 5.40
     - 3.50 to 3.78
     - 4.82 to 5.01
     - at least 2 (loop_gain, at slow_cold)
   * - tail
     - function
     - tail_headroom_mv
     - 172
     - 395
     - 155
     - 741
     -
   * - tail
     - function
     - iref_ua
     - 97.9
     - 98.3
     - 97.9
     - 99.5
     -
   * - oscillator
     - function
     - f_mid_ghz
     - 2.437
     - 2.465
     - 2.535
     - 2.359
     - (2.36 to 2.52, function_typical, at typical)
   * - oscillator
     - function
     - clock_swing_pct
     - 106.3
     - 101.8
     - 106.0
     - 101.7
     - at least 90 (function_corners)
   * - oscillator
     - function
     - duty_pct
     - 51.9
     - 51.5
     - 52.1
     - 50.0
     -
   * - oscillator
     - function
     - tank_swing_vpp
     - 2.61
     - 2.22
     - 2.68
     - 2.23
     -
   * - oscillator
     - function
     - total_ma
     - 0.74
     - 0.86
     - 0.74
     - 1.03
     -
   * - oscillator
     - startup
     - startup_ns
     - 16.4
     - 12.5
     - 14.6
     - 12.9
     - at most 50 (startup)
   * - bank
     - bank_cap
     - step_ff
     - 17.42
     - 12.29
     - 12.11
     - 17.64
     -
   * - bank
     - bank_cap
     - c000_ff
     - 100.4
     - 76.3
     - 77.8
     - 98.6
     -
   * - bank
     - bank_cap
     - c111_ff
     - 222.4
     - 162.3
     - 162.5
     - 222.1
     -
   * - bank
     - bank_cap
     - q111
     - 42.3
     - 45.4
     - 58.2
     - 36.9
     -
   * - bank
     - bank
     - switch_excursion_mv
     - -84.7
     - -106.8
     - -140.8
     - -61.0
     - (at most 100, bank_switch_swing, at fast_hot)
   * - varactor
     - varactor
     - span_ff
     - 32.6
     - 33.9
     - 32.6
     - 35.9
     -
   * - varactor
     - varactor
     - c_vt0_ff
     - 48.8
     - 50.6
     - 48.8
     - 52.2
     -
   * - varactor
     - varactor
     - c_vtvdd_ff
     - 16.2
     - 16.7
     - 16.2
     - 16.3
     -
   * - buffer
     - bufferstart
     - bias_settle_ns
     - 21.5
     - 7.3
     - 14.4
     - 4.8
     - at most 50 (buffer_start)
   * - whole circuit
     - tuning
     - f_low_ghz
     - 2.231
     - 2.293
     - 2.350
     - 2.175
     - at most 2.36 (tuning_low)
   * - whole circuit
     - tuning
     - f_high_ghz
     - 2.577
     - 2.596
     - 2.648
     - 2.531
     - at least 2.52 (tuning_high)
   * - whole circuit
     - tuning
     - overlap_mhz
     - 34.5
     - 55.3
     - 50.4
     - 41.4
     - at least 0 (tuning_overlap)
   * - whole circuit
     - tuning
     - swing_vpp
     - 2.43
     - 2.13
     - 2.57
     - 2.10
     - at least 0.6 (swing)
   * - whole circuit
     - tuning
     - idd_ma
     - 0.75
     - 0.87
     - 0.75
     - 1.05
     - (at most 4, current, at typical)
   * - whole circuit
     - tuning
     - margin below 2.36 GHz (MHz)
     - 128.7
     - 66.8
     - 10.4
     - 184.8
     -
   * - whole circuit
     - tuning
     - margin above 2.52 GHz (MHz)
     - 57.1
     - 76.1
     - 127.9
     - 11.4
     -

Tuning band
-----------

The passives against the transistors set both band edges. Slow devices with low MIM
capacitance leave 10.4 MHz between the lowest frequency and 2.36 GHz, and fast devices with high
MIM capacitance leave 11.4 MHz above 2.52 GHz. Every other edge has at least 57 MHz.
The smallest overlap of adjacent codes is 34.5 MHz, at slow_cold.

These are the edges of finding C2 in the design review, which had the resistors at the other
extreme, because the macro contains no kit resistor. The pair and varactor
figures are identical at slow_cold and slow_cold_rclow for the same reason. The drawn bank and
its wiring must hold both margins of about 10 MHz.

Notes
-----

- At code 011 and vtune = vdd/2 the frequency moves from 2.359 GHz to 2.535 GHz over the
  crossings. function_typical judges it at typical only, and the tuning rows show that the
  band is covered at every crossing. ``signoff sim`` still prints function_typical as missed
  at slow_cold_rclow and fast_hot_rchigh, because ``--corner`` judges every row at the corner
  given.
- Fast devices at 1.62 V keep 395 mV of tail headroom and a loop gain above 5, so the low
  supply is not a hazard with fast devices.
- The buffer and powerdown benches were not run at the crossings, and typical was not run
  again. Fast devices at -40 C, slow devices at 85 C and slow devices at 1.98 V were not run.

What followed
-------------

- The two band edges had about 10 MHz of margin, and the drawn core was going to add fixed
  capacitance. The varactor grew from nine to twelve fingers a side (see "Band edges near
  10 MHz at the passive crossings" in the design notes).
- slow_cold_rclow and fast_hot_rchigh are now corners of signoff/vco.toml, so every row that is
  not bound to fewer corners, the tuning rows among them, is judged there in CI. That makes
  five sign-off corners. fast_hot_lowvdd stays in benches/crossings.toml, because no row missed
  there.
- On the extracted core, ``signoff run signoff/vco.toml`` on commit c003ca3 gives 2.3113 GHz
  lowest at slow_cold_rclow and 2.5562 GHz highest at fast_hot_rchigh (48.7 MHz and 36.2 MHz of
  margin), with at least 59.0 MHz of overlap at every corner. Every other row holds at both
  crossings (see the README).
