Gain of ota1 at wcs resistors
=============================

What failed
-----------

At the crossing of fast transistors with slow passives (ff, 1.32 V, 85 C, wcs
resistors and capacitors) the gain bench read 54.42 dB, against the
specification's 55 dB (``make crossings``, schematic). The four sign-off corners
gave 56.11 dB at worst (ss_hot).

Cause
-----

Splitting the passive corner put the whole loss on the resistors: 54.40 dB with
wcs resistors and bcs capacitors, 57.29 dB with bcs resistors and wcs capacitors.
The NMOS cascode bias ``vbnc`` is a diode in series with ``RN``, so a high sheet
resistance lifts ``vbnc``, and at the low end of the +-0.42 V swing the NMOS
cascodes of ota1 leave saturation. The 42u length of ``RN`` had been chosen to
keep the folding sinks out of the triode region at ff_hot with bcs resistors only
(see the note "Gain of ota1 with the larger branch current").

Fix
---

``RN`` went from 42u to 39u, which puts ``vbnc`` at 0.42 V at tt (0.44 V before).
The length is a compromise, because ``vbnc`` also biases the cascodes of ota2,
whose sinks then sit closer to the triode region. The two ends were measured with
``signoff sim`` on the schematic:

.. list-table::
   :header-rows: 1

   * - ``RN``
     - gain, ff_hot_wcs
     - gain, ss_hot
     - stage-2 pole error, ss_hot_bcs
   * - 42u
     - 54.42 dB
     - 56.11 dB
     - 0.809 %
   * - 39u
     - 55.80 dB
     - not run
     - 0.885 %
   * - 36u
     - 57.03 dB
     - 57.68 dB
     - 1.050 %
   * - 32u
     - 57.87 dB
     - 56.95 dB
     - not run

At 39u both crossings meet their limits, with 0.8 dB and 0.11 % to spare. A cascode
bias that tracks the MOS corner instead of the sheet resistance would remove the
compromise and is not built yet.
