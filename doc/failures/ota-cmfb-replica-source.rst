Output common mode with long CMFB sink fingers
==============================================

What failed
-----------

With the CMFB part of each sink moved to the 8u/8u finger of the fixed part (2 of
17 fingers in ota1) the output common mode of ``ota1_open`` sat 17 mV to 53 mV low
and still moved from one held level to the next.

Cause
-----

The replica source that feeds the ``vbcm`` diode ran at a source-drain voltage of
``vdd`` less ``vbcm`` (about 1 V), while the branch sources of the OTAs run at
0.2 V. The replica therefore carried more current than its finger count, the fixed
sinks took more than the PMOS side delivered, and the CMFB node had to sit 24 mV
(tt) to 52 mV (ff_hot) below ``vbcm``. The refresh maps that offset one to one
onto the output common mode. With only two CMFB fingers the gate also had to move
far to follow the signal-dependent current at the swing ends.

Fix
---

The replica source is cascoded on ``vbpc`` (MP3C in the bias cell), so it sees the
branch-source voltage. A third of each sink is on the CMFB node (6 of 17 fingers in
ota1, 2 of 5 in ota2). The held-level common-mode error is now 7.4 mV to 12.7 mV
in ota1 and 4.0 mV to 7.1 mV in ota2. The runs that showed the failure were
``ota1_open`` at tt and ss_hot with the sign-off models, schematic netlist.
