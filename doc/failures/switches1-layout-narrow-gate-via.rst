Gate via of the narrow switches1 devices
========================================

What failed
-----------

The first KLayout DRC of ``switches1`` gave 40 M2.b errors (metal2 space 0.21 um), all at
the 0.5 um wide devices with a gate of 0.13 um or 0.3 um: the four driver pull devices of
each kind, the chop inverter's NMOS and ``Mcgsh``.

Cause
-----

With one gate contact and the default gate via, the kit's MOS generator puts the gate pad's
metal2 0.105 um beyond the end of the source and drain metal2, 0.12 um (NMOS, 0.13 um gate)
to 0.18 um (PMOS, 0.3 um gate) away diagonally. Devices 1 um wide and more leave enough room.

Fix
---

Devices under 1 um wide are drawn with ``viagate 0``. Their gate leaves on a metal1 strap
0.3 um wide to a via1 0.25 um beyond the pad edge. The via1 has a square metal1 pad of
0.3 um, since a 0.2 um pad held the cut by only 0.005 um (V1.c, V1.c1), and the strap is as
wide as that pad, since a narrower one left a 0.165 um notch against the gate pad (M1.b).
