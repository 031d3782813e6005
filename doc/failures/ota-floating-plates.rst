Operating point with floating switched-capacitor plates
=======================================================

What failed
-----------

``ota1_open`` at tt and ``bias_op`` at ss_cold reported that gmin stepping and
source stepping failed, and ngspice fell back to a transient operating point.

Cause
-----

With every CMFB switch open at time zero, the refresh plates and their bottom
node connect only to capacitors and off transistors. At ss_cold the off
transistors conduct too little for the solver.

Fix
---

The OTA testbench starts in phase 2, where every refresh plate is tied to a
reference or to ``vbcm``. In the cell, small NMOS devices gated by ``bias_en_b``
hold the refresh plates at ``vss`` in power-down. Both decks now find their
operating point at every corner. The runs that showed the failure were
``ota1_open`` at tt and ``bias_op`` at ss_cold with the sign-off models,
schematic netlist.
