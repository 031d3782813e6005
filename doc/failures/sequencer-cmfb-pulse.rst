cmfb_init pulse when rst_n falls
================================

What failed
-----------

The sequencer netlist was simulated as kit-cell transistors at tt with every
flop started at ones by ``.ic`` and ``rst_n`` low. ``cmfb_init`` rose through
half supply 0.27 ns after the start and fell again 33 ps later, while the
integrators were meant to be held at reset with the CMFB precharge off.

Cause
-----

``cmfb_init`` was decoded as ``bias_en and not released``. Both flops clear
together when ``rst_n`` falls, and ``released`` cleared first, so the gate saw
both of its inputs true for the difference in reset delay.

Fix
---

``cmfb_init`` now has its own flop, which takes the next state of the decode
(first synchroniser stage and the count below the reset release). Every output
is then a flop output or its inverse, and each one moves once, monotonically, when
``rst_n`` falls. The same transistor run shows ``cmfb_init`` falling cleanly from
its forced high level, and the Icarus testbench still passes on the RTL and on the
mapped netlist.

The figures in this note come from simulations of the schematic netlists, before stage 1 was drawn.
