Output common mode while reset is held
======================================

What failed
-----------

In ``cm_startup`` the output common mode of stage 1 was 0.230 V at ss_hot and
0.418 V at tt when reset was released (runs ``cm_before_ss_hot`` and
``cm_before_tt``, schematic). At the ready edge it was back within 12 to
14 mV, but only through the refresh of the first cycles after release.

Cause
-----

During ``cmfb_init`` the sense caps were parted from the outputs and the CMFB
node was tied to ``vbcm``. The sinks then carried their replica current
whatever the outputs did, so the common mode drifted to wherever the PMOS and
NMOS currents balanced against the output resistance.

Fix
---

The sense caps sit on the outputs at all times and the tie is removed, so the
loop regulates from the moment the bias is released. The refresh caps keep
charging across the reference (``refn``, ``refp`` against ``vbcm``) in phase 2,
which precharges the sense caps over the five cycles of reset without ever
shorting them. The release error is now 10.7 to 31.2 mV and the error at the
ready edge 3.2 to 8.7 mV at the four corners (runs ``cm_startup_*``).
``cmfb_init`` and ``cmfb_init_b`` stay in the port list of both OTAs but drive
nothing inside them.
