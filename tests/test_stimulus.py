import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("stimulus", Path(__file__).parents[1] / "benches" / "stimulus.py")
stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stimulus)

NUMBER = re.compile(r"([-\d.]+)n\b")

# after each clk edge: clk, ph1, ph2 and latch; the comparator decision; the delayed phases and
# the output register, 11 to 29.4 ns after clk over the four corners
CLOCK_WINDOWS = ((0, 3e-9, 0.2e-9), (3e-9, 5e-9, 0.5e-9), (9e-9, 32e-9, 1e-9))


def source_corners(text, name):
    """Corner times in seconds of the PWL source card called name."""
    card = re.search(rf"^{name} .*?pwl\((.*?)\)", text.replace("\n+ ", " "), re.M | re.S).group(1)
    words = card.split()
    return np.array([float(word[:-1]) * 1e-9 for word in words[0::2]])


def test_clock_comb_covers_both_edges_of_every_period():
    text = stimulus.deck_text("whole")
    corners = source_corners(text, "vcomb")
    repeat = float(re.search(r"\) r=([\d.]+)n", text.replace("\n+ ", " ")).group(1)) * 1e-9
    assert np.all(np.diff(corners) > 0)
    assert corners[-1] - repeat == pytest.approx(stimulus.PERIOD)
    for edge in (stimulus.FIRST_RISE, stimulus.FIRST_RISE + stimulus.EDGE + stimulus.HIGH):
        for begin, end, spacing in CLOCK_WINDOWS:
            inside = corners[(corners >= edge + begin - 1e-15) & (corners <= edge + end + 1e-15)]
            assert inside[0] == pytest.approx(edge + begin)
            assert inside[-1] == pytest.approx(edge + end)
            assert np.max(np.diff(inside)) <= spacing + 1e-15


def test_event_comb_follows_every_level_edge():
    text = stimulus.deck_text("startup")
    corners = source_corners(text, "vcomb_events")
    for edge in (0.0, 0.3e-6, 24e-6, 24.051e-6, 0.8e-6):
        after = corners[(corners >= edge - 1e-15) & (corners <= edge + stimulus.EVENT_WINDOW + 1e-15)]
        assert after[0] == pytest.approx(edge, abs=1e-15)
        assert after[-1] == pytest.approx(edge + stimulus.EVENT_WINDOW)
    assert np.all(np.diff(corners) > 0)


def test_level_sources_follow_their_tables():
    text = stimulus.deck_text("startup")
    corners = source_corners(text, "venable_a")
    assert list(np.round(corners * 1e9, 3)) == [0, 300, 301, 24000, 24001, 24051, 24052]
    assert "venable enable_source 0 0" in stimulus.deck_text("powerdown")


def test_unknown_or_unordered_stimulus_fails(monkeypatch):
    with pytest.raises(KeyError):
        stimulus.deck_text("nothing")
    monkeypatch.setitem(stimulus.BENCHES, "broken", {"enable": (0, [(2e-6, 1), (1e-6, 0)])})
    with pytest.raises(ValueError):
        stimulus.deck_text("broken")
