import numpy as np
import pytest

from hpdsm import measure, post

VDD = 1.2


def write_bits(folder, bitstream, chop, ready, name="bits.txt"):
    """A record on a fine grid: each registered value holds from one rising edge to the next."""
    time = np.arange(0, len(bitstream) * post.PERIOD + post.FIRST_RISE, post.PERIOD / 20)
    cycle = np.floor((time - post.FIRST_RISE) / post.PERIOD).astype(int)
    rows = [time]
    for values in (bitstream, chop, ready):
        level = np.where(cycle >= 0, np.asarray(values)[np.clip(cycle, 0, len(values) - 1)], 0)
        rows.append(VDD * level)
    with open(folder / name, "w") as stream:
        stream.write("time v(bitstream) v(chop) v(ready)\n".replace("v(", "").replace(")", ""))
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


def test_agree_refuses_a_record_with_no_ready(tmp_path):
    bitstream, chop, ready = pattern(np.ones(400))
    write_bits(tmp_path, bitstream, chop, 0 * ready)
    with pytest.raises(measure.BadRecord):
        post.agree(tmp_path, VDD)


def test_agree_refuses_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(measure.BadRecord):
        post.agree(tmp_path, VDD)
    (tmp_path / "bits.txt").write_text("time bitstream chop ready\n0 0 0 x\n")
    with pytest.raises(measure.BadRecord):
        post.agree(tmp_path, VDD)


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


def test_hold_fits_the_pole(tmp_path):
    cycles = np.arange(40)
    held = np.where(cycles < 5, 0.0, 0.2 * (-0.99) ** np.clip(cycles - 5, 0, None))
    time = np.arange(0, 40 * post.PERIOD, post.PERIOD / 50)
    index = np.clip(np.floor((time - post.FIRST_RISE) / post.PERIOD).astype(int), 0, 39)
    with open(tmp_path / "hold.txt", "w") as stream:
        stream.write("time held\n")
        np.savetxt(stream, np.array([time, held[index]]).T)
    assert post.hold(tmp_path, VDD)["pole_error_pct"] == pytest.approx(1.0, abs=1e-6)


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


def write_log(folder, times):
    lines = ["Circuit: cost"] + [f"Total analysis time (seconds) = {time}\nTotal elapsed time (seconds) = 999" for time in times]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_cost_of_a_known_log(tmp_path):
    write_log(tmp_path, ["10.0", "70.0"])
    assert post.cost(tmp_path, VDD)["cycle_cpu_s"] == pytest.approx(3.0)


def test_cost_refuses_times_in_the_wrong_order(tmp_path):
    write_log(tmp_path, ["70.0", "10.0"])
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
