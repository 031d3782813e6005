"""Figures of the benches, from the records their decks write into $SIGNOFF_DIR.

A deck writes its record with ngspice's wrdata, one time column and one column a vector,
with the vector names on the first line (wr_singlescale, wr_vecnames).
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, model

PERIOD = 1e-6
FIRST_RISE = 0.25e-6
FULL_SCALE = model.FS_VOLTS


def read_record(path, columns):
    """{name: values} of the named columns of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise measure.BadRecord(f"no record {path}")
    with open(path) as stream:
        names = [word.lower() for word in stream.readline().split()]
        if not names or names[0] != "time" or not set(columns) <= set(names):
            raise measure.BadRecord(f"{path.name} has columns {names}, not time and {columns}")
        try:
            rows = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise measure.BadRecord(f"{path.name}: {error}") from None
    if rows.shape[1] != len(names) or rows.shape[0] < 2:
        raise measure.BadRecord(f"{path.name} is garbled or empty")
    return {name: rows[:, names.index(name)] for name in ("time", *columns)}


def at_cycles(time, values, offset):
    """Values at offset seconds after each rising clock edge that the record covers."""
    edges = FIRST_RISE + PERIOD * np.arange(int((time[-1] - FIRST_RISE - offset) / PERIOD) + 1)
    edges = edges[edges + offset >= time[0]]
    return np.interp(edges + offset, time, values)


def bits(record, vdd):
    """Registered bits, chop bits and ready, read where the receiver reads them: at each rise of clk."""
    edges = measure.rising_crossings(record["time"], record["clk"], 0.5 * vdd)
    if edges.size < 2:
        raise measure.BadRecord("the record holds fewer than two rising clock edges")
    grid = {name: measure.logic_levels(np.interp(edges, record["time"], record[name]), vdd)
            for name in ("bitstream", "chop", "ready")}
    return grid["bitstream"], grid["chop"], grid["ready"]


def first_ready(ready):
    rising = np.flatnonzero(ready)
    if rising.size == 0:
        raise measure.BadRecord("ready never rose")
    start = rising[0]
    if not ready[start:].all():
        raise measure.BadRecord("ready fell again after it rose")
    return start


def demodulated_after_ready(folder, vdd, skip, cycles):
    record = read_record(Path(folder) / "bits.txt", ["clk", "bitstream", "chop", "ready"])
    bitstream, chop, ready = bits(record, vdd)
    start = first_ready(ready) + skip
    if start + cycles > bitstream.size:
        raise measure.BadRecord(f"the record holds {bitstream.size - start} cycles after the skip, not {cycles}")
    return measure.demodulate(bitstream[start:start + cycles], chop[start:start + cycles])


def agree(folder, vdd):
    demodulated = demodulated_after_ready(folder, vdd, 32, 256)
    mean = measure.triangular_mean(demodulated, 256)
    return {"dc_mean_fs": mean, "dc_error_pct": 100 * abs(mean - 0.5)}


def tone(folder, vdd, cycles=None):
    """SNDR of a record of 2048 cycles (or SIGNOFF_CYCLES) whose tone sits at 4.88 kHz."""
    cycles = int(float(cycles or os.environ.get("SIGNOFF_CYCLES", "2048")))
    cycle_bin = round(4882.8125 * cycles / model.CLOCK_HZ)
    demodulated = demodulated_after_ready(folder, vdd, 8, cycles)
    return {"sndr_db": measure.sndr(demodulated, cycle_bin, model.band_bins(cycles))}


HOLD_CYCLES = 20

# largest held-state step of the ideal loop at -6 dBFS, 5 kHz (v1 0.654 V, v2 0.535 V in
# 2^16 cycles), and two full scales for the full-scale case
SWING_V = 0.654
FULL_V = 2 * FULL_SCALE
SWING2_V = 0.535


def held_states(folder, name):
    record = read_record(Path(folder) / name, ["held"])
    return at_cycles(record["time"], record["held"], 0.45 * PERIOD)


def pole_window(held, first, least, most=np.inf):
    """Pole error and swing of the 20 held states from cycle first.

    A resonating stage (held states that alternate, so a pole error under 100 %) must swing
    within least and most volts. A stage whose states do not alternate, as one that runs to a
    rail, gives its pole error at whatever swing it has.
    """
    window = held[first:first + HOLD_CYCLES]
    if window.size < HOLD_CYCLES:
        raise measure.BadRecord(f"the record holds {window.size} held states from cycle {first}, not {HOLD_CYCLES}")
    swing = float(np.ptp(window))
    error = measure.pole_error_pct(window)
    if error < 100 and not least <= swing <= most:
        raise measure.BadRecord(f"the held states from cycle {first} swing {swing:.3f} V, outside {least} to {most} V")
    return error, swing


def hold(folder, vdd):
    """Pole error from the 20 held states after the input pulse of cycle 8 has been integrated.

    A stage that runs to a rail keeps a window that hardly moves, so the record is refused only
    when the window never leaves the state held in reset (cycle 5) by 0.02 V.
    """
    held = held_states(folder, "hold.txt")
    window = held[10:10 + HOLD_CYCLES]
    if window.size < HOLD_CYCLES:
        raise measure.BadRecord(f"the record holds {window.size} held states from cycle 10, not {HOLD_CYCLES}")
    reach = float(np.max(np.abs(window - held[5])))
    if reach < 0.02:
        raise measure.BadRecord(f"the held states from cycle 10 stay within {reach:.3f} V of the reset state")
    return {"pole_error_pct": measure.pole_error_pct(window), "held_swing_v": float(np.ptp(window))}


def hold_swing(folder, vdd):
    """Pole error at the largest swing of the -6 dBFS tone, after the input of cycles 8 to 10."""
    error, swing = pole_window(held_states(folder, "hold_swing.txt"), 12, SWING_V, 1.25 * SWING_V)
    return {"pole_error_swing_pct": error, "held_swing_v": swing}


def hold_full(folder, vdd):
    """Pole error at a swing of two full scales, after the input of cycles 8 to 10."""
    error, swing = pole_window(held_states(folder, "hold_full.txt"), 12, FULL_V, 1.25 * FULL_V)
    return {"pole_error_full_pct": error, "held_full_v": swing}


def hold2(folder, vdd):
    """Pole error of stage 2 from the 20 held states after the dac kick of cycle 9."""
    error, swing = pole_window(held_states(folder, "hold2.txt"), 11, SWING2_V, 1.5 * SWING2_V)
    return {"pole_error_pct": error, "held_swing_v": swing}


def gain(folder, vdd, level=0.42):
    record = read_record(Path(folder) / "gain.txt", ["out", "sum"])
    out = at_cycles(record["time"], record["out"], -0.005 * PERIOD)
    error = at_cycles(record["time"], record["sum"], -0.005 * PERIOD)
    high, low = np.argmin(np.abs(out - level)), np.argmin(np.abs(out + level))
    if abs(out[high] - level) > 0.05 or abs(out[low] + level) > 0.05:
        raise measure.BadRecord(f"the output never reached +-{level} V (it spans {out.min():.3f} to {out.max():.3f} V)")
    return {"gain_db": 20 * np.log10(abs((out[high] - out[low]) / (error[high] - error[low])))}


COST_CYCLES = 20
COUNTERS = {
    "cycle_cpu_s": re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M),
    "cycle_iterations": re.compile(r"^Transient iterations = (\S+)", re.M),
    "cycle_timepoints": re.compile(r"^Transient timepoints = (\S+)", re.M),
}


def cost(folder, vdd):
    """CPU seconds, Newton iterations and timepoints a cycle, from ngspice's counters at the stop after ready and at the end."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise measure.BadRecord(f"no log {path}")
    text = path.read_text()
    figures = {}
    for figure, pattern in COUNTERS.items():
        try:
            counts = [float(word) for word in pattern.findall(text)]
        except ValueError as error:
            raise measure.BadRecord(f"run.log: {error}") from None
        if len(counts) != 2 or not 0 < counts[0] < counts[1]:
            raise measure.BadRecord(f"run.log holds {figure} counters {counts}, not two rising ones")
        figures[figure] = (counts[1] - counts[0]) / COST_CYCLES
    return figures


def outputs(folder, vdd):
    from . import outputs as register
    return register.receiver(read_record(Path(folder) / "outputs.txt", register.COLUMNS), vdd)


BENCHES = {"agree": agree, "outputs": outputs, "cost": cost, "tone": tone, "hold": hold, "hold_swing": hold_swing, "hold_full": hold_full,
           "hold2": hold2, "gain": gain}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m hpdsm.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder, vdd = os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        figures = BENCHES[argv[0]](folder, vdd)
    except measure.BadRecord as error:
        print(f"error: {argv[0]}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
