Substrate rail shorted to the sink gate trunks
==============================================

What failed
-----------

The first extraction of ``ota1`` stopped before the match: the ports ``vss`` and
``vbcm`` were one net, and the CMFB gate net ``cmfb`` had joined them.

Cause
-----

The via row that joins the substrate ring's foot to the ``vss`` rail ran the full
width of the ring. The metal2 that encloses it crossed the ``vbcm`` and ``cmfb``
gate trunks, which run down past the ring's corners on metal2 to the switch
tracks.

Fix
---

The ``vss`` rail and its via row stop inside the gate trunks. The trunks cross
the ring only on metal2 over metal1, and the match passes.
