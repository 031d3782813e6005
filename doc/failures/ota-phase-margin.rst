Phase margin of both OTAs at the fast hot corner
================================================

What failed
-----------

The loop-gain bench gave a differential phase margin of 61.3 deg for stage 1
and 57.3 deg for stage 2 at ff_hot, with unity-gain frequencies of 5.6 and
5.8 MHz (run ``lg_c_ff_hot``, schematic, NMOS cascodes of 8u/8u fingers).

Cause
-----

The NMOS cascode sets the non-dominant pole at the folding node. Its 8u-long
fingers put about 1.1 pF of gate-source capacitance on that node against a
transconductance of 150 uS, so the pole sat near 20 MHz, only three times the
unity-gain frequency.

Fix
---

The cascodes of both OTAs and the matching bias fingers (MN3, MN4C) use 6u/6u
fingers. The margin is now 69.6 to 86.9 deg at the four corners and the
common-mode margin 87.1 to 92.5 deg (runs ``loop_gain_*`` in the final set).
Fingers of 4u/4u gave 77 deg but lost another 1.5 dB of gain, and halving
the finger width at 8u length raised the cascode saturation voltage and cost
3 dB at the swing ends.
