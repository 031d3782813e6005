Output common mode of the OTAs
==============================

What failed
-----------

Two versions of ``ota1_open`` missed the output common mode. With all sinks on
8u/8u fingers and half of them on the CMFB node, the common mode fell 70 mV when
the bench released its reset and took 3 us to return (14 mV left at the first
held level). With the tail switch placed between ``vdd`` and the tail source the
error reached 93 mV at ss_cold.

Cause
-----

The gate capacitance of the long CMFB sinks was about ten times the sense
capacitance, so the sense divider moved the CMFB node by a tenth of the output
change and the refresh took many cycles. In the second case the drop across the
switch lowered the source voltage of the weak-inversion tail by some tens of
millivolts, the tail carried 12 % less than the replica assumed, and the short
CMFB fingers had too little current at ``vbcm`` to take up the difference.

Fix
---

The CMFB part of each sink is a third of its fingers, 8u/2u, and the ``vbcm``
replica holds the same 2 to 1 mix of long and short fingers, so the sinks carry
the replica current when the CMFB node equals ``vbcm``. The tail switch sits at
the tail drain. The common-mode error at the held levels is now at most 7.4 mV
(ota1) and 8.1 mV (ota2). The runs that showed the failures were ``ota1_open`` at
tt and at ss_cold with the sign-off models, schematic netlist.
