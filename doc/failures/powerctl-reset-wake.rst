Integrator reset released while the switched rail ramps
=======================================================

What failed
-----------

With the sequencer's ``reset_req`` taken from an inverter on ``vdd_sw``, as the kit-cell
sequencer drives it, ``reset`` fell to 0 V when enable rose and came back only once
``vdd_sw`` had reached 0.66 V. In the ``outputs`` deck at tt it was below vdd/2 from
1.5 ns to 21.2 ns after enable, and ``reset_wake_v`` of ``powerctl_sequence`` read 0 V.
The integrators left reset for that time, and every clamp on ``reset`` let go just as
the latches on ``vdd_sw`` began to resolve.

Cause
-----

``reset`` was the NOR of ``pd`` and ``reset_req``, inverted. ``pd`` falls as soon as enable
rises, while ``reset_req`` comes from a gate on the rail that is still ramping, so it is
below the trip point of the always-on NOR for the first part of the ramp. The bench had
hidden this, because its ``reset_req`` source stayed low until 1 us after enable.

Fix
---

The NOR takes ``power_good_b`` in place of ``pd``. ``power_good_b`` is high in power-down
and until ``vdd_sw`` passes the detector's threshold, and by then ``reset_req`` is high.
``powerctl_sequence`` now drives ``reset_req`` from an inverter on ``vdd_sw``, and
``reset_wake_v`` reads vdd at every corner. The runs that showed the failure were
``powerctl_sequence`` and a draft of ``outputs`` at tt with the earlier powerctl netlist,
schematic.
