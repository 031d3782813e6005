Centre links of the shared C3 and Cg switches
=============================================

What failed
-----------

LVS of ``switches1`` reported an extra NMOS source or drain on ``inn`` and one missing on
``c3n_o``.

Cause
-----

``Mc3sh`` and ``Mcgsh`` sit on the centre line and reach the C3 and Cg columns of each side
through metal3 links. The loop over the two devices reused the name of the variable that
held the C3 stripe position as its own loop variable, so the n side took the p side's last
value: ``Mc3sh`` linked to the ``cgn_o`` stripe and ``Mcgsh`` to the ``inn`` stripe.

Fix
---

The stripe position has its own name. LVS matches, and the extracted capacitance of each
plate net equals that of its mirror net on the other side.
