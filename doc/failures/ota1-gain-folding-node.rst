Gain of ota1 with the larger branch current
===========================================

What failed
-----------

With 8 uA branches the mid-swing gain of ``ota1_open`` fell to 58.0 dB at
ff_hot, and the gain bench at ff_hot read 58.1 dB between held levels of
+-0.33 V (runs ``o1_b_ff_hot`` and ``gain_A_ff_hot``, schematic). The first
circuit had read 60.1 dB there.

Cause
-----

The sinks carry the whole tail plus both branches, so their conductance rises
with the branch current while the input transconductance does not. At 85 C
their drain sat at 0.167 V against a saturation voltage of 0.170 V, so they
worked at the edge of the triode region (gds 7 uS for 10.7 uA).

Fix
---

The vbnc resistor (RN) is 42u long, which lifts the folding nodes to
0.19 to 0.21 V, and the tail went to 21 fingers with 7 uA branches, which keeps
ota1 at 38.5 uA at tt. ``ota1_open`` now gives 59.1 to 62.2 dB mid-swing and
52.7 to 60.7 dB at the swing ends over the four corners, and the gain bench
reads 60.5 dB at tt. At ff_hot and ss_hot its held output still rises at
100 us and stops at 0.360 V and 0.357 V, short of the 0.42 V level, with
59.7 dB and 59.2 dB between +-0.3 V (runs ``gain_ff_hot``, ``gain_ss_hot``).
Sinks of 16u/16u
fingers gave another 1.2 dB but added tens of picofarads to ``vbcm``, which then
settled too slowly for the common mode at reset release (69 mV at ff_hot), so
they were not kept.
