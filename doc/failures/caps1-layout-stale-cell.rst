Second run of the stage 1 layout frame
======================================

What failed
-----------

Running the stage 1 layout script a second time for caps1 wrote no GDS. Magic
reported that it could not read the whole subtree of the cell and failed on the
first ``cap_cmim`` cell.

Cause
-----

The frame runs in the layout build folder and loads the cell by name, so it
reads the ``caps1`` view saved by the previous run. That view refers to the
generated ``cap_cmim`` cells, which the frame never saves, and the drawing adds
to the stale contents instead of starting from an empty cell.

Fix
---

The frame deletes each cell's saved view before it loads the cell, and saves no
view of its own, so every run starts from an empty cell and writes only the GDS.
