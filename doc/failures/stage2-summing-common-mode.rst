Common mode of the stage-2 summing nodes
========================================

What failed
-----------

The first stage-2 hold bench at ss_cold gave held states that stopped alternating
after the kick: 0.1236 V in every cycle, a swing of 0.045 V over the fit window
(run ``b_hold2_ss_cold``, schematic of the first circuit). With the merged summing
switches the states alternated again but decayed with a pole error near 30 %
(run ``x_hold2_ss_cold``). At tt and ff_hot the same bench gave 0.41 % and 0.50 %.

Cause
-----

Nothing in stage 2 sets the common mode of its summing nodes. Every capacitor
whose top plate reaches a summing node has its other plates floating as a pair in
one of the phases: the input plates are shorted together in phase 2, the dac
plates in phase 1 and the C3 output plates in phase 2. Their common-mode charge
is therefore conserved, and the summing nodes keep the level they had when reset
was released. The old reset shorted each output to its summing node, so that
level was the output common mode (0.42 to 0.46 V in the runs above), against the
0.25 V reference. At 1.08 V and -40 C the PMOS input pair of ota2 then leaves its
tail about 0.1 V, the tail leaves saturation and the gain collapses. Stage 1 does
not have the fault, because its input plates are driven by the input or a
reference in both phases, so C1 pumps its summing nodes to ``vsref`` each cycle.

Fix
---

While reset is high, the stage-2 summing nodes are tied to ``vsref`` and the two
outputs are shorted together, so C2 still holds no differential charge and the
summing nodes leave reset at the reference. One unit capacitor (50 fF) from each
merged summing-plate node to ``vss`` then acts as a common-mode anchor. It is
charged to ``vsref`` in phase 1 and shared with the summing node in phase 2,
which returns about 10 % of any common-mode error each cycle. It adds 50 fF to the
phase-2 load of a node that already carries about 1.2 pF.

The reset scheme relies on the output common mode being regulated while reset is
held. With the ota2 of this branch, whose CMFB node is tied to ``vbcm`` during
``cmfb_init``, the outputs sit near 0.9 V during reset and fall to 0.5 V at the
release, which kicks the summing nodes to about 0.05 V (run ``t4_hold2_ss_cold``).
The anchor needs some 20 cycles to bring them back, so at ss_cold the held states
still drift through the fit window and the post refuses their swing of 0.83 V (run
``n_hold2_ss_cold``). With the OTAs that
regulate the common mode through reset, the summing nodes leave reset at 0.28 to
0.33 V and stay within 20 mV of ``vsref`` (run ``op2_mix_tt``).

The table gives the stage-2 pole error with the OTAs of this branch and with the
OTAs that regulate the common mode through reset (runs ``n_hold2_*`` and
``m_hold2_*``), against the first circuit on the same bench (runs ``b_hold2_*``).

=========  =================  ====================  =================
corner     first circuit (%)  this branch (%)       new OTAs (%)
=========  =================  ====================  =================
tt         0.41               0.23                  0.34
ss_cold    no alternation     window off its swing  0.43
ss_hot     0.64               0.55                  0.59
ff_hot     0.50               0.43                  0.48
=========  =================  ====================  =================

All figures are from the schematic with the sign-off models, from ``hold2`` run by
``signoff sim``.
