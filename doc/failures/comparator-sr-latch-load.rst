Comparator decided one way for both input signs
===============================================

What failed
-----------

In the first ``comparator_decision`` run at tt, node ``op`` of the StrongARM
latch fell at every rising edge of ``latch``, for +1 mV and for -1 mV, so ``y``
stayed high and ``sign_neg`` read 1. The decision-time measures found no edge.

Cause
-----

``op`` and ``on`` drove the NAND inputs of the SR latch directly. The gate
capacitance of a NAND input depends on the state of the other input and of the
output, so the latch that held the last decision loaded ``op`` and ``on``
unequally. The difference is worth far more than 1 mV at the regeneration
nodes.

Fix
---

``op`` and ``on`` now each drive one equal inverter, whose input capacitance is
the same on both sides at the start of every evaluation, and the SR latch is
made of NOR gates on the inverted outputs. Both signs are resolved for 1 mV and
for 50 uV at every corner. The run that showed the failure was
``comparator_decision`` at tt in ``build/signoff/digital``, schematic netlist.
