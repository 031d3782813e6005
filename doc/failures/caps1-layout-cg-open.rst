Open Cg top plate in caps1
==========================

What failed
-----------

After the top-plate tracks were reordered within the rows, LVS of caps1 found
18 nets in the layout against 17 in the schematic: the top plate of Cgn was a
net of its own, and ``c1p_s`` lacked one ``cap_cmim`` top plate.

Cause
-----

The neck that joins each Cg top plate to its C1 spine started at a fixed height,
1 um below the row 3 track of the old order. With ``c1p_s`` moved to the lowest
track of the row, its spine ended 4 um below the neck.

Fix
---

The neck now starts 7 um below the centre of row 3, at the lower edge of the
lowest track, so it lands on the spine whatever the track order. LVS matches.
