import math

import pytest

from mesorx.slicer_dac import extrapolated, figure_name, predicted
from mesorx.slicer_deck import INPUT_BEFORE_EDGE, READ_AFTER_EDGE, SLICERS, STEADY_EDGES, Lane, code_bits
from mesorx.slicer_search import (Reading, SearchError, monotonic, offset_search, offset_steps, recheck,
                                  shared_thresholds, step_near_zero, worst)
from mesorx.spice import SimulationError, checked, measured_value, printed_values


def step_density(transition):
    """Ones density of a noiseless slicer whose threshold lies between codes: 1 below, 0 above."""
    return lambda code: 1.0 if code < transition else 0.0


@pytest.mark.parametrize("transition, code", [(-10.2, -10), (0.4, 1), (-0.5, 0), (33.3, 34), (62.6, 63)])
def test_search_ends_at_the_first_code_that_reads_zero(transition, code):
    result = offset_search(step_density(transition))
    assert (result.code, result.rail) == (code, False)
    assert len(result.densities) == 7


def test_search_flags_both_rails():
    high = offset_search(step_density(70))
    low = offset_search(step_density(-70))
    assert (high.code, high.rail) == (63, True)
    assert (low.code, low.rail) == (-63, True)


def test_search_keeps_the_code_whose_density_is_nearer_one_half():
    densities = {code: 1.0 for code in range(-63, 5)} | {5: 0.4, 6: 0.0} | {code: 0.0 for code in range(7, 64)}
    densities[4] = 0.55
    assert offset_search(densities.__getitem__).code == 4
    densities[4] = 0.6
    assert offset_search(densities.__getitem__).code == 5


def test_interleaved_searches_give_the_sequential_results():
    first, second = offset_steps(), offset_steps()
    densities = (step_density(-20.5), step_density(40.5))
    codes = [next(first), next(second)]
    results = [None, None]
    while None in results:
        for index, steps in enumerate((first, second)):
            if results[index] is not None:
                continue
            try:
                codes[index] = steps.send(densities[index](codes[index]))
            except StopIteration as done:
                results[index] = done.value
    assert [result.code for result in results] == [offset_search(density).code for density in densities] == [-20, 41]


@pytest.mark.parametrize("garbled", [math.nan, 1.5, -0.1, None, "0.5"])
def test_search_refuses_a_garbled_density(garbled):
    with pytest.raises(SearchError):
        offset_search(lambda code: garbled)


def test_recheck_keeps_a_code_whose_bracket_holds_and_refuses_one_that_moved():
    result = offset_search(step_density(12.5))
    assert recheck(result, step_density(12.7)).code == 13
    assert recheck(result, step_density(15.5)) is None
    assert recheck(offset_search(step_density(70)), step_density(70)) is None


def linear_slicers(thresholds, gain=0.24, offset=-1e-3):
    """Slicers whose input is offset + gain * level and whose decision is 1 above a threshold."""
    levels = []

    def evaluate(level):
        levels.append(level)
        value = offset + gain * level
        return {name: Reading(int(value > threshold), value) for name, threshold in thresholds.items()}

    return evaluate, levels


def test_shared_search_finds_each_threshold_to_its_tolerance():
    truth = {"data": 3.1e-3, "error": -4.7e-3}
    evaluate, levels = linear_slicers(truth)
    found = shared_thresholds(evaluate, list(truth), 0.0, 0.004 / 0.24, 0.5e-3, 30, (-3, 3), 0.24)
    for name, threshold in truth.items():
        assert found[name] == pytest.approx(threshold, abs=0.25e-3)
    assert len(levels) <= 14


def test_shared_search_steps_out_to_a_distant_threshold():
    evaluate, _ = linear_slicers({"data": 0.31})
    assert shared_thresholds(evaluate, ["data"], 0.0, 0.003 / 0.24, 1.5e-3, 20, (-3, 3), 0.24)["data"] == pytest.approx(0.31, abs=1e-3)


def test_shared_search_gives_up_on_a_slicer_that_never_changes():
    evaluate, _ = linear_slicers({"data": 5.0})
    with pytest.raises(SearchError):
        shared_thresholds(evaluate, ["data"], 0.0, 0.01, 0.5e-3, 12, (-3, 3), 0.24)


@pytest.mark.parametrize("reading", [{}, {"data": Reading(2, 0.0)}, {"data": Reading(1, math.nan)}])
def test_shared_search_refuses_a_garbled_reading(reading):
    with pytest.raises(SearchError):
        shared_thresholds(lambda level: reading, ["data"], 0.0, 0.01, 0.5e-3, 12, (-3, 3), 0.24)


def test_monotonic_in_both_orders_and_refuses_nan():
    rising = {-8: -30e-3, 0: 1e-3, 8: 33e-3}
    dipping = {-8: -30e-3, 0: 1e-3, 8: 0.5e-3}
    assert monotonic(rising) == 1
    assert monotonic(dict(reversed(list(rising.items())))) == 1
    assert monotonic(dipping) == 0
    assert monotonic(dict(reversed(list(dipping.items())))) == 0
    with pytest.raises(SearchError):
        monotonic({0: 0.0, 8: math.nan})
    with pytest.raises(SearchError):
        monotonic({0: 0.0})


def test_step_near_zero_uses_the_nearest_codes_either_side():
    assert step_near_zero({-16: -70e-3, -8: -32e-3, 0: 0.0, 8: 36e-3}) == pytest.approx(4.25e-3)
    with pytest.raises(SearchError):
        step_near_zero({0: 0.0, 8: 36e-3})


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert worst({"de": 3e-3, "ee": -9e-3, "eo": 5e-3}) == ("ee", -9e-3)
    assert worst({"eo": 5e-3, "ee": -9e-3, "de": 3e-3}) == ("ee", -9e-3)
    assert worst({"a": -2e-3, "b": 2.5e-3}) == ("b", 2.5e-3)
    assert worst({"b": 2.5e-3, "a": -2e-3}) == ("b", 2.5e-3)
    with pytest.raises(SearchError):
        worst({})
    with pytest.raises(SearchError):
        worst({"de": math.nan})


def test_code_bits_are_magnitude_then_sign():
    assert code_bits(5) == [1, 0, 1, 0, 0, 0, 0]
    assert code_bits(-5) == [1, 0, 1, 0, 0, 0, 1]
    assert code_bits(-63) == [1, 1, 1, 1, 1, 1, 1]
    for bad in (64, -64, 2.5):
        with pytest.raises(ValueError):
            code_bits(bad)


def test_prediction_follows_a_quadratic_transfer():
    transfer = {code: 1e-3 + 4e-3 * code + 3e-5 * code ** 2 for code in (0, 8, 16)}
    assert extrapolated(transfer, 24) == pytest.approx(1e-3 + 4e-3 * 24 + 3e-5 * 24 ** 2)
    assert predicted(transfer, 24) == (pytest.approx(1e-3 + 4e-3 * 24 + 3e-5 * 24 ** 2), False)
    assert predicted({0: 1e-3}, -8) == (pytest.approx(1e-3 - 32e-3), False)


def test_a_negative_code_mirrors_its_positive_twin_about_code_zero():
    transfer = {0: 2e-3, 8: 40e-3, 16: 70e-3}
    assert predicted(transfer, -8) == (pytest.approx(2 * 2e-3 - 40e-3), True)
    assert predicted(transfer, -16) == (pytest.approx(2 * 2e-3 - 70e-3), True)
    assert predicted(transfer, -24)[1] is False
    assert predicted({8: 40e-3, 16: 70e-3}, -8)[1] is False
    assert [figure_name(code) for code in (-8, 0, 63)] == ["threshold_neg8_mv", "threshold_0_mv", "threshold_pos63_mv"]


def test_ngspice_output_is_read_strictly():
    assert printed_values("v(a) = 1.5e-03\nv(b) = -2\n", 2) == [1.5e-3, -2.0]
    assert measured_value("q                   =  1.864394e+00\n", "q") == pytest.approx(1.864394)
    for garbled in ("v(a) = 1.5e-03\n", "v(a) = nan\nv(b) = 1\n", "v(a) = fast\nv(b) = 1\n", ""):
        with pytest.raises(SimulationError):
            printed_values(garbled, 2)
    for garbled in ("", "q = failed\n", "other = 1\n"):
        with pytest.raises(SimulationError):
            measured_value(garbled, "q")
    with pytest.raises(SimulationError):
        checked("Error: measure  q  find(AT) : out of interval", "meas tran q find v(a) at=1")
    with pytest.raises(SimulationError):
        checked(" meas tran q when v(a)=1 failed!", "meas tran q when v(a)=1")
    checked("Warning: Pdibl1 = -0.2 is negative.", "tran 25p 10u")


def lagging_slicer(threshold, gain=0.245, overshoot=0.12, decay=0.5, start=0.0):
    """A slicer behind a CTLE shelf: each step of the level overshoots at the input by a share
    of the step, which halves at every reading, so that a level read once as a one may later
    read as a zero."""
    state = {"level": start, "excess": 0.0}

    def evaluate(level):
        state["excess"] = state["excess"] * decay + overshoot * gain * (level - state["level"])
        state["level"] = level
        value = gain * level + state["excess"]
        return {"data": Reading(int(value > threshold), value)}

    return evaluate


@pytest.mark.parametrize("threshold", [64.9e-3, -31.2e-3, 2.2e-3])
def test_shared_search_holds_its_bracket_at_a_lagging_input(threshold):
    evaluate = lagging_slicer(threshold, start=threshold / 0.245 - 0.11)
    found = shared_thresholds(evaluate, ["data"], threshold / 0.245 + 0.4e-3, 1e-3 / 0.245, 1e-3, 14, (-3, 3), 0.245)
    assert found["data"] == pytest.approx(threshold, abs=0.5e-3)


def test_shared_search_refuses_decisions_that_overlap_at_the_input():
    readings = iter([Reading(1, 0.0), Reading(0, 4e-3)])
    with pytest.raises(SearchError, match="above a one"):
        shared_thresholds(lambda level: {"data": next(readings)}, ["data"], 0.0, 0.01, 0.5e-3, 8, (-3, 3), 0.24)


def compressing_slicer(threshold, start, lag=0.12):
    """A slicer behind a CTLE that compresses large levels and overshoots each step by lag of it."""
    state = {"level": start, "excess": 0.0}

    def settled(level):
        return 0.4 * math.tanh(level / 1.6)

    def evaluate(level):
        state["excess"] = state["excess"] * 0.5 + lag * (settled(level) - settled(state["level"]))
        state["level"] = level
        value = settled(level) + state["excess"]
        return {"data": Reading(int(value > threshold), value)}

    return evaluate


@pytest.mark.parametrize("threshold", [0.36, 0.065, -0.03, -0.2])
@pytest.mark.parametrize("miss", [0.95, 1.05])
def test_shared_search_ends_behind_a_compressing_overshooting_input(threshold, miss):
    level = math.atanh(threshold / 0.4) * 1.6
    tolerance = max(1e-3, 0.01 * abs(threshold))
    evaluate = compressing_slicer(threshold, level * miss - 0.5)
    found = shared_thresholds(evaluate, ["data"], level * miss, max(3e-3, 0.02 * abs(threshold)) / 0.25, tolerance, 14,
                              (-3, 3), 0.25)
    assert found["data"] == pytest.approx(threshold, abs=tolerance / 2)


class ScriptedSession:
    """A stand-in for the ngspice session: the decision and the summer's differential as
    functions of time."""

    def __init__(self, decision, differential):
        self.decision, self.differential, self.advanced = decision, differential, []

    def advance(self, stop, command):
        self.advanced.append(stop)

    def command(self, text):
        pass

    def measure(self, text):
        time = float(text.split("at=")[1])
        if " q find" in text:
            return 1.8 * self.decision(time)
        return self.differential(time) / 2 * (1 if "_p) " in text else -1)


def scripted_lane(decision, differential, large=False):
    lane = object.__new__(Lane)
    lane.large = large
    lane.vdd, lane.session = 1.8, ScriptedSession(decision, differential)
    lane.codes = {slicer: 0 for slicer in SLICERS}
    lane.pad, lane.time, lane.periods = 0.0, 1.55e-9, 0
    lane.changed = {"pad": 0.0, **{slicer: 0.0 for slicer in SLICERS}}
    lane.edges = {"ck0": 1.0e-9, "ck180": 1.625e-9}
    return lane


def test_lane_reads_a_settled_input_at_the_first_edge_after_a_small_step():
    lane = scripted_lane(lambda time: 1, lambda time: 0.05)
    lane.set_pad(0.03)
    assert lane.evaluate("de")["de"] == Reading(1, pytest.approx(0.05))
    assert len(lane.session.advanced) == 1


def test_lane_reads_a_second_edge_after_a_large_step_and_not_after_a_new_code():
    lane = scripted_lane(lambda time: 1, lambda time: 0.05)
    lane.set_code("de", 5)
    lane.evaluate("de")
    assert len(lane.session.advanced) == 1
    lane.set_pad(0.8)
    lane.evaluate("de")
    assert len(lane.session.advanced) == 3
    lane.set_pad(0.6)
    lane.evaluate("de")
    assert len(lane.session.advanced) == 4


def test_lane_reads_again_while_the_input_settles_and_keeps_the_last_reading():
    settling = lambda time: 0.05 + 0.02 * math.exp(-time / 1.5e-9)
    lane = scripted_lane(lambda time: int(time > 4e-9), settling, large=True)
    reading = lane.evaluate("de")
    assert len(lane.session.advanced) == 1 + STEADY_EDGES
    assert reading["de"].decision == 1
    assert reading["de"].input == pytest.approx(settling(lane.session.advanced[-1] - READ_AFTER_EDGE - INPUT_BEFORE_EDGE))


def test_lane_reads_again_after_an_undecided_slicer_and_refuses_one_that_stays_so():
    lane = scripted_lane(lambda time: 0.5 if time < 3e-9 else 0, lambda time: 0.05)
    assert lane.evaluate("de")["de"].decision == 0
    assert len(lane.session.advanced) == 2
    lane = scripted_lane(lambda time: 0.5, lambda time: 0.05)
    with pytest.raises(SimulationError):
        lane.evaluate("de")
    assert len(lane.session.advanced) == 1 + STEADY_EDGES


@pytest.mark.parametrize("data, error", [(-0.3e-3, -6.6e-3), (2e-3, -9e-3), (-6.6e-3, -0.3e-3)])
def test_shared_search_closes_two_brackets_that_lie_apart(data, error):
    state = {"level": 0.0, "excess": 0.0}

    def evaluate(level):
        state["excess"] = state["excess"] * 0.5 + 0.03 * 0.25 * (level - state["level"])
        state["level"] = level
        value = -8.6e-3 + 0.25 * level + state["excess"]
        return {name: Reading(int(value > threshold), value) for name, threshold in (("data", data), ("error", error))}

    found = shared_thresholds(evaluate, ["data", "error"], 0.0, 6e-3 / 0.24, 1e-3, 14, (-3, 3), 0.24)
    assert found["data"] == pytest.approx(data, abs=0.5e-3)
    assert found["error"] == pytest.approx(error, abs=0.5e-3)


def test_shared_search_ends_at_the_middle_of_an_overlap_within_its_spread():
    readings = iter([Reading(1, 0.0), Reading(0, 1.5e-3)])
    found = shared_thresholds(lambda level: {"data": next(readings)}, ["data"], 0.0, 0.01, 1e-3, 8, (-3, 3), 0.24, 2e-3)
    assert found["data"] == pytest.approx(0.75e-3)
    readings = iter([Reading(1, 0.0), Reading(0, 2.5e-3)])
    with pytest.raises(SearchError, match="above a one"):
        shared_thresholds(lambda level: {"data": next(readings)}, ["data"], 0.0, 0.01, 1e-3, 8, (-3, 3), 0.24, 2e-3)


# The first threshold search of de and ee in a slicer_trim mismatch sample at tt, as the input
# in mV that both read and the decisions of de and ee, in the order read
RECORDED = [(37.872, 0, 0), (44.218, 1, 1), (40.725, 1, 1), (39.279, 0, 1), (40.106, 0, 1), (38.549, 1, 1)]


def replay(readings):
    """A stand-in that gives the recorded readings in order, whatever level is asked for."""
    remaining = iter(readings)

    def evaluate(level):
        value, data, error = next(remaining)
        return {"de": Reading(data, value * 1e-3), "ee": Reading(error, value * 1e-3)}

    return evaluate


def test_shared_search_takes_a_recorded_overlap_within_its_spread():
    with pytest.raises(SearchError, match="de gave a zero 1.56 mV above a one"):
        shared_thresholds(replay(RECORDED), ["de", "ee"], 0.0, 0.025, 1e-3, 14, (-3, 3), 0.25)
    more = RECORDED + [(37.7, 0, 0)]
    found = shared_thresholds(replay(more), ["de", "ee"], 0.0, 0.025, 1e-3, 14, (-3, 3), 0.25, 2e-3)
    assert found["de"] == pytest.approx((40.106 + 38.549) / 2 * 1e-3)
    assert found["ee"] == pytest.approx((37.872 + 38.549) / 2 * 1e-3)


def test_a_deck_runs_at_the_truncation_it_is_given_and_else_at_ngspice_s(monkeypatch):
    from mesorx import slicer_deck
    monkeypatch.setattr(slicer_deck, "lane_part", lambda *arguments: "")
    monkeypatch.setattr(slicer_deck, "slicer_loads", lambda cells: {})
    assert ".options klu noinit trtol=2" in slicer_deck.deck("header", "cells", "title", truncation=2).splitlines()
    assert ".options klu noinit" in slicer_deck.deck("header", "cells", "title").splitlines()
