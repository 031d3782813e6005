Folding-node level of the folded cascode
========================================

What failed
-----------

With ``vbnc`` taken from a 1u/4u diode the folding nodes sat at 0.11 V at tt,
which left the sinks near the edge of saturation (50.8 dB at tt). A 0.5u/10u
diode moved them to 0.24 V at tt and 0.31 V at ff_hot, where the lower output
at 0.27 V pushed its NMOS cascode into the triode region and the swing-end gain
fell to 36 dB.

Cause
-----

A diode of another length and density does not track the cascode over the
corners, because the long-channel threshold moves differently from that of the
cascode.

Fix
---

``vbnc`` is now the gate of one cascode finger at the cascode current density,
whose source sits on a 148 kOhm ``rppd`` resistor carrying 1 uA, so the folding
nodes follow the IR drop (0.16 to 0.19 V at every corner). ``vbpc`` is made the
same way from one PMOS cascode finger on a 205 kOhm resistor from ``vdd``, which
holds the branch sources near 0.2 V. The runs that showed the failure were
``ota1_open`` at tt and ff_hot with the sign-off models, schematic netlist.
