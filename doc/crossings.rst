Crossings
=========

The four sign-off corners pair slow transistors with slow passives at the low supply
and fast transistors with fast passives at the high supply. The specification's ranges
also allow the crossings below, where a block can fail in a way that none of the four
corners shows. Each block's shortest bench runs once at every crossing, outside CI, by
``make -j5 crossings``. The corners are defined in ``benches/crossings.toml``, which
includes the sign-off configuration, so the benches, models, options and rows are the
sign-off's own.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - supply
     - temperature
     - resistors, capacitors
   * - ``ss_cold_high``
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ``ff_hot_low``
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ``ff_cold``
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ``ss_hot_bcs``
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ``ff_hot_wcs``
     - ff
     - 1.32 V
     - 85 C
     - wcs

Results
-------

Run by ``make -j7 crossings`` on 2026-12-23 on the schematic netlists (estimated wire
loads), with the bias resistor ``RN`` at 39u (see the next section). Every bench ran to
its end at every crossing, and every row that the benches print was met.

.. list-table::
   :header-rows: 1

   * - bench, figure
     - ss_cold_high
     - ff_hot_low
     - ff_cold
     - ss_hot_bcs
     - ff_hot_wcs
   * - hold, pole error (%)
     - 0.384
     - 0.607
     - 0.388
     - 0.676
     - 0.513
   * - hold2, stage-2 pole error (%)
     - 0.525
     - 0.783
     - 0.525
     - 0.885
     - 0.742
   * - gain, ota1 loaded gain (dB)
     - 62.51
     - 57.43
     - 62.99
     - 56.87
     - 55.80
   * - stability, differential margin (deg)
     - 72.5
     - 69.7
     - 68.1
     - 72.3
     - 71.7
   * - stability, common-mode margin (deg)
     - 86.3
     - 88.9
     - 86.9
     - 89.3
     - 87.3
   * - stage_cm_startup, cm error at ready (mV)
     - 6.6
     - 6.2
     - 9.7
     - 7.4
     - 5.0
   * - ota1_open, gain (dB)
     - 62.6
     - 58.4
     - 62.9
     - 57.4
     - 59.6
   * - ota2_open, gain (dB)
     - 62.0
     - 58.0
     - 62.3
     - 56.9
     - 59.5
   * - comparator_decision, 50 uV decision (ns)
     - 1.70
     - 0.81
     - 0.67
     - 1.63
     - 0.66
   * - comparator_decision, register after decision (ns)
     - 15.1
     - 19.6
     - 12.3
     - 26.8
     - 15.4
   * - clockgen_phases, smallest non-overlap gap (ns)
     - 4.54
     - 4.80
     - 3.24
     - 7.19
     - 4.05
   * - powerctl_sequence, power-down current (nA)
     - 0.11
     - 11.6
     - 1.06
     - 0.40
     - 14.5
   * - outputs, setup or hold margin (ns)
     - 481
     - 477
     - 485
     - 468
     - 482
   * - outputs, pattern errors
     - 0
     - 0
     - 0
     - 0
     - 0

In ``bias_op`` the bias block drew 8.4 to 9.1 uA and the OTA it biases 39.6 to 50.7 uA.
The smallest non-overlap gap, 3.24 ns at ``ff_cold``, is the clock generator's lowest
figure anywhere, against the 3 ns that the architecture asks for. The thinnest margins
are the loaded gain of ota1 at ``ff_hot_wcs`` (0.8 dB) and the stage-2 pole error at
``ss_hot_bcs`` (0.11 %), which the bias resistor trades against each other.

First-stage gain at wcs resistors
---------------------------------

With ``RN`` at 42u the loaded gain of ota1 missed the specification's 55 dB at
``ff_hot_wcs``, with 54.42 dB. A split of the passive corner (``gain`` at ff, 1.32 V,
85 C) put the loss on the resistors alone: 54.40 dB with wcs resistors and bcs
capacitors, 57.29 dB with bcs resistors and wcs capacitors. The NMOS cascode bias
``vbnc`` is a diode in series with ``RN``, so a high sheet resistance raises it and
lifts the lowest output level at which the NMOS cascodes stay saturated. A shorter
``RN`` starves the stage-2 sinks at ``ss_hot_bcs`` instead (1.050 % stage-2 pole error
at 36u). At 39u both crossings meet their limits. The design-failure note "Gain of ota1
at wcs resistors" has the measurements.
