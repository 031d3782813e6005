Tone record in CI (tone_conversion)
===================================

The row asks for the SNDR of a 2048-cycle whole-circuit record at tt, run by
``signoff run`` in CI. The record needs 2048 cycles after ready plus about 20 cycles
of start-up. Every attempt below ran a copy of ``benches/tone.sp`` cut to 40 us with a
stop at 20 us, so that the CPU time of cycles 20 to 40 (after ready) could be read
from ngspice's own timers, at tt on the schematic netlists (``benches/cost.sp`` is
the committed form of that deck). Each run used one thread on a machine shared with
other runs, so the times are within about 1.5x of an idle machine.

Attempt 1: trapezoidal steps at reltol 1e-3
-------------------------------------------

Changed: the whole-circuit decks set ``method=trap reltol=1e-3`` (the setting of the
first session), against gear at reltol 1e-4 in the sign-off options. A 10-cycle run
had needed half the iterations of gear.

Run: ``signoff sim`` of the cost deck with that option line (run folder
``cost_trap3``) and a variant with ``xmu=0.4``.

Figure: both stopped with "Timestep too small", at 5.26 us (a clock edge) and at
1.01 us (the enable edge), about 10 Newton iterations a timepoint before that. No
cycle cost could be read.

Attempt 2: gear at reltol 1e-4 with a 10 ns step limit
------------------------------------------------------

Changed: the decks take the sign-off options (gear, reltol 1e-4, ``rshunt=1e12``)
and keep a 10 ns step limit. Looser variants (gear at 5e-4 or 1e-3 without the step
limit) stopped at 36.3 us and 1.03 us.

Run: cost deck ``c_gear4``, then the full 2048-cycle tone deck.

Figure: 5.64 s of CPU a cycle (112.8 s for cycles 20 to 40), about 1120 timepoints
and 3800 iterations a cycle. The full record stopped at 51.25 us with "Timestep too
small". At that cost the record would need about 3.3 hours.

Attempt 3: XSPICE truncation tolerance and the delay capacitors
---------------------------------------------------------------

Changed: ngspice lowers ``trtol`` from 7 to 1 for a whole circuit that holds an
XSPICE device (the sequencer in Icarus); ``set xtrtol=7`` in the sign-off
initialisation keeps the default. The MIM delay capacitors of the clock generator,
whose series resistor stalled the time steps of the stage benches, were replaced by
MOS gate capacitance (see the note on the MIM delay capacitors of the clock generator).

Run: cost deck ``c_gear4`` under ``xtrtol=7``, then the full tone deck, before and
after the clock generator change.

Figure: 4.0 s of CPU a cycle (80.2 s for cycles 20 to 40), 45 % fewer timepoints and
39 % fewer iterations than attempt 2. The full record stopped at 289.3 us before the
clock generator change. After it, the stage benches ran at every corner, but the
whole circuit still stopped now and then at a clock edge or at a ``ph1d`` or ``ph2d``
edge (the cost deck at 39.25 us; the kit-cell version at 31.25 us).

Where it stands
---------------

At 4.0 s a cycle the record costs about 2.3 hours of CPU on one thread, against the
bench's 40-minute limit in CI, and it is not yet robust against the stops above.
The row stays open. Where the time goes: the PSP device load takes about 88 % of the
CPU (about 1.2 to 1.7 ms an iteration for about 300 MOS), and the timepoints cluster
in the 20 ns after each clock edge.
