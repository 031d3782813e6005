Design review
=============

The plan was reviewed before design work by reading it against the specification and
working concrete cases through it. Each finding below is kept with its failing case, its
severity, the fix that the design carries and the test or run that covers it in this
project. A second review of the plan added the last three rows of the first table. The
second table holds the review of the first circuit, which read its netlists, benches and
a clean-clone sign-off run.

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
       ``.ic``, enable rising in each clock phase (rows ``ready_time`` and
       ``tail_settling``); Icarus reset test from unknown state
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
     - startup bench ``cm_error_mv`` at every corner (row ``cm_startup``)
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
     - the DAC switches and the output register both take ``y`` on ``ph2d`` rising, 15 to
       29 ns after the latch, so a decision that is late for one is late for both (this
       replaces the clk-rise register of the first circuit, see finding 9 below)
     - comparator bench with a 50 uV input at ss_cold (rows ``comparator_slow_decision``
       and ``register_after_decision``)
   * - a short low pulse on enable while running leaves ready high while the analog part
       restarts
     - medium
     - power-good is gated with enable in the always-on domain (``seq_rst_n``), so any low
       on enable resets the sequencer asynchronously
     - startup bench with a 50 ns low pulse on enable (rows ``restart_drop`` and
       ``restart_time``); Icarus bench with a 20 ns pulse

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - failing case
     - severity
     - fix
     - covered by
   * - bitstream is a clocked dynamic gate that floats for all of phase 2 (1.381 V on a
       1.32 V rail at ff_hot), chop comes from a dynamic divider node, and both change
       0.36 to 0.49 ns after the clk rise on which the receiver samples them
     - high
     - one static register bank in the comparator (cross-coupled inverters written while
       ``ph2d`` is high) holds ``bitstream`` and ``chop``, which change 16 to 30 ns after
       clk falls; ``chop`` comes from a static two-latch divider held by ``reset``; both
       pins stay low until the first ``ph2d`` edge after ready
     - ``outputs`` bench at every corner (rows ``output_margin`` and ``output_pattern``,
       a known comparator input pattern); the agree and tone posts read the pins at each
       measured clk rise (``tests/test_post.py`` reads a known pattern and refuses a pin
       that moves at the edge)
   * - every schematic was a device grid in netlist order with a label on each pin, so
       the topology could not be read from it
     - high
     - every leaf cell redrawn as a wired circuit (stacks top to bottom, halves mirrored,
       signal left to right, switch networks around their caps, reason and tt operating
       point beside each device)
     - reading; the netlists of the redrawn cells were compared device by device with the
       ones before (same devices, sizes and connectivity, internal nets renamed)
   * - whole-circuit decks stop with "Timestep too small": Newton diverges in a step at
       a clock or delayed-phase edge, and ngspice 45 retries from the diverged iterate
     - high
     - breakpoint combs generated with the clock and enable sources
       (``benches/stimulus.py``) in every whole-circuit and stage deck; the comparator is
       never evaluated while the stages are at reset, so no latch is handed a tie; every
       bistable on ``vdd_sw`` is cleared by ``reset`` through the rail ramp; no dynamic
       node is left
     - every whole-circuit deck runs to its end in CI at each of its corners; stops met
       while working are recorded in the note "Whole-circuit transient convergence and cost"
   * - the whole circuit costs 3.3 to 3.9 s of CPU a cycle, so the 2048-cycle tone record
       needs about 2 h against the bench's 40 minutes
     - high
     - shared summing-side switches in both stages (17 MOS fewer) and leaner OTA CMFB
       switches (10 fewer) pay for the static register bank and divider (22 more), 306 MOS
       in all; the clock comb keeps its corners only where the circuit switches, a third
       fewer Newton iterations a cycle; the record is run once outside CI by
       ``make tone-record``
     - ``cost`` bench figure and CI wall time in the README; the full record in
       the attempts "Tone record in CI (tone_conversion)"
   * - the closed-loop step fit read a common-mode kick that decays without ringing as
       6.7 deg; the differential margin was 57.9 deg at ff_hot
     - medium
     - loop gain in AC with the switches frozen in phase 2 and every real load, broken by
       Tian's injection in each C2 unit (differential) and in both sense caps (common
       mode)
     - ``stability`` bench at every corner (rows ``stability`` and ``cm_stability``)
   * - pole error at the operating swing: the hold bench held 0.26 V, the error grows at
       0.66 V, and stage 2's pole was measured nowhere
     - medium
     - hold cases at the largest held-state step of the -6 dBFS tone (0.654 V, loop
       model), at two full scales (0.8 V) and for stage 2
     - ``hold_swing``, ``hold_full`` and ``hold2`` benches at every corner (rows
       ``pole_error_swing``, ``pole_error_full`` and ``pole_error_stage2``)
   * - ota1 branches carried 3 uA against a 28 uA tail, so a 0.72 V step slewed for 250
       to 300 ns of the 485 ns phase at ss_hot
     - medium
     - ota1 tail 21 units and each branch 7.5 uA (38.5 uA in all at tt)
     - ``ota1_slew`` bench at every corner (row ``stage_settling``); gain and hold rows
   * - ``cmfb_init`` tied the CMFB node to ``vbcm``, so the output common mode was not
       regulated while reset was held (0.341 V at ss_hot)
     - low
     - the sense caps stay on the outputs from bias release and the refresh caps are
       precharged across the reference, so the loop regulates through reset;
       ``cmfb_init`` is kept on the ports and drives nothing inside the OTAs
     - ``stage_cm_startup`` bench (row ``stage_cm_startup``) and the startup bench
       (row ``cm_startup``) at every corner
   * - the documents claimed 200 ns margin for ready, which changes a gate delay after
       clk rises, and gave no rule for enable during the supply ramp
     - low
     - the README states ready's hold margin; enable waits for vdd in range
     - reading only
