import numpy as np
import pytest

from hpdsm import measure, model


def sndr(loop, cycles=2 ** 14):
    cycle_bin = round(5000 * cycles / model.CLOCK_HZ)
    return measure.sndr(loop.run(model.tone(cycles, 0.5, cycle_bin)), cycle_bin, model.band_bins(cycles))


def test_resonator_sign_beats_no_resonator_and_the_wrong_sign():
    chosen, none, wrong = sndr(model.Loop()), sndr(model.Loop(g=0)), sndr(model.Loop(g=-0.0064))
    assert chosen > none + 2.0 > wrong + 3.0


def test_ideal_loop_reaches_the_sndr_row():
    assert sndr(model.Loop()) > 57.5


def test_half_scale_dc_through_the_triangular_window():
    demodulated = model.Loop().run(np.full(300, 0.5))
    assert measure.triangular_mean(demodulated[32:]) == pytest.approx(0.4970, abs=0.0002)
    demodulated = model.Loop(g=0).run(np.full(300, 0.5))
    assert measure.triangular_mean(demodulated[32:]) == pytest.approx(0.5, abs=0.0002)


def test_negative_input_reads_negative():
    demodulated = model.Loop().run(np.full(300, -0.25))
    assert measure.triangular_mean(demodulated[32:]) == pytest.approx(-0.25, abs=0.01)


def test_pole_error_costs_sndr():
    assert sndr(model.Loop(pole_error1=0.05)) < sndr(model.Loop()) - 1.5
