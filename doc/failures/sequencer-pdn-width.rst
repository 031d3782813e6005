Stock power grid too wide for the sequencer core
================================================

What failed
-----------

The first flow run of the sequencer, at 30 % core utilization, stopped at the
power grid step with PDN-0185: the core was 44.16 um wide, and the TopMetal1
straps of the platform grid need 40 um plus their 13.6 um offset.

Cause
-----

The platform grid is laid out for blocks much larger than 28 cells. Its ring and
TopMetal straps set a minimum core width whatever the cell area is.

Fix
---

The flow configuration sets a core utilization of 15 %, which gives a core of
about 62 um and lets the stock grid build. The block is still small against the
analog cells around it.

The utilization and core size are those of the routed sequencer in the flow, not of a simulation.
