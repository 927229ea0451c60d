import numpy as np
import pytest

from mesorx import lane, measure

UI = lane.UNIT_INTERVAL


def square(sent, high, low):
    time = np.arange(sent.size * 20) * UI / 20
    wave = np.where(sent[(time // UI).astype(int)] == 1, high, low)
    instants = (np.arange(sent.size) + 0.5) * UI
    return [(time, wave, instants, sent)]


def test_one_level_of_a_known_eye():
    sent = np.tile([1, 1, 0, 1, 0, 0, 0, 1], 8)
    assert lane.one_level(square(sent, 0.12, -0.05), 0.0) == pytest.approx(0.12)


def test_one_level_follows_the_offset():
    sent = np.tile([1, 0, 0, 0], 16)
    # a whole unit interval late, every one is read on the zero after it
    assert lane.one_level(square(sent, 0.1, -0.1), UI) == pytest.approx(-0.1)


def test_one_level_needs_a_one():
    with pytest.raises(measure.MeasurementError):
        lane.one_level(square(np.zeros(16, dtype=int), 0.1, -0.1), 0.0)


def test_error_code_in_both_signs_and_clipped():
    assert lane.error_code(0.1) == 25
    assert lane.error_code(-0.1) == -25
    assert lane.error_code(0.5) == lane.TRIM_USABLE
    assert lane.error_code(-0.5) == -lane.TRIM_USABLE
