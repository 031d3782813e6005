Comparator hysteresis at ss_cold and high supply
================================================

What failed
-----------

``comparator_decision`` was run at the ss_cold models with the supply raised to
1.32 V, a crossing outside the four corners. Inputs of +1 mV and -1 mV were
resolved, but +50 uV after a -1 mV decision gave 0 and the measures of
``t_decide_50uv_ns`` found no edge. The comparator kept its last decision, a
hysteresis of more than 50 uV. The four corners passed.

Cause
-----

At the start of each evaluation ``op`` and ``on`` fall together by about one
PMOS threshold before the latch regenerates. At -40 C and 1.32 V that common-mode
drop reached the trip point of the two buffer inverters, so both buffers and the
SR latch behind them switched while the latch was still near balance. Their
kickback depends on the state held in the SR latch. With the buffers disconnected
the latch resolved 50 uV correctly, and three buffers in series did not help.

Fix
---

The buffer inverters have a low trip point (PMOS 1.5 um, NMOS 0.15 um), so they
switch only once one output has fallen well below the common-mode level. The
same crossing then resolves both 50 uV inputs in about 1.4 ns. The run that
showed the failure was ``comparator_decision`` at ss_cold with ``--at
vdd=1.32`` in ``build/signoff/digital/crossing_comparator``, schematic netlist.
