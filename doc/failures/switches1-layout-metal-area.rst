Short metal2 pieces in switches1
================================

What failed
-----------

KLayout DRC of ``switches1`` gave M2.d errors (metal2 area 0.144 um2): two at the source
and drain stripes of ``Mcgsh`` and two at gate connections of 0.5 um driver devices whose
via1 lies 0.25 um from the nearest track.

Cause
-----

These pieces were 0.2 um wide and shorter than the 0.72 um that the area asks for.

Fix
---

Every metal2 connection from a device to its track is at least 0.8 um long, running on past
the track where the two are close, and the stripes of ``Mcgsh`` are 0.8 um long.
