Output bench stopped at a delayed-phase edge
============================================

What failed
-----------

The first ``outputs`` deck at tt, with the sign-off options and a 10 ns step limit, stopped
with "Timestep too small" at 22.2589 us, 8.4 ns after a rising clk edge, naming node
``clk``.

Cause
-----

The last accepted steps doubled from 0.1 ns to 3.5 ns while ``dly2`` ramped slowly towards
the threshold of the ``ph2d`` driver. The next step landed across the ``ph2d`` edge and the
gates behind it, Newton diverged, and every retry failed (tool notes, ngspice section).

Fix
---

The deck carries the breakpoint comb of the tool notes: a corner every 0.1 ns for 3 ns and
every 0.5 ns up to 40 ns after each clock edge, and after the start and the enable edge,
from the same first rise and period as the clock source. The deck then runs at every
corner. With a 1 ns step limit and no comb the same deck gives 478.49 ns setup and
520.88 ns hold at tt, against 478.47 ns and 520.89 ns with the comb, so the comb moves only
where the steps fall. The run that showed the failure was ``outputs`` at tt, schematic.
