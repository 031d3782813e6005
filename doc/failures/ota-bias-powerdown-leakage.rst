Power-down leakage of the bias and the OTAs
===========================================

What failed
-----------

``bias_op`` at ff_hot drew 51 nA from ``vdd`` in power-down for the bias and both
OTAs, against 25 nA in the budget, and about 50 nA more flowed from ``refp`` and
``refn`` into ota1 alone.

Cause
-----

The off tail of ota1 leaked into its input pair and sinks (17 nA). The NMOS
mirror legs leaked from the clamped ``vbp`` and ``vbpc`` lines (18 nA). The
NMOS halves of the 0.3 um reference switches, at zero gate voltage and 0.4 V to
0.8 V drain voltage, leaked into the refresh and sense plates, which clamps or
the output path held at ``vss``. The 2u/0.3u NMOS switches gated high in
power-down drew 2.9 nA of gate current each.

Fix
---

A PMOS switch in series with the tail drain opens in power-down. NMOS switches
in the mirror legs open the ``vbp`` and ``vbpc`` branches. Reference switches are
single devices at minimum length, NMOS on ``refn`` and PMOS on ``refp``. The output
clamps were removed and every NMOS gated high in power-down has a small gate. At
ff_hot the bias and both OTAs now draw 13.9 nA from ``vdd``, 5.1 nA from the
references and 5.7 nA of gate current from the control lines. The run that
showed the failure was ``bias_op`` at ff_hot with the sign-off models, schematic
netlist.
