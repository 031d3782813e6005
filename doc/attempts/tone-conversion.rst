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

Attempt 4: the repaired circuit with breakpoint combs, full record outside CI
----------------------------------------------------------------------------

Changed: the repairs of the first circuit's review (registered outputs, static chop
divider, no tie handed to a latch, every bistable on ``vdd_sw`` cleared through the
rail ramp) and a breakpoint comb generated with the clock and enable sources (0.1 ns
steps for 3 ns and 0.5 ns steps to 40 ns after each clock edge). 306 MOS.

Run: ``make tone-record`` (``signoff sim`` of ``benches/tone.sp`` at tt, 2048 cycles
after ready, schematic), started 2026-12-23 at 13:28 on a machine shared with the CI
run and the crossings, and the cost bench at tt.

Figure: the record ran to its end. SNDR 58.63 dB against the specification's 50 dB.
11,239 s of user CPU for the whole make target (3 h 7 min) in 3 h 35 min of wall time. The cost bench gives
5.8 s of CPU a cycle, about 3700 Newton iterations and 1250 timepoints a cycle.

Analysis of the cost in CI: 3700 iterations a cycle x 306 MOS x about 5.1 us a PSP
evaluation is 5.8 s a cycle, so about 2080 cycles need 3.3 hours of CPU on one thread,
five times the bench's 40 minutes. About 90 % of the timepoints fall in the 50 ns after
a clock edge, where the comb restarts the step at a tenth of its spacing at every
breakpoint. A sparser comb ran at 2.26 s a cycle but stopped at 22.261 us on a ``ph2d``
edge, so the record can meet its 40 minutes only with about a fifth of the iterations or
devices a cycle.

Attempt 5: a clock comb only where the circuit switches
-------------------------------------------------------

Changed: the clock comb keeps corners only in the spans after each clk edge where the
circuit's own edges fall at some corner (the table in the note on whole-circuit
convergence). Four spacings were measured, given as the corner spacing from 0 to 3 ns,
from 3 to 5 ns and from 9 to 32 ns after each clk edge. The level comb is unchanged.

Run: the cost bench (``signoff sim`` of ``benches/cost.sp``, extracted stage 1,
2026-12-24, three or four runs side by side on the shared machine), then ``agree`` and
``startup`` at all four corners and every other bench of the sign-off at every corner with
the adopted comb.

.. list-table::
   :header-rows: 1

   * - comb
     - corner
     - iterations a cycle
     - timepoints a cycle
     - CPU a cycle (s)
   * - former: 0.1 ns to 3 ns, 0.5 ns to 40 ns
     - tt, ss_cold, ss_hot, ff_hot
     - 3673, 3616, 3514, 3598
     - 1254, 1219, 1191, 1254
     - 5.65, 5.09, 4.93, 5.08
   * - 0.1, 0.5, 0.5 ns
     - tt
     - 3206
     - 1065
     - 4.57
   * - 0.1, 0.5, 1 ns
     - tt
     - 2765
     - 900
     - 3.96
   * - 0.2, 0.5, 1 ns (adopted)
     - tt, ss_cold, ss_hot, ff_hot
     - 2492, 2458, 2354, 2486
     - 788, 770, 743, 789
     - 3.56, 3.87, 3.68, 3.99
   * - 0.1 ns to 1.5 ns, 0.25 ns to 3 ns, 0.5, 1 ns
     - tt
     - 2598
     - 824
     - 3.75
   * - 0.2 ns to 3 ns, then gaps from 0.5 ns growing by 1.15 to 32 ns
     - tt, ss_cold, ss_hot, ff_hot
     - 2350, 2376, 2209, 2304
     - 729, 733, 691, 716
     - 4.35, 4.22, 3.81, 4.22

Figure: the adopted comb takes about a third fewer iterations a cycle than the former one
at every corner. Every deck ran to its end with it, and agree and startup gave the former
comb's figures at all four corners (for example dc_error_pct 0.993 %FS at ff_hot and
ready_us 14.95 us at tt, with the former caps1 layout). The geometric comb took a few
per cent fewer iterations still, but its long decks had not all ended when the adopted comb
was chosen. At about 3.6 s of CPU a cycle the 2048-cycle record still needs about 2 hours,
so the row stays open in CI.

Where it stands
---------------

The record meets the specification's 50 dB outside CI (attempt 4). In CI the same bench
needs about 2 hours of one core after attempt 5, so it is ended by its time-out, now
15 minutes because a longer one only holds a core that the other benches need. The row
stays open with five recorded attempts. The PSP device load takes about 88 % of the CPU,
and the timepoints cluster after each clock edge.
