Second run of the stage 1 layout frame
======================================

What failed
-----------

A second run of the layout frame wrote no GDS for caps1, and an empty or mixed
one for ota1 and switches1. Magic could not read the subtree of the cell and
failed on the first generated device.

Cause
-----

The frame ran in the layout build folder, saved each cell's view there and
loaded the cell by name on the next run. The saved view referred to the
generated device cells, which were never saved, and the drawing added to the
stale contents instead of starting from an empty cell.

Fix
---

The frame deletes each cell's saved view before it loads the cell and saves no
view of its own, so every run starts from an empty cell and writes only the GDS.
