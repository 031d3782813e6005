"""Setup and hold of bitstream and chop at the receiver's clock edge, and their pattern errors.

The outputs deck writes outputs.txt with wrdata (wr_singlescale, wr_vecnames).
"""

import numpy as np

from . import measure
from .post import read_record

COLUMNS = ["clk", "bitstream", "chop", "ready", "reset", "chop_phase", "latch", "inp_source", "inn_source"]
LEAST_BITS = 8


def crossings(time, values, level, direction=0):
    """Times at which values cross level, linearly interpolated; direction +1 rising only, -1 falling only."""
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def levels_at(time, values, when, vdd, name):
    try:
        return measure.logic_levels(np.interp(when, time, values), vdd)
    except measure.BadRecord as error:
        raise measure.BadRecord(f"{name} at the receiver's edge: {error}") from None


def receiver(record, vdd):
    """Worst setup and hold of either pin at each edge that sees ready high, and the count of wrong values.

    The bit taken at a rising edge of clk is the decision made at the last rise of latch before
    it, whose sign is that of the comparator's source. Its chop must be the polarity that the
    clock generator held in phase 1 of the same cycle, and that polarity must alternate from 0
    in the cycle in which reset fell.
    """
    time = record["time"]
    if np.any(np.diff(time) <= 0):
        raise measure.BadRecord("the record's time does not rise")
    half = vdd / 2
    edges = crossings(time, record["clk"], half, +1)
    falls = crossings(time, record["clk"], half, -1)
    latches = crossings(time, record["latch"], half, +1)
    releases = crossings(time, record["reset"], half, -1)
    if edges.size < 3 or releases.size != 1:
        raise measure.BadRecord(f"the record holds {edges.size} clock edges and {releases.size} falls of reset")
    released = np.searchsorted(edges, releases[0]) - 1
    if released < 0:
        raise measure.BadRecord("reset falls before the first clock edge")
    changes = np.sort(np.concatenate([crossings(time, record[name], half) for name in ("bitstream", "chop")]))

    ready = levels_at(time, record["ready"], edges, vdd, "ready")
    taken = [k for k in range(1, edges.size) if ready[k] and k - 1 > released]
    if len(taken) < LEAST_BITS:
        raise measure.BadRecord(f"only {len(taken)} edges see ready high after reset, at least {LEAST_BITS} are needed")
    taken = np.array(taken)

    setup, hold, errors = [], [], 0
    bits = levels_at(time, record["bitstream"], edges[taken], vdd, "bitstream")
    chops = levels_at(time, record["chop"], edges[taken], vdd, "chop")
    source = record["inp_source"] - record["inn_source"]
    for k, bit, chop in zip(taken, bits, chops):
        edge, cycle = edges[k], k - 1
        before, after = changes[changes < edge], changes[changes > edge]
        setup.append(edge - (before[-1] if before.size else time[0]))
        hold.append((after[0] if after.size else time[-1]) - edge)

        decisions = latches[(latches > edges[cycle]) & (latches < edge)]
        phase1 = falls[(falls > edges[cycle]) & (falls < edge)]
        if decisions.size != 1 or phase1.size != 1:
            raise measure.BadRecord(f"cycle {cycle} holds {decisions.size} rises of latch and {phase1.size} falls of clk")
        sign = np.interp(decisions[0], time, source)
        if sign == 0:
            raise measure.BadRecord(f"the source is a tie at the decision of cycle {cycle}")
        polarity = (cycle - released) % 2
        held = levels_at(time, record["chop_phase"], [(edges[cycle] + phase1[0]) / 2], vdd, "chop_phase")[0]
        errors += int(bit != (sign > 0)) + int(chop != polarity) + int(held != polarity)

    return {"setup_ns": 1e9 * min(setup), "hold_ns": 1e9 * min(hold), "margin_ns": 1e9 * min(min(setup), min(hold)),
            "pattern_errors": errors, "bits_checked": len(taken)}
