Whole-circuit transient convergence and cost
============================================

What failed
-----------

The first whole-circuit run (agree deck, tt) stopped with "Timestep too small" one
cycle after reset release, and at the enable edge with reltol 1e-3. Where it ran, it
took about 25 s of CPU for each 1 us cycle: about 1000 timepoints a cycle and
2.7 ms for each Newton iteration.

Cause
-----

Every PSP device costs about 10 us an iteration whatever its size, and the first
cuts held about 520 of them. Most timepoints fall in the 20 ns after each clock
edge, where the phase generator, the comparator, the switches and the slewing OTAs
all move. Nodes held only by capacitors (switched plates, the CMFB nodes, the
switched rail in power-down) made the matrix near singular at the edges.

Fix
---

``rshunt=1e12`` in the sign-off options gives every node a path to ground of
1 TOhm, which is negligible against the 450 ns settling window. The clock
generator, comparator, OTAs and stage switches were cut from 513 to about 360
devices (309 MOS with the sequencer in Icarus).

Trapezoidal steps at reltol 1e-3 halved the iterations of a 10-cycle run, but the
longer records then stopped with "Timestep too small; cause unrecorded" at a clock
edge (5.26 us in the tone deck) and, with ``xmu=0.4``, at the enable edge. Gear at
reltol 5e-4 or 1e-3 without a step limit stopped the same way (36.3 us and 1.03 us).
Every whole-circuit deck now runs with the sign-off options, gear at reltol 1e-4,
and a 10 ns step limit; that setting ran all 40 us of the cost deck and is the
one the tone record runs with. The search is in the attempts "Tone record in CI (tone_conversion)".

Options tried before the cause was known
----------------------------------------

On a 40 us copy of the cost deck with the kit-cell sequencer, which stopped at 31.25 us
at the sign-off options, each of these only moved the stop: ``itl4=100``, trapezoidal
steps at reltol 1e-4, ``maxord=1``, ``abstol=1e-10 vntol=1e-5``, ``vntol=1e-7
abstol=1e-13``, reltol 3e-5, ``rshunt`` of 1e9 or 1e10, ``gmin=1e-9`` and ``cshunt`` of
1e-15. Every stop happened with some internal stack nodes (the delay inverters' NMOS
pairs, the comparator's output stage, the sequencer cells) 0.1 to 0.18 V beyond a rail
after a gate edge. ``vntol=1e-4`` ran some of the reduced decks and is kept in the
whole-circuit decks (100 uV against 4 mV for 1 %FS of the demodulated mean). The stage
benches keep the default, since the summing-node error of the gain bench is about 0.4 mV.

Cause found
-----------

Inside a time step at a clock or delayed-phase edge Newton diverges: the kit's PSP
model has no voltage limiting, a gate-driver or series-stack node overshoots by volts in
one iteration, and ngspice 45 then retries every smaller step from that diverged
iterate, not from the last accepted point, so every retry fails. The node that the
message names is only the first one the convergence test reads. The circuit's own
solution exists at every such step (tool notes, ngspice section).

Breakpoint combs
----------------

Every whole-circuit and stage deck includes a stimulus file that ``benches/stimulus.py``
writes from one table of clock and level edges. Besides the clock and the enable or
sequencer-level sources it holds two PWL sources of 0 V into 1 kOhm. The clock comb puts a
corner every 0.2 ns for 3 ns after each clk edge, every 0.5 ns up to 5 ns and every 1 ns
from 9 to 32 ns, and repeats every period. The level comb puts one every 0.1 ns for 3 ns and
every 0.5 ns up to 100 ns after t = 0 and after each level edge. At each corner ngspice
drops to first order and restarts with at most a tenth of the gap to the next corner, so no
step reaches across an internal edge from a far point.

The spans of the clock comb hold the circuit's own edges at every corner. The table gives
where the nets crossed half the supply in cycles 17 to 24, in ns after the start of the clk
edge (``signoff sim`` at each corner of a copy of the cost deck cut to 24 us that saved the
phases, run folders ``edges_tt``, ``edges_ss_cold``, ``edges_ss_hot`` and ``edges_ff_hot``
under ``/work/runs/comb``, 2026-12-24, extracted stage 1).

.. list-table::
   :header-rows: 1

   * - corner
     - after clk rises: ph2 and latch
     - after clk rises: ph2d to ph1d_b
     - after clk falls: ph1, latch and the decision
     - after clk falls: ph1d to bitstream
   * - tt
     - 0.77 to 0.86
     - 13.26 to 18.72
     - 0.90 to 1.96
     - 13.60 to 19.79
   * - ss_cold
     - 0.89 to 1.09
     - 16.71 to 24.99
     - 1.08 to 3.00
     - 17.01 to 26.48
   * - ss_hot
     - 0.86 to 1.05
     - 19.12 to 27.75
     - 1.05 to 2.37
     - 19.53 to 29.41
   * - ff_hot
     - 0.70 to 0.76
     - 11.18 to 16.17
     - 0.79 to 1.38
     - 11.47 to 16.82

The slowest decision seen was the first one after reset at ss_cold, 4.0 ns after clk fell.
A decision from a nearer tie than any seen would fall between the spans (5 to 9 ns), where
the steps are limited only by the truncation error.

Until 2026-12-24 the clock comb put a corner every 0.1 ns for 3 ns and every 0.5 ns up to
40 ns after each clk edge, 210 corners a period against 88. The figures of the CI run of
2026-12-23 come from that comb. The present one takes about a third fewer Newton
iterations, and the whole-circuit decks gave the same figures with it (attempt 5 in the
attempts "Tone record in CI (tone_conversion)").

The combs move only where the steps fall. The hold deck at tt gives a pole error of
0.4605 % with them and 0.46065 % without (``signoff sim`` of ``hold`` and of a copy on a
stimulus without combs, schematic). The clock generator, comparator and power-control
decks at tt moved by less than 2 % (``gap_min_ns`` 4.6089 and 4.6074, the 50 uV decision
0.977 and 0.998 ns).

Stops met with the combs
------------------------

Each stop below was met in a copy of ``benches/cost.sp`` at tt, schematic, while the
comb and the options were being chosen. The node named is the one found furthest past a
rail at the last accepted point, read from a copy that saved every node.

.. list-table::
   :header-rows: 1

   * - options and comb
     - circuit
     - stop
     - what moved
   * - reltol 1e-3, no step limit, no comb
     - first circuit
     - 3.26 us
     - not read
   * - reltol 1e-3, no step limit, comb 0.25 ns to 5 ns and 2 ns to 25 ns
     - static register bank
     - 22.261 us, 11 ns after a clk rise
     - ``ph2d`` falling through 0.66 V, the delay stack node ``xclk.dly2_s`` at -0.16 V
   * - reltol 1e-3, no step limit, comb 0.1 ns to 3 ns and 0.5 ns to 25 ns
     - static register bank
     - 23.764 us, 13.5 ns after a clk fall
     - the ``ph1d`` fall (not saved)

The same copies with the first circuit ran all 40 us at 2.3 to 3.3 s of CPU a cycle,
because its delayed edges came within 5 ns of clk. The static register bank and divider
moved the delayed edges to 12 to 30 ns after clk, past those windows. With the sign-off
options (gear, reltol 1e-4) and a 10 ns step limit, the 0.1 ns and 0.5 ns comb ran every
whole-circuit deck that was tried to its end: ``cost``, ``agree`` at tt and ss_cold,
``startup`` and ``active`` at tt. Those are the settings that the decks carry.

Cost of the combs
-----------------

On the first circuit at tt the cost deck took 4.35 s of CPU a cycle without a comb and
4.79 s with the 25 ns comb, at the sign-off options and a 10 ns step limit. At
reltol 1e-3 without a step limit the comb took 3.34 s a cycle (1825 Newton iterations and
554 timepoints), a sparser comb 2.26 s, and no comb 0.67 s until it stopped. About 90 %
of the timepoints fall inside the comb windows, about four for each corner.

With the present circuit at the sign-off options, the cost deck at tt took 3673 Newton
iterations and 1254 timepoints a cycle with the former clock comb and 2492 and 788 with the
present one (runs ``base_tt`` and ``v3_cost_tt``, 2026-12-24, extracted stage 1). The
present comb ran the cost deck, ``agree`` and ``startup`` to their ends at all four corners.
The variants that were measured are in attempt 5 of the attempts "Tone record in CI
(tone_conversion)".
