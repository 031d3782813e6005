Clock generator delay capacitors stall the time steps
=====================================================

What failed
-----------

The whole-circuit and stage benches stopped with "Timestep too small", reported
as "cause unrecorded" or as "trouble with node ibias", about 8 ns after a rising
clock edge: in ``hold`` at ss_hot and in 5 of its 20 mismatch samples at tt, in
``gain`` at ss_cold, and in the 2048-cycle tone record at 51 us and at 289 us.

Cause
-----

The last accepted steps before each stop show ``dly2`` ramping towards the
threshold of the ``ph2d`` inverter. The delay node is charged by a weak device into
a 16 x 16 um ``cap_cmim``, and the kit models that capacitor with a 55 mOhm series
resistor and an inner node. In a copy of the failing mismatch sample (``hold``,
tt, sample 1, schematic), the run ran to its end with either of the two delay
capacitors replaced by an ideal capacitor of the same value or by a copy of the
kit model without its series resistor; with the kit model it stopped at 2.26 us.
Newton's check names the first free node that moved, ``ibias``, so the message
points away from the cause.

Fix
---

Each delay node carries the gate of a 6 x 6 um PMOS whose source, drain and well sit
on ``vdd``, about 0.55 pF while the node is below 0.8 V. A first fix with an NMOS
and a PMOS of 4.2 x 4.2 um ran the same failing sample to its end (pole error
0.44 %), but the NMOS gate, high in power-down, raised ``ipd_na`` at ff_hot from
61.4 to 202.4. The PMOS alone sees no gate voltage in power-down. ``clockgen_phases``
gives a smallest gap of 3.92 ns at ff_hot (at least 3 ns in the plan) and at least
15.6 ns from latch to ``ph2d``; ``powerdown`` gives 61.4 nA at ff_hot. All figures are
from ``signoff sim`` on the schematic. The whole circuit still stops now and then,
see the whole-circuit convergence note.
