import numpy as np
import pytest

from hpdsm import measure, post

VDD = 1.2


REGISTER_DELAY = 15e-9
EDGE = 1e-9


def ramps(time, changes, values):
    """A logic waveform that moves to values[n] at changes[n] with 1 ns linear edges."""
    knots, levels, level = [time[0]], [0.0], 0.0
    for change, value in zip(changes, values):
        knots += [change - EDGE / 2, change + EDGE / 2]
        levels += [level, VDD * value]
        level = VDD * value
    return np.interp(time, knots, levels)


def write_bits(folder, bitstream, chop, ready, name="bits.txt", change_at=0.5, step=post.PERIOD / 100):
    """A record with clk: value n is registered change_at periods after rise n, plus the register delay."""
    cycles = len(bitstream)
    time = np.arange(0, (cycles + 1) * post.PERIOD + post.FIRST_RISE, step)
    rises = post.FIRST_RISE + post.PERIOD * np.arange(cycles + 2)
    clk_changes = np.sort(np.concatenate([rises, rises + 0.5 * post.PERIOD]))
    rows = [time, ramps(time, clk_changes + EDGE / 2, np.arange(clk_changes.size) % 2 == 0)]
    changes = rises[:cycles] + change_at * post.PERIOD + REGISTER_DELAY
    for values in (bitstream, chop, ready):
        rows.append(ramps(time, changes, np.asarray(values)))
    with open(folder / name, "w") as stream:
        stream.write("time clk bitstream chop ready\n")
        np.savetxt(stream, np.array(rows).T)


def pattern(demodulated, cycles_before=20):
    """Bits and chops that demodulate to the given values, chop alternating from 0."""
    chop = np.arange(cycles_before + len(demodulated)) % 2
    wanted = np.concatenate([np.ones(cycles_before), demodulated])
    bitstream = ((wanted * (1 - 2 * chop) + 1) / 2).astype(int)
    ready = (np.arange(len(chop)) >= cycles_before).astype(int)
    return bitstream, chop, ready


def test_agree_reads_a_known_dc(tmp_path):
    demodulated = np.where(np.arange(400) % 4 == 0, -1.0, 1.0)
    write_bits(tmp_path, *pattern(demodulated))
    figures = post.agree(tmp_path, VDD)
    assert figures["dc_mean_fs"] == pytest.approx(0.5, abs=0.01)
    assert figures["dc_error_pct"] < 1.0


def test_agree_sees_a_chop_paired_with_the_next_bit(tmp_path):
    demodulated = np.where(np.arange(400) % 4 == 0, -1.0, 1.0)
    bitstream, chop, ready = pattern(demodulated)
    write_bits(tmp_path, bitstream, np.roll(chop, 1), ready)
    assert post.agree(tmp_path, VDD)["dc_mean_fs"] == pytest.approx(-0.5, abs=0.01)


def test_bits_are_read_at_the_rising_clock_edge(tmp_path):
    bitstream, chop, ready = np.array([0, 1, 1, 0, 1, 0, 0, 1]), np.array([0, 1] * 4), np.ones(8, int)
    write_bits(tmp_path, bitstream, chop, ready, change_at=0.25)
    record = post.read_record(tmp_path / "bits.txt", ["clk", "bitstream", "chop", "ready"])
    read, read_chop, _ = post.bits(record, VDD)
    assert list(read[1:8]) == list(bitstream[:7])
    assert list(read_chop[1:8]) == list(chop[:7])


def test_bits_refuse_a_pin_that_moves_at_the_clock_edge(tmp_path):
    bitstream, chop, ready = np.array([0, 1] * 4), np.zeros(8, int), np.ones(8, int)
    write_bits(tmp_path, bitstream, chop, ready, change_at=1.0 - (REGISTER_DELAY - EDGE / 2) / post.PERIOD,
               step=EDGE / 4)
    record = post.read_record(tmp_path / "bits.txt", ["clk", "bitstream", "chop", "ready"])
    with pytest.raises(measure.BadRecord):
        post.bits(record, VDD)


def test_agree_refuses_a_record_with_no_ready(tmp_path):
    bitstream, chop, ready = pattern(np.ones(400))
    write_bits(tmp_path, bitstream, chop, 0 * ready)
    with pytest.raises(measure.BadRecord):
        post.agree(tmp_path, VDD)


@pytest.mark.parametrize("bench, name, garbled", [
    ("agree", "bits.txt", "time clk bitstream chop ready\n0 0 0 0 x\n1e-6 0 0 0 0\n"),
    ("hold", "hold.txt", "time held\n0 0.1\n1e-6 nan0\n"),
])
def test_post_refuses_a_missing_or_garbled_record(tmp_path, bench, name, garbled):
    with pytest.raises(measure.BadRecord):
        post.BENCHES[bench](tmp_path, VDD)
    (tmp_path / name).write_text(garbled)
    with pytest.raises(measure.BadRecord):
        post.BENCHES[bench](tmp_path, VDD)


def test_tone_of_a_modulated_record(tmp_path):
    from hpdsm import model
    demodulated = model.Loop().run(model.tone(2100, 0.5, cycle_bin=None, frequency=10 * model.CLOCK_HZ / 2048))
    write_bits(tmp_path, *pattern(demodulated[:2060], cycles_before=20))
    assert 52 < post.tone(tmp_path, VDD, cycles=2048)["sndr_db"] < 65


def test_tone_refuses_a_record_shorter_than_asked(tmp_path):
    from hpdsm import model
    demodulated = model.Loop().run(model.tone(600, 0.5, cycle_bin=None, frequency=4882.8125))
    write_bits(tmp_path, *pattern(demodulated, cycles_before=20))
    with pytest.raises(measure.BadRecord):
        post.tone(tmp_path, VDD, cycles=1024)


def write_held(folder, name, held):
    """A record that holds each state from one rising edge to the next."""
    time = np.arange(0, len(held) * post.PERIOD, post.PERIOD / 50)
    index = np.clip(np.floor((time - post.FIRST_RISE) / post.PERIOD).astype(int), 0, len(held) - 1)
    with open(folder / name, "w") as stream:
        stream.write("time held\n")
        np.savetxt(stream, np.array([time, np.asarray(held)[index]]).T)


def decay(cycles, start, amplitude, pole, offset=-0.067):
    """Held states that leave offset at cycle start with the given pole."""
    steps = np.clip(np.arange(cycles) - start, 0, None)
    return np.where(np.arange(cycles) < start, 0.0, offset + amplitude * pole ** steps)


def test_hold_fits_the_pole(tmp_path):
    write_held(tmp_path, "hold.txt", decay(40, 8, 0.2, -0.99, offset=0.0))
    assert post.hold(tmp_path, VDD)["pole_error_pct"] == pytest.approx(1.0, abs=1e-6)


def test_hold_reads_a_pole_that_does_not_alternate(tmp_path):
    write_held(tmp_path, "hold.txt", decay(40, 8, 0.2, 0.9))
    assert post.hold(tmp_path, VDD)["pole_error_pct"] == pytest.approx(190.0, abs=1e-6)


def test_hold_reads_a_stage_that_runs_to_a_rail(tmp_path):
    write_held(tmp_path, "hold.txt", decay(40, 7, 0.04, 0.9, offset=-1.0))
    assert post.hold(tmp_path, VDD)["pole_error_pct"] == pytest.approx(190.0, abs=1e-6)


def test_hold_refuses_a_window_that_never_left_reset(tmp_path):
    write_held(tmp_path, "hold.txt", 0.01 + decay(40, 8, 0.005, -0.99, offset=0.0))
    with pytest.raises(measure.BadRecord):
        post.hold(tmp_path, VDD)


def test_hold_swing_fits_its_window(tmp_path):
    write_held(tmp_path, "hold_swing.txt", decay(35, 12, 0.34, -0.996))
    figures = post.hold_swing(tmp_path, VDD)
    assert figures["pole_error_swing_pct"] == pytest.approx(0.4, abs=1e-6)
    assert figures["held_swing_v"] == pytest.approx(0.68, abs=0.01)


def test_hold_full_fits_its_window(tmp_path):
    write_held(tmp_path, "hold_full.txt", decay(35, 12, 0.42, -0.99))
    figures = post.hold_full(tmp_path, VDD)
    assert figures["pole_error_full_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["held_full_v"] == pytest.approx(0.84, abs=0.01)


@pytest.mark.parametrize("amplitude", [0.25, 0.45])
def test_hold_swing_refuses_a_window_off_the_tone_swing(tmp_path, amplitude):
    write_held(tmp_path, "hold_swing.txt", decay(35, 12, amplitude, -0.996))
    with pytest.raises(measure.BadRecord):
        post.hold_swing(tmp_path, VDD)


@pytest.mark.parametrize("amplitude", [0.38, 0.55])
def test_hold_full_refuses_a_window_off_full_scale(tmp_path, amplitude):
    write_held(tmp_path, "hold_full.txt", decay(35, 12, amplitude, -0.99))
    with pytest.raises(measure.BadRecord):
        post.hold_full(tmp_path, VDD)


def test_hold_full_refuses_a_record_that_stops_in_its_window(tmp_path):
    write_held(tmp_path, "hold_full.txt", decay(28, 12, 0.42, -0.99))
    with pytest.raises(measure.BadRecord):
        post.hold_full(tmp_path, VDD)


def test_hold2_fits_the_pole_after_the_kick(tmp_path):
    write_held(tmp_path, "hold2.txt", decay(36, 11, 0.33, -0.995, offset=0.067))
    figures = post.hold2(tmp_path, VDD)
    assert figures["pole_error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert figures["held_swing_v"] == pytest.approx(0.66, abs=0.01)


def test_hold2_refuses_a_kick_that_shrank_the_swing(tmp_path):
    write_held(tmp_path, "hold2.txt", decay(36, 11, 0.2, -0.995, offset=0.067))
    with pytest.raises(measure.BadRecord):
        post.hold2(tmp_path, VDD)
    (tmp_path / "hold2.txt").unlink()
    with pytest.raises(measure.BadRecord):
        post.hold2(tmp_path, VDD)


def test_hold2_reads_a_railed_stage_at_any_swing(tmp_path):
    write_held(tmp_path, "hold2.txt", decay(36, 11, 0.02, 0.95, offset=1.1))
    figures = post.hold2(tmp_path, VDD)
    assert figures["pole_error_pct"] == pytest.approx(195.0, abs=1e-6)
    assert figures["held_swing_v"] < 0.535
    write_held(tmp_path, "hold2.txt", np.full(36, 0.3))
    with pytest.raises(measure.BadRecord):
        post.hold2(tmp_path, VDD)


def test_gain_from_two_levels(tmp_path):
    cycles = np.arange(120)
    out = 0.5 * np.sin(2 * np.pi * cycles / 120)
    error = -out / 2000 + 1e-3
    time = post.FIRST_RISE + post.PERIOD * cycles - 0.005 * post.PERIOD
    with open(tmp_path / "gain.txt", "w") as stream:
        stream.write("time out sum\n")
        np.savetxt(stream, np.array([time, out, error]).T)
    assert post.gain(tmp_path, VDD)["gain_db"] == pytest.approx(20 * np.log10(2000), abs=0.05)


def test_main_fails_on_an_unknown_bench(capsys):
    assert post.main(["nothing"]) == 2


def write_log(folder, times, iterations=("1000", "41000"), timepoints=("300", "12300")):
    lines = ["Circuit: cost"]
    for time, iteration, timepoint in zip(times, iterations, timepoints):
        lines += [f"Transient iterations = {iteration}", f"Transient timepoints = {timepoint}",
                  f"Total analysis time (seconds) = {time}", "Total elapsed time (seconds) = 999"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_cost_of_a_known_log(tmp_path):
    write_log(tmp_path, ["10.0", "70.0"])
    figures = post.cost(tmp_path, VDD)
    assert figures["cycle_cpu_s"] == pytest.approx(3.0)
    assert figures["cycle_iterations"] == pytest.approx(2000)
    assert figures["cycle_timepoints"] == pytest.approx(600)


def test_cost_refuses_counters_in_the_wrong_order(tmp_path):
    write_log(tmp_path, ["70.0", "10.0"])
    with pytest.raises(measure.BadRecord):
        post.cost(tmp_path, VDD)
    write_log(tmp_path, ["10.0", "70.0"], iterations=("41000", "1000"))
    with pytest.raises(measure.BadRecord):
        post.cost(tmp_path, VDD)


def test_cost_refuses_a_missing_stop_or_a_garbled_time(tmp_path):
    with pytest.raises(measure.BadRecord):
        post.cost(tmp_path, VDD)
    write_log(tmp_path, ["70.0"])
    with pytest.raises(measure.BadRecord):
        post.cost(tmp_path, VDD)
    write_log(tmp_path, ["10.0", "7x0"])
    with pytest.raises(measure.BadRecord):
        post.cost(tmp_path, VDD)


def test_bits_text_of_a_known_pattern(tmp_path):
    from hpdsm import bits
    demodulated = np.array([1, 1, -1, 1, -1, -1, 1, -1] * 2, dtype=float)
    bitstream, chop, ready = pattern(demodulated, cycles_before=4)
    write_bits(tmp_path, bitstream, chop, ready)
    assert bits.demodulated_text(tmp_path, VDD).startswith("++-+--+-++-+--+-")


def test_bits_text_refuses_a_missing_record(tmp_path):
    from hpdsm import bits
    assert bits.main([str(tmp_path)]) == 1
