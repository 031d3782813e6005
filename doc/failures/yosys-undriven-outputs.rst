Sequencer outputs reported undriven by yosys
============================================

What failed
-----------

``check -assert`` at the end of the sequencer synthesis stopped the ``logic``
target with four warnings, one for each output: the wire is used but has no
driver.

Cause
-----

The cells that ``dfflibmap`` and ``abc`` place are kit cells that yosys knows only
by name. Without their port directions ``check`` cannot see which pin drives a
net, so every output driven straight from a cell looks undriven.

Fix
---

The synthesis script reads the typical Liberty with ``read_liberty -lib`` before
the RTL, so the kit cells are known as black boxes with directed ports. The
check now passes and still catches a real undriven net.
