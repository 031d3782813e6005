Output register written just after the clk edge that raises ready
=================================================================

What failed
-----------

In a draft of the ``outputs`` deck at tt, with ``ready`` gating the write legs of the output
register directly, ``chop`` changed 2.2 ns after the rising clk edge on which ``ready``
rose (at 15.2527 us for the edge at 15.2505 us).

Cause
-----

``ready`` changes about 1 ns after a rising clk edge, while ``ph2d``, the register's write
window, stays high for 5 to 15 ns after that edge. The register therefore wrote the
previous decision as soon as ``ready`` rose, next to the receiver's sampling edge, and a
slower ``ready`` could have left a partial write.

Fix
---

A static latch (``ready_held``) takes ``ready`` while ``ph1d`` is high and holds it through
phase 2, so the legs see it change only while the register is closed. The first valid bit
is written at the next ``ph2d`` edge. ``outputs`` shows no change of ``bitstream`` or
``chop_out`` within 466 ns of any receiver edge at every corner. The run that showed the
failure was the draft ``outputs`` deck at tt, schematic.
