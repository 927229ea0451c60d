import math

import pytest

from mesorx.slicer_dac import extrapolated, figure_name, predicted
from mesorx.slicer_deck import code_bits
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
    found = shared_thresholds(evaluate, list(truth), 0.0, 0.004 / 0.24, 0.5e-3, 30, (-3, 3))
    for name, threshold in truth.items():
        assert found[name] == pytest.approx(threshold, abs=0.25e-3)
    assert len(levels) <= 14


def test_shared_search_steps_out_to_a_distant_threshold():
    evaluate, _ = linear_slicers({"data": 0.31})
    assert shared_thresholds(evaluate, ["data"], 0.0, 0.003 / 0.24, 1.5e-3, 20, (-3, 3))["data"] == pytest.approx(0.31, abs=1e-3)


def test_shared_search_gives_up_on_a_slicer_that_never_changes():
    evaluate, _ = linear_slicers({"data": 5.0})
    with pytest.raises(SearchError):
        shared_thresholds(evaluate, ["data"], 0.0, 0.01, 0.5e-3, 12, (-3, 3))


@pytest.mark.parametrize("reading", [{}, {"data": Reading(2, 0.0)}, {"data": Reading(1, math.nan)}])
def test_shared_search_refuses_a_garbled_reading(reading):
    with pytest.raises(SearchError):
        shared_thresholds(lambda level: reading, ["data"], 0.0, 0.01, 0.5e-3, 12, (-3, 3))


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
