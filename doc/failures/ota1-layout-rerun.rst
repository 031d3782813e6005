Empty GDS when the stage 1 layout is drawn twice
================================================

What failed
-----------

A second run of the stage 1 layout script with ``CELLS=ota1`` wrote an empty
``ota1`` GDS, with "Failure to read entire subtree of the cell" in Magic's log.

Cause
-----

The frame saves each cell as Magic's own file in the layout build folder and
loads it again on the next run. The generated devices and capacitors inside it
are never saved, so the reloaded cell refers to subcells that cannot be read,
and the GDS writer stops on them.

Fix
---

The drawing procedure of ``ota1`` first deletes everything in the loaded cell,
so the stale uses are gone before the devices are generated again. The frame
itself still saves a cell whose subcells are not saved; the other cells of the
stage meet the same failure until their drawing procedures do the same or the
frame stops reloading the saved cell.
