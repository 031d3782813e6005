C3 output-side switches at ss_cold
==================================

What failed
-----------

At ss_cold the hold bench gave a pole error of 1.67 % with a held swing of 0.091 V,
and the first cycles after reset already missed the DAC alternation (-0.118 V and
-0.059 V where tt gave -0.133 V and -0.001 V). The stability bench at the same
corner gave a stage-1 phase margin of 4.8 deg, because the stage-1 output had
stopped alternating before the step.

Cause
-----

The C3 plates on the output side are switched at mid-rail, between 0.44 and
0.63 V, and all of those switches had L 0.13u. With 1.08 V of gate drive at
-40 C the short-channel threshold leaves a 4u NMOS at 37 kOhm at 0.55 V and at
270 kOhm at 0.6 V, and the PMOS is weaker still there. At the end of phase 1 the
upper plate lagged its output by 1.2 mV of a 110 mV differential state. At the end
of phase 2 the shorting switch left the two plates up to 19 mV apart, because
their common mode rides near 0.6 V for some cycles after reset. Either error
leaves part of the held state on C3, which is a loss in the pole.

Fix
---

The sampling gates use an 8u/0.5u NMOS and an 8u/0.3u PMOS, since the
long-channel threshold is lower in this process (the input switches follow the
same rule). Each gate is under 3 kOhm from 0.3 to 0.7 V at ss_cold. The shorting
switch is a 4u/0.5u NMOS, which is 2 to 7 kOhm between 0.5 and 0.6 V at ss_cold
and about 1 kOhm at tt.

Note that the shorting switch must not be made much stronger. Its resistance in
series with C3 places a zero in the phase-2 feedback factor near 70 MHz at tt,
which adds about 4 deg of phase margin. A transmission gate of 8u devices there
halved the resistance and lowered the stage-1 margin from 65 to 61 deg at tt and
from 56 to 55.7 deg at ff_hot.

With the fix the first held states at ss_cold are -0.133 V and -0.001 V, and the
stage-1 phase margin is 64.2 deg at tt and 77.9 deg at ss_cold. At ff_hot it is
57.9 deg, which is still below the 60 deg of the stability row.

=========  ==============  ==============
corner     pole error (%)  held swing (V)
=========  ==============  ==============
tt         0.36            0.263
ss_cold    0.32            0.263
ss_hot     0.45            0.262
ff_hot     0.50            0.262
=========  ==============  ==============

All figures are from the schematic with the sign-off models, from the hold and
stability benches run by ``signoff sim`` after the change. The hold, gain and
stability benches now start the clock generator from power-down, as the macro
does, so that ``chop`` starts low. Before that the divider settled into either
state, and in one of them the input pulse put the held state on the fixed point of
the DAC alternation, which stopped the held states of three mismatch samples.
