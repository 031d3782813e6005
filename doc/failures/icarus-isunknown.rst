False unknown outputs in the sequencer testbench
================================================

What failed
-----------

The first run of the sequencer testbench counted 317 unknown outputs on the RTL
and on the mapped netlist, yet each reported value (for example ``0100``) was
fully known.

Cause
-----

In Icarus Verilog 13, ``$isunknown`` applied to a concatenation returns 1 even
when every bit is 0 or 1. Applied to a single bit it is correct.

Fix
---

The monitor tests ``^{bias_en, reset, cmfb_init, ready} === 1'bx`` instead. It
also waits 1 ps after each change, so a value that exists only within one time
step is not counted. With a reset left out of the counter flops, the same monitor
reports 55 unknown outputs, so it still detects a real fault.
