Sink rows out of reach of a substrate tap
=========================================

What failed
-----------

The kit's latch-up rule LU.b asks that every part of n+ active outside an n-well lie
within 20 um of a substrate tie. In ``ota1`` the middle of the third and fourth rows of
the folding sinks, around (0, -77.7) and (0, -88), lay 26 um and more from the nearest
tap. The sign-off DRC passed the cell: the kit deck's form of LU.b flags only an
active shape that no sized tap touches at all, and each row's active is one shape whose
ends are within reach of the ring.

Cause
-----

The six sink rows sat at one pitch inside the substrate ring, with taps only above the
first row, below the last and at the ring's sides, 39 um from the centre line.

Fix
---

A substrate tie runs across the ring between the third and fourth rows, and the lower
three rows move down 1 um to make room for it. The row order stays point-symmetric, and
ota1 is 1 um taller.
