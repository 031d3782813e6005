Drain stripe beside a 0.5 um gate pad
=====================================

What failed
-----------

KLayout DRC of ``switches1`` gave one M2.b error on each side between the ``outp2``
(``outn2``) stripe and the gate pad of ``Mcgpon`` (``Mcgnon``), 0.2 um apart.

Cause
-----

A source or drain stripe that runs past the gate end of its device must clear the gate
pad's metal2. The stripe offset assumed a 0.2 um pad, but at a 0.5 um gate the generator's
pad is 0.28 um wide, and a stripe on the contact centre, 0.44 um off the gate centre, left
0.2 um.

Fix
---

Stripes that pass a gate pad sit 0.46 um off the gate centre at 0.5 um gates and 0.42 um
at shorter ones, and overlap the device's own stripe by at least 0.035 um.
