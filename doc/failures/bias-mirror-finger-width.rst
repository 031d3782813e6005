Bias mirror ratio at ss_cold
============================

What failed
-----------

In the first ``ota1_open`` runs the amplifier drew 25 uA at ss_cold, 32 uA at tt
and 38 uA at ff_hot against 36 uA by design, and the output common mode was 43 mV
low at ss_cold. The NMOS mirror leg that feeds the ``vbp`` diode carried 1.43 uA
where its 4u/10u width ratio to the input diode asked for 2 uA.

Cause
-----

The input diode, the mirror legs, the ``vbp`` diode and the OTA current sources
had different finger widths (10 um, 4 um, 8 um and 12 um). The edge conduction of
these devices does not scale with width, so in weak inversion the ratio of two
devices of different finger width moves with the corner. The sink replica for
``vbcm`` had the same fault, so the CMFB had to make up the difference.

Fix
---

Every matched set now uses one finger size and sets its ratio by the finger
count: 2u/8u for the NMOS input mirror, 4u/1u for every PMOS source on ``vbp``,
8u/8u and 8u/2u for the sinks and their replica, 8u/8u and 4u/1u for the
cascodes and their bias diodes. The run that showed the failure was
``ota1_open`` at ss_cold with the sign-off models, schematic netlist.
