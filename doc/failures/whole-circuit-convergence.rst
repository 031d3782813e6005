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
one the tone record runs with. The search is in ``doc/attempts/tone-conversion.rst``.

Still open
----------

The whole circuit still stops now and then with "Timestep too small" at a rising
clock edge (exactly at the source's corner) or at a ``ph1d`` or ``ph2d`` edge, with
the sequencer in Icarus ("cause unrecorded") and with the kit-cell sequencer
("trouble with node ibias", which is only the first free node that Newton's check
meets). A stop is repeatable for a given deck, but any change of the step history
(stop time, start of saving) moves it. On a 40 us copy of the cost deck with the
kit-cell sequencer, which stopped at 31.25 us at the sign-off options, the following
were tried one at a time and all stopped earlier or at the same edge: ``itl4=100``,
trapezoidal steps at reltol 1e-4, ``maxord=1``, ``abstol=1e-10 vntol=1e-5``,
``vntol=1e-7 abstol=1e-13``, reltol 3e-5, ``rshunt`` of 1e9 or 1e10, ``gmin=1e-9``
and ``cshunt`` of 1e-15 (one run of ``cshunt=1e-16`` reached 40 us). Every stop
happened with some internal stack nodes (the delay inverters' NMOS pairs, the
comparator's output stage, the sequencer cells) 0.1 to 0.18 V beyond a rail after a
gate edge. A clock without corners (a tanh of a sine with 2 ns edges) moved the first
stop to 1.25 us, during a clock edge, so the source's breakpoint is not the cause.
With ``vdd_sw`` tied to ``vdd`` inside a copy of the core the same deck ran to
18.2 us, which points at the switched rail and its header but does not prove it.
The cause is not found yet.

A bisection on a 40 us copy of the cost deck (kit-cell sequencer, the clock without
corners, first stop at 1.25 us) narrowed it to two pairs of blocks. With both
stages and the comparator replaced by fixed sources the deck still stopped at
1.25 us. With only the power control and the kit-cell sequencer left it stopped at
the enable edge (1.01 us, as ``vdd_sw`` rises), and with only the clock generator
and the bias on ideal rails it stopped at a clock edge (22.2 us); the clock
generator alone ran all 40 us, and the whole circuit without the sequencer ran to
34.2 us. Each of those stops names a node that sits near 0 V (``ibias`` with the
bias clamped, or ``clk``), where Newton's test allows only about 1 uV.

Two changes each removed some of the stops in those reduced decks. With the kit's
gate-current switch of the thin-oxide MOS turned off in a copy of the models, the
clock generator and bias deck ran all 40 us and the power control and sequencer
deck ran to 25.7 us. That copy served only the search and is not used. With
``vntol=1e-4`` the clock generator and bias deck ran all 40 us too, as did the
40 us cost deck with the sequencer in Icarus, a hold mismatch sample and the gain
deck at tt that had stopped before. The kit-cell cost deck still stopped (36.3 us
against 31.3 us), and so did the startup deck (4.75 us against 2.25 us). The
whole-circuit decks now set ``vntol=1e-4``. A tolerance of 100 uV is small against
their figures (4 mV for 1 %FS of the demodulated mean) but not against the summing
node of the gain bench (about 0.4 mV), so the stage benches keep the default.
