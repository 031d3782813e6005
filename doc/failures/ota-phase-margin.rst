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

The cascodes of both OTAs and the matching bias fingers (MN3, MN4C) are 6u
long with 9u-wide fingers. The worst differential margin is now 67.4 deg
(stage 2 at ff_hot, 70.7 deg for stage 1) and the common-mode margin 86.3 to
92.9 deg over the four corners (runs ``loop_gain_*``). Fingers of 4u/4u gave
77 deg but lost 1.5 dB of gain. Fingers of 6u/6u gave 69.5 deg, but their
higher saturation voltage cost 1.6 dB of gain at the swing ends, and halving
the finger width at 8u length cost 3 dB there.
