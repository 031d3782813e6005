Reset pass gate leaking into the sequencer output
=================================================

What failed
-----------

``reset`` was first made from a transmission gate that passed ``reset_req`` while
``enable`` was high, and a PMOS that pulled ``reset`` to ``vdd`` in power-down. A
hand transient of powerctl alone at ff_hot with ``enable`` low showed 3.9 nA flowing
from ``vdd`` through the open gate into ``reset_req``.

Cause
-----

In power-down ``reset`` is at ``vdd`` and ``reset_req`` at 0 V, so the off pass gate
has the full supply across it. ``reset_req`` is driven by a ``vdd_sw`` gate of the
sequencer, and this leakage pulls it up while its rail is down.

Fix
---

``reset`` is now a static NOR of ``pd`` and ``reset_req`` followed by an inverter, all
on ``vdd``, so ``reset_req`` only drives gates. The pass gates remain for
``seq_rst_n``, ``bias_en``, ``cmfb_init`` and ``ready``, which are low in power-down
and see no voltage across the open gate. The power-down current at ff_hot is
1.7 nA in the header and 12.8 nA in the always-on gates and the detector. The
deck was the powerctl cell with static inputs at ff_hot, schematic netlist.
