Chop toggled while the input switches were still closed
=======================================================

What failed
-----------

With the slave of the static divider written while ``latch`` is high, ``chop_after_ph1d_ns``
of ``clockgen_phases`` read -13.4 ns at tt: ``chop`` toggled 13.4 ns before ``ph1d`` fell.

Cause
-----

``latch`` rises as soon as the early ``ph1`` falls, but the input and chopper switches run
on the delayed ``ph1d``, which falls 11 to 20 ns later. A polarity change then would have
swapped the input across C1 while it was still connected.

Fix
---

The slave's clock stack holds ``ph1d_b`` in series with ``latch``, so ``chop`` toggles only
once the input switches are open (0.38 to 1.10 ns after ``ph1d_b`` rises) and still 3.8 ns or
more before the register edge. ``latch`` keeps the divider frozen while reset is high. The
run that showed the failure was ``clockgen_phases`` at tt, schematic.
