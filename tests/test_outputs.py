import numpy as np
import pytest

from hpdsm import measure, outputs
from hpdsm.post import read_record

VDD = 1.2
CYCLES = 30
RELEASE = 7
READY = 15
EDGE = 1e-9


def wave(steps, start=0.0, scale=VDD):
    """A waveform from (time, level) steps, each a 1 ns ramp."""
    points, level = [(0.0, start)], start
    for when, new in sorted(steps):
        points += [(when, level), (when + EDGE, new)]
        level = new
    times, values = zip(*points)
    return np.array(times), scale * np.array(values)


def record(signs, register=20e-9, late=None, chop_shift=0, flip=None, first_chop=0, ready=READY, tie=False):
    """Clock, registers and source of the outputs deck, one decision a cycle from cycle 8 on."""
    rise = 0.25e-6 + 1e-6 * np.arange(CYCLES)
    fall = rise + 0.5e-6
    time = np.arange(0, CYCLES * 1e-6, 0.5e-9)
    columns = {"time": time}

    def put(name, steps, start=0.0):
        columns[name] = np.interp(time, *wave(steps, start))

    put("clk", [(t, 1) for t in rise] + [(t, 0) for t in fall])
    put("latch", [(t + 1e-9, 1) for t in fall] + [(t + 0.3e-9, 0) for t in rise], start=1)
    put("reset", [(rise[RELEASE] + 2e-9, 0)], start=1)
    put("ready", [(rise[ready] + 1e-9, 1)])

    polarity = np.zeros(CYCLES + 1, dtype=int)
    for cycle in range(RELEASE + 1, CYCLES + 1):
        polarity[cycle] = 1 - polarity[cycle - 1]
    polarity[RELEASE:] ^= first_chop
    put("chop_phase", [(fall[c] + 1e-9, polarity[c + 1]) for c in range(RELEASE, CYCLES)], start=first_chop)

    decided = np.zeros(CYCLES, dtype=int)
    source = np.zeros(CYCLES)
    for cycle in range(8, CYCLES):
        source[cycle] = 0.0 if tie else signs[cycle % len(signs)] * 1e-3
        decided[cycle] = int(source[cycle] > 0)
    columns["inp_source"] = np.interp(time, *wave([(1e-6 * c, 0.5 + source[c] / 2) for c in range(8, CYCLES)], 0.5, 1.0))
    columns["inn_source"] = 1.0 - columns["inp_source"]

    bit_steps, chop_steps = [], []
    for cycle in range(ready, CYCLES):
        delay = late[1] if late and late[0] == cycle else register
        at = (fall[cycle] if delay > 0 else rise[cycle + 1] if cycle + 1 < CYCLES else time[-1]) + abs(delay)
        bit = decided[cycle] ^ int(flip == cycle)
        bit_steps.append((at, bit))
        chop_steps.append((at, polarity[min(cycle + chop_shift, CYCLES)]))
    put("bitstream", bit_steps)
    put("chop", chop_steps)
    return columns


def write(folder, columns, leave_out=None):
    names = [name for name in ["time", *outputs.COLUMNS] if name != leave_out]
    path = folder / "outputs.txt"
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.array([columns[name] for name in names]).T)
    return path


def figures(folder, columns):
    return outputs.receiver(read_record(write(folder, columns), outputs.COLUMNS), VDD)


SIGNS = [1, -1, -1, 1, 1, 1, -1, 1, -1, -1, 1]


def test_register_mid_cycle_gives_half_a_period_either_side(tmp_path):
    result = figures(tmp_path, record(SIGNS))
    assert result["setup_ns"] == pytest.approx(480.0, abs=0.5)
    assert result["hold_ns"] == pytest.approx(520.0, abs=0.5)
    assert result["margin_ns"] == pytest.approx(480.0, abs=0.5)
    assert result["pattern_errors"] == 0
    assert result["bits_checked"] == CYCLES - READY - 1


def test_register_just_after_the_receiver_edge_leaves_no_hold(tmp_path):
    result = figures(tmp_path, record(SIGNS, register=-0.4e-9))
    assert result["hold_ns"] == pytest.approx(0.4, abs=0.3)
    assert result["setup_ns"] > 990
    assert result["margin_ns"] == result["hold_ns"]


@pytest.mark.parametrize("cycle", [READY + 1, CYCLES - 3])
def test_the_worst_cycle_is_found_wherever_it_lies(tmp_path, cycle):
    result = figures(tmp_path, record(SIGNS, late=(cycle, 300e-9)))
    assert result["setup_ns"] == pytest.approx(200.0, abs=0.5)
    assert result["hold_ns"] == pytest.approx(520.0, abs=0.5)


def test_a_wrong_bit_is_counted(tmp_path):
    assert figures(tmp_path, record(SIGNS, flip=READY + 4))["pattern_errors"] == 1


def test_a_chop_paired_with_the_next_bit_is_counted_every_cycle(tmp_path):
    result = figures(tmp_path, record(SIGNS, chop_shift=1))
    assert result["pattern_errors"] == result["bits_checked"]


def test_a_divider_that_wakes_in_the_wrong_state_is_counted(tmp_path):
    result = figures(tmp_path, record(SIGNS, first_chop=1))
    assert result["pattern_errors"] == 2 * result["bits_checked"]


def test_too_few_bits_after_ready_fail(tmp_path):
    with pytest.raises(measure.BadRecord):
        figures(tmp_path, record(SIGNS, ready=CYCLES - 5))


def test_a_tie_at_the_source_fails(tmp_path):
    with pytest.raises(measure.BadRecord):
        figures(tmp_path, record(SIGNS, tie=True))


def test_a_pin_changing_at_the_edge_fails(tmp_path):
    columns = record(SIGNS)
    edge = 0.25e-6 + 1e-6 * (READY + 3) + EDGE / 2
    near = np.abs(columns["time"] - edge) < 0.6e-9
    columns["bitstream"][near] = VDD / 2
    with pytest.raises(measure.BadRecord):
        figures(tmp_path, columns)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(measure.BadRecord):
        read_record(tmp_path / "outputs.txt", outputs.COLUMNS)
    path = write(tmp_path, record(SIGNS), leave_out="chop_phase")
    with pytest.raises(measure.BadRecord):
        read_record(path, outputs.COLUMNS)
    path.write_text("time " + " ".join(outputs.COLUMNS) + "\n0 1 2 x\n")
    with pytest.raises(measure.BadRecord):
        read_record(path, outputs.COLUMNS)
