Stage benches stopped at clock edges
====================================

What failed
-----------

After the summing switches of both stages were merged, the hold bench at ss_cold
stopped with "Timestep too small" at 2.26 us, during reset at a rising clock edge
(run ``t2_hold_ss_cold``). It had run to its end before the change (0.322 %, run
``b_hold_ss_cold``). In the first circuit the gain bench already stopped at tt
(51.25 us) and at ss_cold (32.8 us).

Cause
-----

Newton diverges inside a time step at a clock edge, as described in the tool notes,
and where it happens moves with any change of the step history, so a small edit of
the netlist moved a stop into the hold bench. Part of the cause lay in the stage
switches: every dac and chopper gate was decoded by a NAND gate and an inverter,
and the node between the two series NMOS of each NAND floats at a clock edge with
only junction capacitance on it. Such a stack node is one of the nodes that were
seen to jump by volts in one iteration.

Fix
---

Each decoded gate is now a transmission gate from the delayed phase (``ph1d`` or
``ph2d``, or their complements) controlled by ``chop`` or ``y``, with one small
device that holds the gate at its rail while the transmission gate is off. The
count is the same (three devices for each gate signal against a NAND and an
inverter for two), but no node is left floating between series devices. The
stage benches also take the breakpoint combs of the stage stimulus after every
clock and level edge.

Without the combs the hold bench then ran at ss_cold (0.322 %, run
``c_new_hold_ss_cold``) and the gain bench at tt (63.9 dB, run ``t3_gain_tt``). The
combs cost about 65 % more Newton iterations (113 800 against 67 100 for the hold
bench at tt) and move the pole error by less than 0.001 % (0.3536 % with, 0.3527 %
without, runs ``c_new_holdstim_tt`` and ``c_new_hold_tt``). With the combs every
stage bench ran to its end at every corner, as did the 20 mismatch samples of the
hold bench at tt, two of which had stopped in the first circuit.

The figures in this note come from simulations of the schematic netlists, before stage 1 was drawn.
