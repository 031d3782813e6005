Hold bench read the resonator as pole error
===========================================

What failed
-----------

The first hold bench at tt gave a pole error of 4.3 %, and the first gain bench saw
the chopped DC ramp stop at 0.17 V although the summing-node error gave an OTA gain
of about 61 dB, which accounts for only 0.4 %.

Cause
-----

Stage 2 ran in the bench with ``y`` held high. Its own resonance was driven by the
alternating ``v1`` and fed back through Cg, so the two stages exchanged energy as
the coupled resonators of the loop do, and the first-stage held states beat
instead of alternating with one pole.

Fix
---

Stage 2 is held at reset in the hold, gain and stability benches. It still loads
stage 1 with its input capacitors, and Cg sees no ``v2``. The hold bench at tt then
gave 0.43 %.

A second slip in the same bench: the one-cycle input pulse had the size and sign
that moved the state exactly onto the fixed point of the DAC alternation, so the
held states stopped moving. The pulse sign was reversed and the fit starts at a
fixed cycle after the pulse.

The figures in this note come from simulations of the schematic netlists, before stage 1 was drawn.
