Second run of the stage-1 layout script
=======================================

What failed
-----------

A second run of the stage-1 layout script on an existing build reported "There isn't a
selected subcell; can't change ids" for several devices. The saved cell held devices named
after their generated definitions, such as ``sg13_lv_nmos_VUXHLJ_0``, beside those with the
schematic's names, and KLayout gave metal1 errors that a fresh build did not.

Cause
-----

The stage-1 script loads ``switches1`` from the layout build folder before drawing it. That
file holds the last run's top cell but not the generated device cells, so the old device
uses came back as empty cells and the new devices were drawn on top of them, some with
clashing instance names.

Fix
---

``draw_switches1`` first deletes everything in the cell and the child definitions it
loaded, then draws. A fresh build and a rerun give the same DRC and LVS results.
