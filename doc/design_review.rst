Design review
=============

The plan was reviewed before design work by reading it against the specification and
working concrete cases through it. Each finding below is kept with its failing case, its
severity, the fix that the design carries and the test or run that covers it in this
project. A second review of the plan added the last three rows.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - failing case
     - severity
     - fix
     - covered by
   * - SNDR at -6 dBFS with both NTF zeros at fs/2 reaches only 54.2 to 55.6 dB before
       thermal noise, against 56 dB
     - high
     - resonator cap Cg (13 fF, crossed into the stage-1 summing nodes) spreads the zeros;
       stage-1 unit cap 350 fF and ota1 current 39 uA hold thermal noise down
     - ``tests/test_model.py`` (the chosen sign of g beats g = 0 and the wrong sign);
       tone bench on transistors at tt; model bench at every corner (not built yet)
   * - power-down: nets held high on drivers powered from ``vdd_sw`` forward-bias their
       drain junctions and power the dead rail back up
     - high
     - nothing driven from ``vdd_sw`` is pulled high; NMOS clamps on nets low in
       power-down; always-on gates on ``vdd`` for the few nets high in power-down; NMOS
       pull-down on ``vdd_sw``
     - powerdown bench at every corner, printing ``ipd_na`` and ``vdd_sw_mv``
   * - enable rising: sequencer flops wake in a stale state as ``vdd_sw`` ramps and raise
       ready before the bias is released
     - high
     - always-on power-good detector holds the sequencer in asynchronous reset until the
       rail is up
     - startup bench at every corner with every sequencer flop started at ones by
       ``.ic``, enable rising in each clock phase (open: the deck stops with
       "Timestep too small" before ready); Icarus reset test from unknown state
   * - CI time: a 2048-cycle whole-circuit record at 1.3 to 4.7 s per cycle overruns the
       run limit
     - medium
     - cost per cycle measured first; long runs hold the sequencer in d_cosim; device
       count of the clock generator, comparator and power control cut
     - cost per cycle (``benches/cost.sp``, about 4 s a cycle at tt) and CI wall time
       in the README; the record is still over the CI limit
   * - pole error at ss_hot and over mismatch: budget reached 0.85 % against 1 %
     - medium
     - budget recomputed at 0.77 %; ota1 gain and settling budgets at ss_hot
     - hold bench at every corner and over 20 mismatch samples
   * - CMFB start-up: sense caps shorted in reset leave the output common mode 25 to
       42 mV off at ready
     - medium
     - sense caps precharged across the capacitive CMFB reference while reset is held
       (``cmfb_init``), never shorted
     - startup bench ``cm_error_mv`` at every corner (open: the deck stops before
       ready)
   * - half-scale DC reads -0.5 FS because ``chop`` read at clk rising already shows the
       next polarity
     - medium
     - ``chop`` is registered with ``y`` in one register bank on the same edge
     - agree bench ``dc_error_pct``; ``tests/test_post.py`` demodulates a known bit
       pattern and its pairing with the next chop bit
   * - early and delayed phases read the wrong way round put signal- and chop-dependent
       charge on C1
     - low
     - ``ph1`` and ``ph2`` drive the summing-side switches and open first
     - hold bench (pole error), offset bench (not built yet)
   * - power-down: every PMOS gate of the input and reference switches sits low, so
       refp drives refn and the inputs through two conducting switches
     - high
     - the PMOS gates of every switch on ``inp``, ``inn``, ``refp`` and ``refn`` are
       driven by always-on gates that are high in power-down (``ph1d_b``, ``ph2d_b``,
       the chopper and DAC decoding in the stage switches)
     - powerdown bench ``pin_leakage_na`` (row ``pin_leakage``)
   * - the bitstream register captured ``y`` 10 ns after clk fell while a slow decision
       could still change what the DAC integrates
     - medium
     - ``y`` and its chop bit are registered on the rising edge of clk, at the end of
       phase 2, after the DAC has integrated; the receiver samples on the next rising edge
     - comparator bench with a 50 uV input at ss_cold (row ``comparator_slow_decision``)
   * - a short low pulse on enable while running leaves ready high while the analog part
       restarts
     - medium
     - power-good is gated with enable in the always-on domain (``seq_rst_n``), so any low
       on enable resets the sequencer asynchronously
     - startup bench with a 50 ns low pulse on enable (rows ``restart_drop`` and
       ``restart_time``, open: the deck stops before the pulse); Icarus bench with a
       20 ns pulse
