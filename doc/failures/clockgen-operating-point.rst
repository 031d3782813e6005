Clock generator operating point at ss_cold
==========================================

What failed
-----------

The first ``clockgen_phases`` run at ss_cold stopped before the transient
started. ngspice reported that gmin stepping and source stepping both failed and
the transient operating point ended with "timestep too small" at node ``clk``.
The same deck ran at tt, ss_hot and ff_hot.

Cause
-----

The cell holds two bistable loops: the cross-coupled NOR pair of the
non-overlap generator (through the delay lines and ``ph1d``, ``ph2d``) and the
static master-slave divider for ``chop``. At -40 C the solver started from the
metastable point of both loops and could not leave it.

Fix
---

The testbench gives ``.nodeset`` hints for the phase-2 state that matches
``clk`` low at time zero (``a1`` low, ``a2`` high, the feedback nodes ``fb1`` low
and ``fb2`` high) and for the divider latches. With these the operating point
converges by dynamic gmin stepping at ss_cold, and the other corners are
unchanged. Every testbench that instantiates ``clockgen`` carries the same
hints. The run that showed the failure was ``clockgen_phases`` at ss_cold in
``build/signoff/digital``, schematic netlist.
