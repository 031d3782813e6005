Comparator offset from a reset device on the latch
==================================================

What failed
-----------

A first way to keep the strongarm latch from resolving the tie of both stages at reset
added one NMOS, gated by ``reset``, beside the ``inn`` input device, so every evaluation
during reset went to y = 0. After reset, ``y`` read 1 for every input from -300 uV to
+300 uV in an input sweep at tt.

Cause
-----

The device is off after reset, but its drain capacitance stays on one side of the latch,
and at the intermediate node a few percent of imbalance is worth more than 300 uV.

Fix
---

The clock generator holds ``latch`` low while ``reset`` is high, so the latch does not
evaluate during reset at all and the reset devices left the latch. The first evaluation
after reset sees the held state of the stage, and the state held in the nor pair breaks
that tie in 0.50 to 2.31 ns (``t_decide_tie_ns``). The 50 uV decisions of
``comparator_decision`` read the right sign at every corner. The run that showed the
failure was an input sweep of the comparator and clock generator at tt, schematic.
