Top-plate coupling in caps1
===========================

What failed
-----------

With stage 1 extracted, the demodulated half-scale DC error of the whole circuit read
0.993 %FS at ff_hot against 0.848 %FS on the schematic, under its 1 %FS limit by 0.007
(clean-clone CI run of 2026-12-23). The agree bench at ff_hot with one cell at a time put
back to its schematic placed the whole loss in caps1's wiring.

Cause
-----

The top plates ran on TopMetal2 along the rows over the other units, and the bottom plates
on Metal4 down the columns under them. Each track therefore lay over or under the plates of
other nets for most of its length. Magic's extraction of that layout gave, among others:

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

MECHANISM

Fix
---

caps1 is redrawn with a grounded cage around every unit and shielded buses in channels
between the rows, as the Stage 1 layout reference describes under Cells. The extraction
now finds no coupling between two signal nets above 0.39 fF apart from each unit's own top
plate over the rim of its own bottom plate (about 1.29 fF a unit, alike for C1, C2 and C3),
and every term of a p net equals its n mirror. The shields add capacitance to vss: 127.6 fF
on each summing node (16.1 fF before) and 218.2 fF on each C1 node (36.5 fF before). The
cell grew from 226.4 x 101.4 um to 259.0 x 148.0 um.

``signoff sim signoff/hpdsm.toml BENCH --corner ff_hot --samples 0`` on 2026-12-24 with the
redrawn cell (extracted stage 1) read:

.. list-table::
   :header-rows: 1

   * - figure
     - schematic (CI 2026-12-23)
     - before (CI 2026-12-23)
     - redrawn (2026-12-24)
   * - agree.dc_error_pct (%FS)
     - 0.848
     - 0.993
     - 0.921
   * - hold_full.pole_error_full_pct (%)
     - 0.688
     - 0.794
     - 0.755
   * - hold.pole_error_pct (%)
     - 0.575
     - 0.675
     - 0.640
   * - hold_swing.pole_error_swing_pct (%)
     - 0.617
     - 0.712
     - 0.676
