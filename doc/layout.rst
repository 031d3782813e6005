Stage 1 layout
==============

The first stage (ota1, switches1 and caps1) is drawn by Magic Tcl scripts with the
kit's device generators. ``layout/stage1.tcl`` sources one script a cell
(``layout/ota1.tcl``, ``layout/switches1.tcl``, ``layout/caps1.tcl``), draws each into
an empty cell and writes ``build/layout/CELL.gds``. ``make layout`` draws the three
cells, extracts them and writes the netlists that every bench simulates.

.. image:: stage1-layout.png

The picture shows ota1, switches1 and caps1 from left to right at one scale. It is
written by ``layout/plot.py`` from the GDS of ``make layout``.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - contents
   * - ota1
     - 83.2 x 150.1
     - PMOS loads, cascodes and tail in one n-well under the vdd rail; the input pair in
       two rows of ten fingers (ABBAABBAAB over BAABBAABBA) with a dummy at each row end,
       in its own n-well on the tail node; the NMOS cascodes; the folding sinks and CMFB
       devices in six rows of six fingers, point-symmetric, with a dummy at each row end,
       inside a substrate ring with a tie across the middle, so that every part of their
       n+ active lies within 20 um of a substrate tap; the CMFB switches in one row; the
       six CMFB caps along the bottom edge
   * - switches1
     - 32.3 x 44.3
     - nine switch columns a side, the n side mirrored about the centre line, each
       transmission gate one column with its NMOS under its PMOS; the summing-node
       switches outermost; the gate drivers for str, crs, dy, dny and chop_b in a strip
       on the clock edge; plates on the top edge, clocks and controls on the bottom edge
   * - caps1
     - 259.0 x 148.0
     - one array of 4 x 10 units of 15.2 um at a 19.8 um column pitch inside a ring of 32
       dummy units, with a routing channel between each two rows; a grounded cage around
       every unit; the p spines along the left edge and the n spines along the right; the
       two Cg units outside the ring at the top corners

The caps1 array, rows from the bottom, p and n halves either side of the centre line:

.. code-block:: text

   row 3  C3n C3p C2n C3p C3n | C3p C3n C2p C3n C3p
   row 2  C3p C2n C3p C2n C1p | C1n C2p C3n C2p C3n
   row 1  C3n C2p C3n C2p C1n | C1p C2n C3p C2n C3p
   row 0  C3p C3n C2p C3n C3p | C3n C3p C2n C3p C3n

Every group of each half is point-symmetric about the array centre, so its centroid is
there, and C2 sits among the C3 units so that their ratio tracks.

No plate or wire of caps1 faces one of another net without a grounded shield between
them. Every unit, dummies included, sits in a cage tied to vss: a TopMetal1 grid between
the top plates and a Metal5 grid between the bottom plates, joined at every crossing.
The dummies tie both plates to the grid. Each plate has one tap, into the channel above
or below its row. A top plate leaves through a TopMetal1 tab onto an island of Metal5, a
bottom plate through a tab of its own Metal5, and both drop in Metal4 onto their bus.
The buses are Metal2 tracks along the channel, each between two grounded Metal2 tracks
and under Metal3 tied to vss, so a drop crosses the buses of other nets only over that
Metal3. The drops run in slots of grounded Metal4. Each bus ends on its net's Metal4
spine outside the ring, the p nets on the left and the n nets on the right, where
grounded Metal4 spines lie between the signal spines and Metal5 tied to vss lies over
them. The spines carry the port labels at their lower ends.

.. list-table::
   :header-rows: 1

   * - channel
     - rows either side
     - height (um)
     - buses from the bottom
   * - 0
     - dummy row and row 0
     - 7.6
     - outp, outn
   * - 1
     - rows 0 and 1
     - 10.0
     - c3p_o, c1p_s, sum_p, sum_n, c1n_s, c3n_o
   * - 2
     - rows 1 and 2
     - 7.6
     - outp, c1p_i, c1n_i, outn
   * - 3
     - rows 2 and 3
     - 10.0
     - c3p_o, c1p_s, sum_p, sum_n, c1n_s, c3n_o
   * - 4
     - row 3 and dummy row
     - 7.6
     - outp, outn

Each net of a row has its bus in exactly one of the two channels next to the row. The
summing-node and C1 buses share channels 1 and 3, so each of those nets has two buses,
where channels 0, 2 and 4 would take three. The tap positions across a unit of the right
half mirror those of the left, and each spine runs as far as its mirror, so every
parasitic capacitance of a p net equals that of its n mirror. A unit's only coupling of
one net to another is its own top plate over the rim of its own bottom plate, about 1.29
fF for every unit of C1, C2 and C3 alike, which leaves their ratios as drawn.

Ports are labelled on metal in each top cell with the schematic's names. ota1 also
labels its CMFB gate net ``cmfb``, which the stability bench drives at DC.

Checks
------

``signoff run signoff/stage1.toml`` runs the kit's KLayout DRC, Magic's extraction with
netgen LVS against the schematic netlists, and the stage's pole-error row. The
configuration lists only the three drawn cells. The row's hold bench drives the extracted
stage from the bias and clock generator and loads it with stage 2, and includes those
cells' schematic netlists itself as the bench's harness (in ``signoff/hpdsm.toml`` they are
cells of the design, and the sign-off supplies them). The drawn cells have lost the
estimated wire loads that their schematics carried.

The kit deck's latch-up rule LU.b passes an n+ active shape that a sized substrate tap
reaches anywhere, so it does not show a part of a long shape that lies further than
20 um from every tap. No check in CI covers that. A scratch KLayout run of 2026-12-25 on
the GDS of the three cells found every part of their n+ active outside an n-well within
20 um of a p+ tap outside an n-well.

Extraction
----------

``layout/extract.tcl`` flattens each cell, extracts it with capacitance only (coupling
capacitances from 0.01 fF) and writes Magic's SPICE netlist with every finger as a
device. ``layout/netlist.py`` then joins parallel fingers into one device with their
total width, finger count and diffusion areas, drops dummies whose terminals all sit on
one net, and gives each device and inner net its schematic name by matching the
devices outward from the ports. The result (``build/pex/CELL.spice``) has the schematic's
subcircuit name, port order and MOS count, so the whole circuit costs no more
transistors than the schematic and the benches probe the extracted cells as they probe
the schematics (``@n.xs1.xota.xmt.nsg13_lv_pmos[ids]``, ``xs1.xota.cmfb``,
``xs1.xcap.xc2p_0.1``). A device left unmatched on either side, a size that differs by
more than 1 % or a missing port stops the build.

``signoff/hpdsm.toml`` and ``signoff/stage1.toml`` name these netlists as the extracted
views of the three cells, so every bench that holds stage 1 simulates the extracted stage.

Extracted against schematic
---------------------------

The drawn stage costs pole-error margin. In the first cut, at ff_hot (the corner with
the least), the full-scale hold bench read 0.904 % with the extracted stage against
0.688 % on the schematic (``signoff sim`` of hold_full, trim input 0.12 V, limit 1 %).
Putting one cell back to its schematic at a time, with the other two extracted, gave
0.769 % for switches1, 0.863 % for ota1 and 0.869 % for caps1, so switches1's wiring cost
the most. Its largest term was 1.37 fF from each output onto its own summing node beside
the reset switch. Such a capacitance adds to C2 (about 1.39 pF) and moves the ratio C3/C2
that sets the pole by about twice its share. The summing node of switches1 now rises on
the C1 switch stripe alone with a vss shield beside the reset switch, which leaves
0.11 fF. The coupling from c1p_s onto outp in caps1 (2.25 fF, where the C1 top-plate
track passed the C2 units) was the largest such term left.

With the shield, the clean-clone CI run of 2026-12-23 read the following on the
extracted stage, worst corner first (schematic figures from the run before the layout in
brackets): pole error 0.675 % at ff_hot (0.575 %), full-scale pole error 0.794 %
(0.688 %), pole error at the tone's swing 0.712 % (0.617 %), loaded ota1 gain 57.62 dB at
ss_hot (57.13 dB), differential phase margin 68.6 deg at ff_hot (68.2 deg), and the
demodulated half-scale DC error 0.993 %FS at ff_hot (0.848 %FS). The last is met with
little margin. The same agree bench at ff_hot with one cell put back to its schematic at
a time (``signoff sim``, four runs side by side after the CI run) read 0.921 %FS with
ota1 from its schematic, 0.908 %FS with switches1 and 0.848 %FS with caps1, the same as
with all three from their schematics. The loss was therefore in caps1's wiring, whose
largest terms were the top-plate tracks that ran over other units (c1p_s to sum_p
59.9 fF, c1p_s to c1n_s 53.3 fF, sum_p to sum_n 21.5 fF). The demodulated mean was below
half scale at every corner (0.490 to 0.492 of full scale), on the schematic as well.

caps1 is now drawn with the cage and the shielded buses described under Cells. Apart
from each capacitor's own fringe, its extraction holds no coupling between two nets
other than vss above 0.16 fF, and each term of a p net equals its n mirror. The shields
put 127.6 fF on each summing node to vss (16.1 fF before) and 218.2 fF on each C1 node
(36.5 fF before). ``signoff sim signoff/hpdsm.toml BENCH --corner ff_hot --samples 0``
on 2026-12-24 read the following on the extracted stage, beside the figures of the runs
named above:

.. list-table::
   :header-rows: 1

   * - figure at ff_hot
     - all three from schematics
     - caps1 as first drawn (CI run)
     - caps1 redrawn
   * - agree.dc_error_pct
     - 0.848 %FS
     - 0.993 %FS
     - 0.921 %FS
   * - hold.pole_error_pct
     - 0.575 %
     - 0.675 %
     - 0.640 %
   * - hold_full.pole_error_full_pct
     - 0.688 %
     - 0.794 %
     - 0.755 %
   * - hold_swing.pole_error_swing_pct
     - 0.617 %
     - 0.712 %
     - 0.676 %

Scratch runs of the same benches at ff_hot on 2026-12-24 separate the terms. Their
configuration simulates caps1 from its schematic netlist with chosen capacitors added,
ota1 and switches1 extracted. Each old term was added with its mirror, where it has one:

.. list-table::
   :header-rows: 1

   * - caps1
     - hold.pole_error_pct
     - agree.dc_error_pct
   * - schematic
     - 0.634 %
     - 0.848 %FS
   * - with c1p_s to sum_p, 59.9 fF
     - 0.634 %
     - 0.921 %FS
   * - with c1p_s to c1n_s, 53.3 fF
     - 0.636 %
     - 0.921 %FS
   * - with sum_p to sum_n, 21.5 fF
     - 0.639 %
     - 0.921 %FS
   * - with c1n_s to sum_p, 13.6 fF
     - 0.636 %
     - 0.921 %FS
   * - with c1p_s to outp, 2.25 fF
     - 0.867 %
     - 1.139 %FS
   * - with the redrawn cell's vss load on the summing and C1 nodes
     - 0.651 %
     - 0.921 %FS
   * - with the redrawn cell's own unit fringes
     - not run
     - 0.860 %FS
   * - the first drawn extraction
     - 0.675 %
     - 0.993 %FS

The pole moves with the coupling from a C1 node onto the output of its own side. In
phase 1 c1p_s sits at vsref and in phase 2 on sum_p, so a capacitance from outp to
c1p_s acts as a small C3 wired straight, against the crossed C3 that sets the pole.
2.25 fF of it alone took the pole error from 0.634 to 0.867 %. The other terms of the
first extraction took most of that back, to 0.675 %. The large top-plate terms cost
little pole error, since c1p_s and sum_p are joined in phase 2 and both C1 nodes sit at
vsref in phase 1. The redrawn cell has no such coupling and reads 0.640 %, 0.006 % above
caps1 from its schematic. Its vss load alone, added to the schematic, reads 0.651 %.

The agree figure does not follow the size of a term. In every one of these runs, as in
the run of the redrawn cell, the 256 demodulated bits of the window (each +1 or -1) sum
to 126, a plain mean of 0.4922 of full scale. The runs differ only in where the
transitions of the bit pattern fall under the triangular window, and that alone moves
the figure between 0.848 and 1.139 %FS. The 0.921 %FS of the redrawn cell against
0.848 %FS on the schematic is a difference of this kind, with the same count of bits.
The margin of dc_conversion at ff_hot therefore rests on the phase of the pattern, which
a coupling of 2.25 fF alone carried over the limit.

Planted faults
--------------

``tests/faults/c3_straight_drawn.patch`` gives the C3 units of the array the top-plate
bus of their own half instead of the crossed one, as a slip in the table of plate nets
would. LVS of caps1 reports the two C3 groups wired differently from the schematic.

The schematic fault ``c3_straight`` wires stage 2's C3 straight
(``tests/faults/c3_straight.patch``). It was planted in stage 1's schematic while stage 1
was simulated from its schematic; once the benches simulate the extracted stage, a patch
to that schematic no longer reaches the simulation, so the fault moved to stage 2, whose
pole error it turns into 181 to 192 % at the four corners (``signoff sim`` of hold2 on a
patched copy, schematic of stage 2).
