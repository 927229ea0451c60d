import numpy as np
import pytest

from mesorx import lane, measure
from mesorx.spice import SimulationError

UI = lane.UNIT_INTERVAL
PERIOD = lane.CLOCK_PERIOD


def trained(level_even=40, level_odd=30, trim_ee=None, trim_eo=None, **calibration):
    cal = {"de": 0, "do": 0, "ee": 0, "eo": 0} | calibration
    codes = {"boost": 15, "tap": -31, "level_even": level_even, "level_odd": level_odd,
             "trim_de": cal["de"], "trim_do": cal["do"],
             "trim_ee": cal["ee"] + level_even if trim_ee is None else trim_ee,
             "trim_eo": cal["eo"] + level_odd if trim_eo is None else trim_eo}
    return codes, cal


def test_error_slicers_sit_at_calibration_plus_their_own_half():
    codes, cal = trained(level_even=40, level_odd=30, ee=3, eo=-5, de=2, do=-1)
    assert lane.lane_codes(codes, cal) == {"boost": 15, "tap": -31, "trim_de": 2, "trim_do": -1, "trim_ee": 43,
                                           "trim_eo": 25}


def test_halves_in_the_other_order():
    codes, cal = trained(level_even=20, level_odd=50)
    result = lane.lane_codes(codes, cal)
    assert (result["trim_ee"], result["trim_eo"]) == (20, 50)


def test_error_slicers_saturate_at_the_dac_ends():
    codes, cal = trained(level_even=50, level_odd=10, trim_ee=63, ee=30, eo=-63, trim_eo=-53)
    result = lane.lane_codes(codes, cal)
    assert (result["trim_ee"], result["trim_eo"]) == (63, -53)


@pytest.mark.parametrize("change", [
    {"trim_ee": 41},
    {"trim_de": 1},
    {"level_even": 64},
    {"tap": -32},
    {"boost": 16},
])
def test_codes_the_logic_could_not_drive_fail(change):
    codes, cal = trained()
    with pytest.raises(ValueError):
        lane.lane_codes(codes | change, cal)


def test_calibration_code_out_of_range_fails():
    codes, cal = trained(ee=70, trim_ee=63)
    with pytest.raises(ValueError):
        lane.lane_codes(codes, cal)


def test_tap_and_trim_ports_carry_magnitude_and_sign():
    codes = {"boost": 15, "tap": -21, "trim_de": 5, "trim_do": -6, "trim_ee": 63, "trim_eo": 0}
    levels = lane.control_levels(codes, {"rs": 9, "cs": 2, "rd": 1, "peak": 3})
    assert [levels[f"tap{i}"] for i in range(6)] == [1, 0, 1, 0, 1, 1]
    assert [levels[f"trim_de{i}"] for i in range(7)] == [1, 0, 1, 0, 0, 0, 0]
    assert [levels[f"trim_do{i}"] for i in range(7)] == [0, 1, 1, 0, 0, 0, 1]
    assert [levels[f"trim_ee{i}"] for i in range(7)] == [1, 1, 1, 1, 1, 1, 0]
    assert [levels[f"rs{i}"] for i in range(4)] == [1, 0, 0, 1]


def point(data_delay=300e-12, even=400e-12, odd=410e-12):
    return {"data_delay": [data_delay] * 16, "clock_delay_even": even, "clock_delay_odd": odd}


def test_phase_at_the_same_point_adds_only_the_idle():
    phase, correction = lane.lane_phase(500e-12, point(), point(), 15)
    assert correction == 0
    assert phase == pytest.approx(np.mod(500e-12 + lane.IDLE, PERIOD))


def test_phase_follows_a_later_eye_and_leads_a_later_clock():
    later_eye, correction = lane.lane_phase(500e-12, point(), point(data_delay=330e-12), 15)
    assert correction == pytest.approx(30e-12)
    later_clock, correction = lane.lane_phase(500e-12, point(), point(even=420e-12, odd=430e-12), 15)
    assert correction == pytest.approx(-20e-12)
    assert later_eye - later_clock == pytest.approx(50e-12)


def test_phase_takes_the_data_delay_of_the_code_in_use():
    lane_point = point()
    lane_point["data_delay"] = [300e-12] * 15 + [360e-12]
    assert lane.lane_phase(0.0, point(), lane_point, 15)[1] == pytest.approx(60e-12)
    assert lane.lane_phase(0.0, point(), lane_point, 3)[1] == pytest.approx(0.0)


def square_clock(delay, stop=30e-9, step=5e-12):
    time = np.arange(0, stop, step)
    ck0 = np.where(np.mod(time - delay, PERIOD) < PERIOD / 2, 1.8, 0.0)
    ck0[time < delay] = 0.0
    return time, ck0


def test_clock_delay_of_a_known_clock():
    time, ck0 = square_clock(200e-12 + 425e-12)
    assert lane.clock_delay(time, ck0, 1.8, 200e-12, 5e-9) == pytest.approx(425e-12, abs=3e-12)


def test_clock_delay_needs_a_clock():
    time = np.arange(0, 30e-9, 5e-12)
    with pytest.raises(measure.MeasurementError):
        lane.clock_delay(time, np.zeros(time.size), 1.8, 200e-12, 5e-9)


def square_halves(sent, high, low):
    time = np.arange(sent.size * 20) * UI / 20
    wave = np.where(sent[(time // UI).astype(int)] == 1, high, low)
    index = np.arange(1, sent.size - 1)
    return [(time, wave, (index + 0.5) * UI, index)]


def test_window_eye_of_a_known_wave_and_only_its_window():
    sent = np.tile([1, 1, 0, 1, 0, 0, 0, 1], 8)
    halves = square_halves(sent, 0.12, -0.05)
    time, wave, instants, index = halves[0]
    spoiled = wave.copy()
    spoiled[(time >= 3 * UI) & (time < 4 * UI)] = -0.2
    eye = lane.window_eye([(time, spoiled, instants, index)], sent, 8, 60)
    assert eye.height == pytest.approx(0.17)
    assert lane.window_eye([(time, spoiled, instants, index)], sent, 1, 60).height < 0


def test_eye_error_in_both_directions():
    assert lane.eye_error_pct(0.11, 0.1) == pytest.approx((10.0, 10.0))
    assert lane.eye_error_pct(0.09, 0.1) == pytest.approx((-10.0, 10.0))
    assert lane.eye_error_pct(0.2, 0.1)[1] == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistor", [(0.1, 0.0), (0.1, -0.02), (np.nan, 0.1)])
def test_eye_error_needs_an_open_transistor_eye(model, transistor):
    with pytest.raises(measure.MeasurementError):
        lane.eye_error_pct(model, transistor)


def test_signed_register_words():
    assert lane.signed_word(5) == 5
    assert lane.signed_word(0xfffb) == -5
    assert lane.signed_word(0xffc1) == -63


def test_earlier_figures_are_read_by_name(tmp_path):
    path = tmp_path / "lane.log"
    path.write_text("trained_boost = 12\nnote\ntrained_boost = 15\nclock_phase_ps = 812.5\n")
    assert lane.printed_figures(path, ["trained_boost", "clock_phase_ps"]) == {"trained_boost": 15,
                                                                                "clock_phase_ps": 812.5}


@pytest.mark.parametrize("text", ["clock_phase_ps = 812.5\n", "trained_boost = x\nclock_phase_ps = 812.5\n"])
def test_missing_or_garbled_earlier_figures_fail(tmp_path, text):
    path = tmp_path / "lane.log"
    path.write_text(text)
    with pytest.raises(SimulationError):
        lane.printed_figures(path, ["trained_boost", "clock_phase_ps"])


def test_klu_only_when_asked(tmp_path):
    codes = {"boost": 0, "tap": 0, "trim_de": 0, "trim_do": 0, "trim_ee": 0, "trim_eo": 0}
    banks = {"rs": 0, "cs": 0, "rd": 0, "peak": 0}
    arguments = ("header", "cells", "ctle", np.array([1, 0]), 0.0, codes, banks, 10e-9, tmp_path, "lane")
    assert ".options klu" in lane.deck(*arguments, "klu").splitlines()
    assert ".options klu" not in lane.deck(*arguments, "sparse")


def test_model_idle_outlasts_the_turn_on_in_whole_periods():
    idle = lane.model_idle(95.8e-9)
    assert idle % 2 == 0
    assert idle * UI >= 95.8e-9 + lane.MODEL_IDLE_MARGIN
    assert (idle - 2) * UI < 95.8e-9 + lane.MODEL_IDLE_MARGIN


def eout_case(errors):
    sent = np.tile([1, 1, 0, 1, 0, 0, 0, 1], 8)
    halves = square_halves(sent, 0.12, -0.05)
    return lane.error_check(halves, np.asarray(errors), 0)


def test_error_check_finds_the_threshold_and_counts_a_wrong_bit():
    sent = np.tile([1, 1, 0, 1, 0, 0, 0, 1], 8)
    threshold, ones, reason = eout_case(sent)
    assert reason == "" and threshold.mismatches == 0 and -0.05 < threshold.level < 0.12
    assert ones == np.count_nonzero(sent[1:-1] == 1)
    wrong = sent.copy()
    wrong[10] ^= 1
    assert eout_case(wrong)[0].mismatches == 1


@pytest.mark.parametrize("errors", [np.zeros(64, int), np.ones(64, int), np.full(64, -1)])
def test_error_bits_that_cannot_be_fitted_all_count(errors):
    threshold, _, reason = eout_case(errors)
    assert reason and threshold.mismatches == threshold.compared == 62


def test_sent_words_end_by_the_last_bit_sent():
    assert lane.sent_words(37, 160) == 24
    assert lane.sent_words(40, 160) == 25
    assert lane.sent_words(-30, 160) == 16
    with pytest.raises(measure.MeasurementError):
        lane.sent_words(-160, 160)
