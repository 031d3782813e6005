Full-scale hold bench below its swing with the extracted stage
==============================================================

What failed
-----------

With stage 1 extracted, the full-scale hold bench gave no value at ff_hot: its held
states swung 0.799 V, under the 0.8 V (two full scales) that the bench must reach
before it reads the pole error.

Cause
-----

The drawn stage has about 100 fF more between its two summing nodes and on its C1
plates than the schematic, so the same input moves the held state a little less. The
trim input of cycle 10 had been set on the schematic with no margin over the floor.

Fix
---

The trim input of cycle 10 is 0.135 V (it was 0.12 V), which puts the alternation
above two full scales at every corner with the extracted stage.
