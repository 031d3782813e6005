Chopper divider crowbar current at ff_hot
=========================================

What failed
-----------

The first run of the true single-phase divider for ``chop`` gave ``idd_sw_ua`` of
10.4 in ``clockgen_phases`` at ff_hot, against 1.4 at tt. Nearly all of it, 7.9 uA on
average, flowed through the PMOS of the output stage. At the end of a 500 ns clock
phase ``chop`` sat at 0.14 V instead of 0 V.

Cause
-----

The evaluation node ``t2`` is dynamic while ``clk`` is high. When it should stay high,
the falling edge of ``chop`` coupled it down through the gate-drain capacitance of
the output stage and leakage took it to 0.7 V, so both output devices conducted.
When it should be low, ``t1`` fell as soon as ``chop`` rose and cut the discharge path
early, which left ``t2`` at 0.27 V.

Fix
---

A weak keeper PMOS (0.15/1 um, gate on ``chop``) holds ``t2`` high while ``chop`` is low
and is off in the other state. The input-stage NMOS is slowed to 0.15/1 um and the
evaluation pair widened to 0.6 um, so ``t2`` reaches 0 V before ``t1`` falls. The
supply current at ff_hot dropped to 2.7 uA and ``chop`` holds within 0.1 V of the
rails. The run that showed the failure was ``clockgen_phases`` at ff_hot in
``build/signoff/lean_clockgen_phases``, schematic netlist.
