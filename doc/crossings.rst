Crossings
=========

The sign-off corners pair the slow process with cold and the fast process with hot. Each
block's shortest bench was run once more, outside CI, at the crossings of the specification's
ranges (`make crossings`, configuration `design/crossings.toml`, schematic netlists, 2026-12-23).
These runs used `reltol=1e-4`, as the whole circuit's sign-off does.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - fast_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_passives_fast
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_passives_slow
     - ff
     - 1.32 V
     - 85 C
     - wcs

The rows are the specification's limits where a bench carries one and the block budgets
elsewhere. A clock generator that works has its decode and relay sequence exact and a positive
non-overlap, so those rows ask for that and for 3 ns of non-overlap.

Results
-------

Every row was met at every crossing. The whole-circuit gain record on the first drawn core had
missed its DC gain at one crossing, below, and met it once the core was re-routed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Where
     - Range over the five crossings
   * - startup
     - start-up to 5% of the final current
     - 20 us
     - 1.02 us
     - fast_cold
     - 0.83 to 1.02 us
   * - stability
     - OTA1 phase margin, worst of its three phase and load cases
     - 60 deg
     - 77.2 deg
     - fast_cold
     - 77.2 to 86.6 deg
   * - stability
     - OTA2 phase margin
     - 60 deg
     - 83.8 deg
     - fast_low
     - 83.8 to 89.7 deg
   * - stability
     - common-mode loop phase margin
     - 50 deg
     - 75.5 deg
     - slow_hot
     - 75.5 to 77.5 deg
   * - clkgen
     - non-overlap, falling and rising clock edge
     - 3 ns
     - 4.95 and 4.90 ns
     - fast_cold
     - 4.90 to 13.9 ns
   * - clkgen
     - decode in filtering and test, relay sequence through reset, hold, reversal and three
       decisions
     - exact
     - exact
     - every crossing
     - exact
   * - comparator
     - trim LSB referred to V1
     - 0.55 mV
     - 0.50 mV
     - fast_cold
     - 0.49 to 0.50 mV
   * - comparator
     - trim range referred to V1
     - 11 mV
     - 15.2 mV
     - slow_hot
     - 15.2 to 15.5 mV

Gain of the drawn core
----------------------

The whole-circuit gain record of that time (140 us) was run at the five crossings with the
first drawn core extracted (capacitance only) and the other blocks as schematics (`signoff sim
design/crossings.toml gain`, 890 to 980 CPU-s a crossing with eight runs sharing the cores).

.. list-table::
   :header-rows: 1

   * - Crossing
     - DC gain
     - Gain at 20 kHz relative to DC
   * - slow_hot
     - -0.045 dB
     - -2.965 dB
   * - fast_cold
     - +0.047 dB
     - -3.047 dB
   * - fast_low
     - +0.039 dB
     - -3.065 dB
   * - slow_passives_fast
     - -0.088 dB
     - -2.909 dB
   * - fast_passives_slow
     - +0.103 dB
     - -3.113 dB

The gain at 20 kHz was met at every crossing (-3.35 to -2.65 dB). The DC gain missed the
specification's +-0.1 dB at fast_passives_slow, from a differential charge error of that core's
asymmetric routing (Design failures, under Layout). The core was then routed with mirrored
halves, and the same command on the re-routed core (its step control with the breakpoints over
the first 12 ns of each edge, 944 to 1000 CPU-s a crossing with five runs on the machine) gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - DC gain
     - Gain at 20 kHz relative to DC
   * - slow_hot
     - -0.007 dB
     - -2.994 dB
   * - fast_cold
     - +0.000 dB
     - -2.990 dB
   * - fast_low
     - -0.018 dB
     - -2.996 dB
   * - slow_passives_fast
     - -0.005 dB
     - -2.981 dB
   * - fast_passives_slow
     - -0.012 dB
     - -2.991 dB

Both rows are met at every crossing, and OTA1's output moves in p2 by 0.30 to 0.80% of its step.

Notes
-----

- The clock generator's non-overlap at fast_cold (4.9 ns) is under the 10 ns that the plan
  budgets at slow. That budget is for the slow corner, where the switches are slowest, and the
  sign-off slow corner gives 11.7 ns.
