Clock generator power-down current at ff_hot
============================================

What failed
-----------

With one NMOS of 0.15/0.4 um in each non-overlap delay inverter, ``ipd_na`` of
``clockgen_phases`` was 18.4 at ff_hot, against 2.6 for the earlier cell.

Cause
-----

The delay inverters sit on ``vdd`` so that their outputs stay high in power-down
and hold ``ph1d`` and ``ph2d`` low without clamps. Their NMOS then sees the full
supply with the gate at 0 V. A channel longer than the minimum has a lower
threshold and leaks about ten times more at ff_hot.

Fix
---

Each delay inverter uses a stacked pair of minimum-length NMOS (0.15/0.13 um). The
pair carries about the same current as the single 0.4 um device, so the gaps are
unchanged, and ``ipd_na`` at ff_hot fell to 9.2. The rest is mostly the two always-on
inverters for ``ph1d_b`` and ``ph2d_b``. The run that showed the failure was
``clockgen_phases`` at ff_hot in ``build/signoff/lean_clockgen_phases``, schematic
netlist.
