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

The tail is 20 unit fingers of the ``vbp`` mirror and each branch 8 fingers
(22.4 uA and 8.5 uA at tt, 39.4 uA in all). The sinks keep carrying the
whole tail with 12 fixed and 6 CMFB fingers a side. The same step now slews
at 8.14 V/us for 77 ns and settles in 266 ns at ss_hot (run
``slew1_b_ss_hot``). ``ota1_open`` gives 58.0 to 62.5 dB between held
levels of -0.2 V and 0.2 V at ss_cold, ss_hot and ff_hot. ota2 was left as it
was, because its 2 uA branches are two thirds of half its tail and a 0.62 V
step in ``ota2_open`` slews for 55 ns and settles in 222 ns at ss_hot.
