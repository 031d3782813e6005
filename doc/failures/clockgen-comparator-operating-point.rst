Operating point of the lean clock generator and comparator
==========================================================

What failed
-----------

After the clock generator and the comparator were reduced, the operating point of
``clockgen_phases`` at ss_cold and of ``comparator_decision`` at tt needed source
stepping or true gmin stepping after dynamic gmin stepping had failed. The
transients were correct, but the deck relied on the fallback.

Cause
-----

At time zero ``clk`` is low and ``latch`` is high. The chopper divider keeps its
state on a floating node in that phase, and the StrongARM latch is evaluating, so
both have more than one solution.

Fix
---

The testbenches set ``.nodeset`` hints on the ports for the phase-2 state, namely
``ph1``, ``ph1d`` and ``chop`` low, ``ph2``, ``ph2d`` and ``latch`` high, and for a held
decision (``y`` low, ``y_b`` high, ``op`` high, ``on`` near 0.2 V). Every deck that
instantiates these cells needs the same hints, with the instance path in front of
the internal nodes ``op`` and ``on``. The runs that showed the failure were in
``build/signoff/lean_clockgen_phases`` and ``build/signoff/lean_comparator_decision``,
schematic netlist.
