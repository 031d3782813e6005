Slewing of the ota1 output branches
===================================

What failed
-----------

In ``ota1_slew`` at ss_hot, a 0.715 V differential phase-2 step of stage 1
slewed at 3.27 V/us for 216 ns and settled to 0.1 % only 382 ns into the
490 ns phase (run ``slew1_before_ss_hot``, schematic with the branch sizes
of the first circuit).

Cause
-----

The output branches carried 3 uA against a 28 uA tail. A folded cascode can
pull each output up only with its branch current, so the differential slew
rate was set by the 3 uA branches while the tail current went into gain.

Fix
---

The tail is 21 unit fingers of the ``vbp`` mirror and each branch 7 fingers
(23.5 uA and 7.5 uA at tt, 38.5 uA in all). The sinks keep carrying the
whole tail with 12 fixed and 6 CMFB fingers a side. The same step now slews
at 7.7 V/us for 82 ns and settles in 279 ns at ss_hot, and in 178 to 232 ns
at the other corners (runs ``ota1_slew_*``). ota2 was left as it was, because
its 2 uA branches are two thirds of half its tail and a 0.62 V step in
``ota2_open`` slews for 55 ns and settles in 222 ns at ss_hot.
