import numpy as np
import pytest

from mesorx import measure
from mesorx.common import CLOCK_PERIOD
from mesorx.slicer_instant import (EDGE, READ, REFERENCE, RETURN, boundary, crossings_of_steps, effective_instant, pad_points,
                                   schedule)


def steps_about(instant, direction, crossings):
    """Steps of one direction that a slicer sampling at instant decides: a step that crosses
    before it is seen."""
    seen = 1 if direction > 0 else 0
    return [(direction, crossing, seen if crossing < instant else 1 - seen) for crossing in crossings]


CROSSINGS = np.arange(10e-12, 41e-12, 2e-12)


@pytest.mark.parametrize("direction", [1, -1])
def test_boundary_of_ordered_steps(direction):
    found, wrong = boundary(steps_about(25e-12, direction, CROSSINGS), direction)
    assert found == pytest.approx(25e-12) and wrong == 0


def test_effective_instant_is_the_mean_of_both_directions_in_either_order():
    steps = steps_about(27e-12, 1, CROSSINGS) + steps_about(23e-12, -1, CROSSINGS)
    instant, rising, falling, wrong = effective_instant(steps)
    assert (instant, rising, falling, wrong) == (pytest.approx(25e-12), pytest.approx(27e-12), pytest.approx(23e-12), 0)
    assert effective_instant(steps[::-1])[0] == pytest.approx(25e-12)


def test_a_step_on_the_wrong_side_near_the_instant_is_counted():
    steps = steps_about(25e-12, -1, CROSSINGS)
    steps[5] = (-1, steps[5][1], 1 - steps[5][2])
    found, wrong = boundary(steps, -1)
    assert found == pytest.approx(25e-12) and wrong == 1


def test_steps_read_the_wrong_way_round_fail():
    # A slicer that sees a rising step only when it crosses late is not sampling, and a swapped
    # direction reads that way.
    with pytest.raises(measure.MeasurementError):
        boundary(steps_about(25e-12, -1, CROSSINGS), 1)


@pytest.mark.parametrize("steps", [[], steps_about(60e-12, 1, CROSSINGS), steps_about(0.0, 1, CROSSINGS)])
def test_steps_without_both_decisions_fail(steps):
    with pytest.raises(measure.MeasurementError):
        boundary(steps, 1)


def test_schedule_and_pad_steps_cross_the_centre_at_each_offset():
    trials = schedule(10e-9, [-5e-12, 5e-12])
    assert [(offset, direction) for _, offset, direction in trials] == [(-5e-12, 1), (5e-12, 1), (REFERENCE, 1),
                                                                          (-5e-12, -1), (5e-12, -1), (REFERENCE, -1)]
    assert np.allclose(np.diff([edge for edge, _, _ in trials]), 2 * CLOCK_PERIOD)
    times, levels = np.array(pad_points(trials, 0.4, 0.03)).T
    assert np.all(np.diff(times) >= 0)
    for edge, offset, direction in trials:
        assert np.interp(edge + offset - EDGE, times, levels) == pytest.approx(0.4 - direction * 0.03)
        assert np.interp(edge + offset, times, levels) == pytest.approx(0.4)
        assert np.interp(edge + RETURN - EDGE, times, levels) == pytest.approx(0.4 + direction * 0.03)
        assert np.interp(edge + RETURN + EDGE, times, levels) == pytest.approx(0.4 - direction * 0.03)


def synthetic_run(instant, kick):
    """A clock, a summer output and a slicer output for the trials of schedule: each summer step
    a 20 ps ramp starting 25 ps after the pad step, with the kick about each edge, and a slicer
    that decides on the summer output at instant after its edge."""
    trials = schedule(5e-9, np.arange(-20e-12, 21e-12, 4e-12))
    time = np.arange(0, trials[-1][0] + 2 * CLOCK_PERIOD, 1e-12)
    edges = np.array([edge for edge, _, _ in trials])
    rises = 5e-9 + CLOCK_PERIOD * np.arange(-3, edges.size * 2 + 3)
    corners = np.sort(np.concatenate([rises - 30e-12, rises + 30e-12, rises + CLOCK_PERIOD / 2 - 30e-12, rises + CLOCK_PERIOD / 2 + 30e-12]))
    clock = np.interp(time, corners, np.tile([0.0, 1.8, 1.8, 0.0], rises.size))
    summer = np.zeros_like(time)
    output = np.zeros_like(time)
    for edge, offset, direction in trials:
        near = (time > edge - CLOCK_PERIOD) & (time < edge + CLOCK_PERIOD)
        ramp = np.clip((time - (edge + offset + 25e-12)) / 20e-12, 0, 1)
        level = -direction * 4e-3 + direction * 8e-3 * ramp
        level += kick * np.exp(-((time - edge - 10e-12) / 10e-12) ** 2)
        summer[near] = level[near]
        sampled = np.interp(edge + instant, time, level)
        output[(time > edge + 0.2e-9) & (time < edge + CLOCK_PERIOD)] = 1.8 * (sampled > 0)
    return time, clock, summer, output, trials, edges


@pytest.mark.parametrize("instant", [30e-12, 45e-12])
def test_crossings_and_instant_of_a_known_slicer(instant):
    time, clock, summer, output, trials, _ = synthetic_run(instant, -3e-3)
    steps = crossings_of_steps(time, clock, summer, output, 1.8, trials)
    offsets = [offset for _, offset, _ in trials if offset != REFERENCE]
    assert [crossing for _, crossing, _ in steps] == pytest.approx(np.add(offsets, 35e-12), abs=0.2e-12)
    found, _, _, wrong = effective_instant(steps)
    assert found == pytest.approx(instant, abs=2.5e-12) and wrong == 0


def test_a_slicer_output_between_the_rails_fails():
    time, clock, summer, output, trials, edges = synthetic_run(30e-12, 0.0)
    output[(time > edges[3] + READ - 50e-12) & (time < edges[3] + READ + 50e-12)] = 0.9
    with pytest.raises(measure.MeasurementError):
        crossings_of_steps(time, clock, summer, output, 1.8, trials)
