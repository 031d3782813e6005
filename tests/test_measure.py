import numpy as np
import pytest

from hpdsm import measure


def tones(cycles, parts):
    n = np.arange(cycles)
    return sum(amplitude * np.sin(2 * np.pi * cycle_bin * n / cycles) for cycle_bin, amplitude in parts)


def test_sndr_of_two_tones():
    record = tones(2048, [(10, 1.0), (25, 0.01)])
    assert measure.sndr(record, 10, 32) == pytest.approx(40.0, abs=0.05)


def test_sndr_leaves_out_of_band_tones():
    record = tones(2048, [(10, 1.0), (25, 0.01), (200, 0.5)])
    assert measure.sndr(record, 10, 32) == pytest.approx(40.0, abs=0.05)


def test_sndr_counts_the_signal_bin_it_is_given():
    record = tones(2048, [(10, 0.01), (25, 1.0)])
    assert measure.sndr(record, 10, 32) == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("record", [np.full(2048, np.nan), np.zeros(8)])
def test_sndr_refuses_garbled_records(record):
    with pytest.raises(measure.BadRecord):
        measure.sndr(record, 10, 32)


def test_sndr_refuses_a_signal_outside_the_band():
    with pytest.raises(measure.BadRecord):
        measure.sndr(tones(2048, [(40, 1.0)]), 40, 32)


def test_triangular_mean_weights_the_middle():
    values = np.zeros(256)
    values[64:192] = 1.0
    assert measure.triangular_mean(values) == pytest.approx(0.75, abs=0.005)


def test_triangular_mean_of_a_ramp_is_its_middle():
    assert measure.triangular_mean(np.arange(256.0)) == pytest.approx(127.5, abs=1e-9)


def test_triangular_mean_refuses_a_short_record():
    with pytest.raises(measure.BadRecord):
        measure.triangular_mean(np.ones(100))


def test_demodulation_pairs_each_bit_with_its_own_chop():
    assert list(measure.demodulate([1, 1, 0, 0], [0, 1, 0, 1])) == [1, -1, -1, 1]
    assert list(measure.demodulate([1, 1, 0, 0], [1, 0, 1, 0])) == [-1, 1, 1, -1]


@pytest.mark.parametrize("bits, chops", [([1, 0, 2], [0, 1, 0]), ([1, 0], [0, 1, 0])])
def test_demodulation_refuses_garbled_bits(bits, chops):
    with pytest.raises(measure.BadRecord):
        measure.demodulate(bits, chops)


def test_logic_levels_refuse_a_level_in_between():
    assert list(measure.logic_levels([0.01, 1.19, 0.1], 1.2)) == [0, 1, 0]
    with pytest.raises(measure.BadRecord):
        measure.logic_levels([0.0, 0.6], 1.2)


@pytest.mark.parametrize("p, expected", [(-0.99, 1.0), (-0.995, 0.5), (-1.004, 0.4)])
def test_pole_of_a_held_response(p, expected):
    held = 0.3 + 0.2 * p ** np.arange(21)
    assert measure.pole(held) == pytest.approx(p, abs=1e-9)
    assert measure.pole_error_pct(held) == pytest.approx(expected, abs=1e-6)


def test_pole_refuses_a_still_record():
    with pytest.raises(measure.BadRecord):
        measure.pole(np.ones(20))
    with pytest.raises(measure.BadRecord):
        measure.pole([0.1, np.nan, 0.2, 0.3])


def test_average_of_a_ramp_and_a_step():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    assert measure.average(time, np.array([0.0, 1.0, 2.0, 4.0]), 1.0, 3.0) == pytest.approx(2.0)
    assert measure.average(np.array([0.0, 1.0, 1.0001, 3.0]), np.array([5.0, 5.0, 1.0, 1.0]), 0.5, 2.5) == pytest.approx(2.0, abs=1e-3)


def test_average_refuses_a_window_outside_the_record():
    with pytest.raises(measure.BadRecord):
        measure.average(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


def test_rising_crossings_of_a_sine():
    time = np.linspace(0, 3e-6, 30001)
    values = 0.6 + 0.6 * np.sin(2 * np.pi * 1e6 * time - 0.5)
    crossings = measure.rising_crossings(time, values, 0.6)
    expected = (0.5 / (2 * np.pi) + np.arange(3)) * 1e-6
    assert crossings == pytest.approx(expected, abs=1e-10)


def test_rising_crossings_skip_falling_edges():
    time = np.arange(6.0)
    values = np.array([1.0, 0.0, 0.0, 1.0, 1.0, 0.0])
    assert list(measure.rising_crossings(time, values, 0.5)) == pytest.approx([2.5])


@pytest.mark.parametrize("time, values", [([0, 1], [0, 1, 2]), ([0, 2, 1], [0, 1, 0]), ([0, 1], [0, float("nan")])])
def test_rising_crossings_refuse_garbled_records(time, values):
    with pytest.raises(measure.BadRecord):
        measure.rising_crossings(time, values, 0.5)
