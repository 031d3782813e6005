Open-loop gain of the folded cascode
====================================

What failed
-----------

``ota1_open`` gave 50.8 dB at tt against the 62 dB planned for every corner.

Cause
-----

The NMOS side sets the output resistance. At 0.15 to 0.2 V drain voltage the
2u-long sinks had an output conductance of 0.65 to 0.9 times their current per
volt, and the 4u-long cascodes an intrinsic gain near 30, while the PMOS side was
more than ten times stiffer. The loss is worst at 85 C, where the sinks need more
drain voltage to saturate.

Fix
---

Sinks and NMOS cascodes are 8u/8u fingers, and current moved from the branches
into the tail (30 uA tail and 3 uA branches in ota1, 8 uA and 2 uA in ota2), which
raises the input transconductance against the sink conductance. ota1 now reaches
58.9 to 62.7 dB between output levels of -0.2 V and 0.2 V differential, and ota2
56.8 to 60.4 dB. Between 0.3 V and 0.42 V differential the gain is 53.5 dB for
ota1 and 50.4 dB for ota2 at ss_hot, still short of the plan at the swing ends.
The run that showed the failure was ``ota1_open`` at tt with the sign-off models,
schematic netlist.
