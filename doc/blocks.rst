Blocks and ports
================

Every leaf cell is an xschem schematic in ``xschem/``, netlisted by ``make`` to
``build/spice/CELL.spice``. The upper levels (stage1, stage2, hpdsm) are SPICE in
``spice/``. Port order in each table is the order of the subcircuit.

Supplies and domains
--------------------

``vdd`` is the macro supply (1.08 to 1.32 V). ``vdd_sw`` is the switched rail made by
powerctl. It is pulled to ``vss`` in power-down. The clock generator, the comparator
and the sequencer sit on ``vdd_sw``. Gates that must hold a defined level in
power-down (always-on gates) sit on ``vdd`` and are built from stacked long-channel
devices. No net driven by a ``vdd_sw`` gate is ever pulled high. Nets that are low in
power-down get an NMOS clamp gated by ``pd``.

Every PMOS gate of a switch on ``inp``, ``inn``, ``refp`` or ``refn`` is high in
power-down, so the sources see no DC path through the macro.

Levels
------

==================  ==========================================
quantity            value
==================  ==========================================
refp, refn          0.8 V, 0.4 V (full scale 0.4 V differential)
input common mode   0.6 V
output common mode  0.5 V (both OTAs)
summing reference   ``vsref``, 0.25 V
ibias               5 uA into the pin
==================  ==========================================

Clock phases
------------

``clk`` high is phase 1 (sample), low is phase 2 (integrate). A cycle starts at a rising
edge of ``clk``. The early phases ``ph1`` and ``ph2`` drive the NMOS switches on the
summing side and open first. The delayed phases ``ph1d`` and ``ph2d`` drive the input,
chopper, DAC, C3 output-side and resonator switches. ``ph1d_b`` and ``ph2d_b`` are their
complements, made by always-on gates, and are high in power-down.

``latch`` rises after ``ph1`` falls and stays high through phase 2. It falls at the
next rising edge of ``clk`` and precharges the StrongARM latch during phase 1. It stays
low while ``reset`` is high, so the comparator does not evaluate while both stages sit
at reset.

``chop`` is the input polarity (1 for crossed). It toggles in phase 2, once ``ph1d_b``
has risen and the input switches are open, and is stable through phase 1. It is 0 while
``reset`` is high, so the first cycle after reset samples straight.

The comparator decides ``y`` just after ``latch`` rises. Its output register is written
while ``ph2d`` is high. ``y`` and ``chop`` are still in that window, so ``bitstream`` and
``chop_out`` change only as ``ph2d`` rises, 15 to 30 ns after ``clk`` falls. ``bitstream``
carries ``y[n]`` and ``chop_out`` the polarity that phase 1 of cycle n used. The receiver
samples both on the next rising edge of ``clk``, half a cycle later.

=============================================  =============================
interval                                       budget at every corner
=============================================  =============================
early to delayed edge (gap)                    at least 3 ns
latch rise to ph2d rise                        at least 10 ns
comparator decision, 1 mV                      at most 5 ns
linear settling window, phase                  at least 450 ns
bitstream or chop_out change to receiver edge  at least 200 ns either side
=============================================  =============================

ota1, ota2
----------

Folded cascode with a PMOS input pair, NMOS folding sinks and switched-capacitor
common-mode feedback. ota2 is ota1 scaled for its smaller load.

``vdd vss inp inn outp outn ph1 ph2 ph1d ph1d_b ph2d ph2d_b cmfb_init cmfb_init_b
bias_en_b refp refn vbp vbpc vbnc vbcm``

``outp`` rises when ``inp`` rises. The sense caps stay on the outputs from the release
of the bias, and the refresh caps are precharged across the CMFB reference (``refn``,
``refp`` against ``vbcm``) in every phase 1, so the common mode is regulated through
reset. ``cmfb_init`` and ``cmfb_init_b`` stay on the ports but drive nothing inside the
OTAs.

bias
----

``vdd vss ibias bias_en bias_en_b vbp vbpc vbnc vbcm vsref``

Mirrors the 5 uA bench current into the OTA biases and the summing reference. While
``bias_en`` is low every bias node is clamped off and ``ibias`` is shunted to ``vss``.

powerctl
--------

``vdd vss enable vdd_sw power_good seq_rst_n pd bias_req bias_en bias_en_b reset_req
reset cmfb_req cmfb_init cmfb_init_b ready_req ready``

Stacked PMOS header and NMOS pull-down for ``vdd_sw``, the always-on power-good
detector, and the always-on gates between the sequencer and the analog blocks.

==============  ===========================================  ===============
net             function                                      in power-down
==============  ===========================================  ===============
pd              not enable                                    high
seq_rst_n       power_good and enable                         low
bias_en         enable and bias_req (bias_en_b: complement)   low (high)
reset           not power_good or reset_req                   high
cmfb_init       enable and cmfb_req (cmfb_init_b: complement) low (high)
ready           enable and ready_req                          low
==============  ===========================================  ===============

clockgen
--------

``vdd vdd_sw vss clk pd ph1 ph2 ph1d ph2d ph1d_b ph2d_b latch chop reset``

Non-overlapping phases from ``clk``: ``ph1`` follows ``clk`` high, ``ph2`` follows ``clk``
low, each after the other's delayed copy has fallen. The delayed copies ``ph1d`` and
``ph2d`` come from a weak inverter on ``vdd`` into the gate of a 6 x 6 um PMOS whose source,
drain and well sit on ``vdd``, about 0.55 pF while the delay node is below 0.8 V. The gate
sees no voltage in power-down, when the delay node is high, so it adds no gate leakage
there. The MIM capacitor first used there stalled the simulator's time steps.
``latch`` is the NOR of ``clk``, ``ph1`` and ``reset``.

``chop`` comes from a static divide-by-2 made of two latches written by NMOS legs. The
master takes the complement of ``chop`` while ``ph1`` is high, and the slave copies the
master while ``latch`` and ``ph1d_b`` are both high. ``reset`` clamps ``chop`` low and the
master to the opposite state, and with ``latch`` low the slave is not written, so the
divider wakes and holds in a defined state until reset is released.

comparator
----------

``vdd_sw vss inp inn latch ph1d ph1d_b ph2d chop ready reset pd y y_b bitstream chop_out``

StrongARM latch, one equal inverter on each output, an SR NOR latch (``y``, ``y_b``, 1 for
``inp`` above ``inn``) and the output register. ``y`` is clamped low by ``reset``, so the
NOR latch wakes defined, and ``y_b`` by ``pd``.

The output register holds two static latches written by NMOS legs while ``ph2d`` is high:
``bitstream`` from ``y`` and ``y_b``, and ``chop_out`` from the complement of ``chop``,
since ``chop`` has already toggled by then. The legs that write a 1 also need
``ready_held``, a static copy of ``ready`` taken while ``ph1d`` is high, so the outputs stay
low until the first ``ph2d`` edge after ready rises. ``reset`` clamps both outputs and
``ready_held`` low from power-down to cycle 7.

sequencer
---------

``vdd vss clk rst_n bias_en reset cmfb_init ready`` (kit standard cells, from
``rtl/sequencer.sv``). In the macro its outputs are ``bias_req``, ``reset_req``,
``cmfb_req`` and ``ready_req``.

switches1, caps1, switches2, caps2
----------------------------------

Stage switches, their phase and DAC decoding (transmission gates from the delayed
phases, on ``vdd``), and the capacitor arrays. In both stages one pair of summing-side
switches serves every capacitor on a summing node, so the ports ``c3p_s``, ``c3n_s``,
``cgp_s`` and ``cgn_s`` of stage 1 and ``cdp_s``, ``cdn_s``, ``c3p_s`` and ``c3n_s`` of
stage 2 connect nothing and are kept only for the port lists of the upper levels.
