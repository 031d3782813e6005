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

Delete the saved view (``build/layout/caps1.mag``) before each run. A lasting
fix belongs in the frame: delete the saved view of each cell before loading it,
or save the generated cells as well. The same applies to ota1 and switches1.
