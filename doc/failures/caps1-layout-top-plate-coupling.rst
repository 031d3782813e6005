Coupling between the plate nets of caps1
========================================

What failed
-----------

With stage 1 extracted, the clean-clone CI run of 2026-12-23 read the demodulated
half-scale DC error at 0.993 %FS at ff_hot, under its 1 %FS limit by 0.007 %FS, against
0.848 %FS on the schematic. The agree bench at ff_hot with one cell at a time put back to
its schematic placed the whole difference in caps1's wiring. The same wiring cost the
first stage pole error: 0.675 % at ff_hot on the hold bench in that CI run, against
0.634 % with caps1 alone from its schematic (scratch run of 2026-12-24).

Cause
-----

The top plates ran on TopMetal2 along the rows over the other units, and the bottom
plates on Metal4 down the columns under them, so most of each track lay over or under
plates of other nets. Magic's extraction of that layout gave, among others:

.. list-table::
   :header-rows: 1

   * - nets
     - coupling (fF)
   * - c1p_s to sum_p (c1n_s to sum_n)
     - 59.9 (59.7)
   * - c1p_s to c1n_s
     - 53.3
   * - sum_p to sum_n
     - 21.5
   * - c1n_s to sum_p (c1p_s to sum_n)
     - 13.6 (13.5)
   * - c1p_s to outp (c1n_s to outn)
     - 2.25 (2.19)
   * - c3p_o to c3n_o
     - 71.1
   * - c3p_o to outn (c3n_o to outp)
     - 44.1 (38.8)

Several terms differed from their mirror, because the tracks of the two halves sat at
different offsets in the rows and columns.

Scratch runs at ff_hot (``signoff sim`` of hold and agree on 2026-12-24, caps1 from its
schematic netlist with one old term and its mirror added, ota1 and switches1 extracted)
showed which term matters. The coupling from a C1 node onto the output of its own side,
2.25 fF, alone took the pole error from 0.634 to 0.867 %. Since c1p_s sits at vsref in
phase 1 and on sum_p in phase 2, that capacitance acts as a small C3 wired straight. The
large top-plate terms each moved it by at most 0.005 %. The DC error did not follow the
size of a term. Each of the four top-plate terms alone read 0.921 %FS, the 2.25 fF term
1.139 %FS and the whole first drawn extraction 0.993 %FS, while the 256 demodulated bits
of the window (each +1 or -1) summed to 126 in every run. The figure moved only with
where the bit pattern's transitions fell under the triangular window.

Fix
---

caps1 is redrawn with a grounded cage around every unit and shielded buses in channels
between the rows, as described in Stage 1 layout, section Cells. Apart from each
capacitor's own top plate over the rim of its own bottom plate (about 1.29 fF a unit,
alike for C1, C2 and C3, and 0.39 fF for each Cg), the largest coupling between two nets
other than vss is 0.16 fF, between the labels of c3n_s and cgn_s, which no device of the
cell uses. Each term of a p net equals its n mirror. The shields put 127.6 fF to vss on
each summing node (16.1 fF before) and 218.2 fF on each C1 node (36.5 fF before). The
cell grew from 226.4 x 101.4 um to 259.0 x 148.0 um.

``signoff sim signoff/hpdsm.toml BENCH --corner ff_hot --samples 0`` on 2026-12-24 with
the redrawn cell (extracted stage 1) read the following, against the CI run of 2026-12-23
with the first drawn cell:

.. list-table::
   :header-rows: 1

   * - figure at ff_hot
     - first drawn
     - redrawn
   * - agree.dc_error_pct
     - 0.993 %FS
     - 0.921 %FS
   * - hold.pole_error_pct
     - 0.675 %
     - 0.640 %
   * - hold_full.pole_error_full_pct
     - 0.794 %
     - 0.755 %
   * - hold_swing.pole_error_swing_pct
     - 0.712 %
     - 0.676 %

The pole error is now 0.006 % above that with caps1 from its schematic (0.634 %). The
DC error stays 0.073 %FS above the schematic's 0.848 %FS with the same count of
demodulated bits, so what is left of it is the placement of the bit pattern under the
window, which the same vss load on the summing and C1 nodes of the schematic also gives.
