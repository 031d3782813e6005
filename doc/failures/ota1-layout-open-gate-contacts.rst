Open gate contacts and metal1 notches in ota1
=============================================

What failed
-----------

The kit's DRC found 41 metal1 areas under 0.09 um2 (M1.d) and 48 metal1 spaces
under 0.18 um (M1.b) in the first drawn ``ota1``.

Cause
-----

The generated devices carry a poly contact at both ends of every finger. Where a
finger's gate is reached from one end only, the other contact keeps the
generator's metal1 alone: 0.46 x 0.16 um on the input pair and 0.26 x 0.16 um on
the small switches, both under the minimum area. The notches came from two
joins: the metal1 that ties a dummy's gate to its outer strip began 0.15 um above
the strip's via, and the arm from a switch strip to its via was narrower than
the via's metal.

Fix
---

Open gate contacts are widened away from the channel, to 0.46 x 0.22 um on the
pair and 0.26 x 0.36 um on the switches, and the contact at the free end of the
tail switch gets the same metal1 as the used end. The dummy tie starts below the
top of the strip's via, and the switch arm is as tall as the via's metal. The
kit's DRC then reports no error.
