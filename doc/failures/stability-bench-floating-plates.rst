Operating point of the loop-gain bench
======================================

What failed
-----------

The first loop-gain runs gave 18 deg at ss_hot and 24 deg at ff_hot with
unity-gain frequencies near 17 MHz, and at ss_cold the operating point failed
every homotopy and ended on a clipped transient solution (runs ``lg_a_*`` and
``lg_b_ss_cold``, schematic).

Cause
-----

With the switches frozen in phase 2, the output-side plates of C3, the
resonator plates and the stage-2 input plates have no DC path. They settled
near 0.9 V, where the NMOS switch that shorts each pair was nearly off, so
C3 vanished from the summing-node load. Tying them to 0.5 V made the DC
solution fail at ss_cold.

Fix
---

The bench gives every floating plate its phase-1 level through a 100 MOhm
resistor and a 1 MH choke, and starts the DC solution there with a nodeset.
It checks the output common mode, the tail currents and, after every sweep,
that the sweep ran on the same operating point.
