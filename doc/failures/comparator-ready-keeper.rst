Ready latch stuck between the rails at ss_cold
==============================================

What failed
-----------

In the ``outputs`` deck at ss_cold, ``ready_held`` sat at 0.31 V through phase 1 after ready
rose, ``ready`` itself was pulled down to 0.90 V and ``vdd_sw`` sagged to 1.056 V. No bit
reached the pins (11 pattern errors of 12).

Cause
-----

The keeper of the ready latch was 0.15/0.5 um. Longer channels have a lower threshold in
this process, so that NMOS carried more current at -40 C than the 0.3 um pass pair and the
ready pass gate of powerctl in series could overcome.

Fix
---

The keeper is 0.15/2 um and the pass pair 0.6 um. ``ready_held`` now follows ``ready`` at
every corner and ``outputs`` reads no pattern error. The run that showed the failure was
``outputs`` at ss_cold, schematic.
