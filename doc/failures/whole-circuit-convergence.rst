Whole-circuit transient convergence and cost
============================================

What failed
-----------

The first whole-circuit run (agree deck, tt) stopped with "Timestep too small" one
cycle after reset release, and at the enable edge with reltol 1e-3. Where it ran, it
took about 25 s of CPU for each 1 us cycle: about 1000 timepoints a cycle and
2.7 ms for each Newton iteration.

Cause
-----

Every PSP device costs about 10 us an iteration whatever its size, and the first
cuts held about 520 of them. Most timepoints fall in the 20 ns after each clock
edge, where the phase generator, the comparator, the switches and the slewing OTAs
all move. Nodes held only by capacitors (switched plates, the CMFB nodes, the
switched rail in power-down) made the matrix near singular at the edges.

Fix
---

``rshunt=1e12`` in the sign-off options gives every node a path to ground of
1 TOhm, which is negligible against the 450 ns settling window. The clock
generator, comparator, OTAs and stage switches were cut from 513 to about 360
devices. The whole-circuit decks set trapezoidal steps with reltol 1e-3, which halved
the iterations in a 10-cycle run against gear at reltol 1e-4 (19,900 against
39,000). The block benches keep gear at 1e-4 for their accuracy.
