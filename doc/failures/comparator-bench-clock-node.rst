Time step too small on the clock node at ff_hot
===============================================

What failed
-----------

``comparator_decision`` at ff_hot stopped at 3.50035 us with "timestep too
small" at node ``clk``, on the rising clock edge. The other corners ran.

Cause
-----

``clk`` was driven through 200 Ohm with only the gate capacitance of the two
clock buffers on the node. The fast corner made that node too stiff for the
solver at the edge.

Fix
---

The testbenches now carry a 50 fF wire estimate (``cparasitic``) on ``clk``, which
the clock net across the macro has in any case. With it the deck runs at every
corner. The run that showed the failure was ``comparator_decision`` at ff_hot in
``build/signoff/digital``, schematic netlist.
