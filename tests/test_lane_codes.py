import numpy as np
import pytest

from mesorx import characterise, executables, lane, measure, model, parameters
from mesorx.spice import SimulationError
from model_point import write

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


def point(data_delay=300e-12, even=400e-12, odd=410e-12, instant=40e-12):
    return {"data_delay": [data_delay] * 16, "clock_delay_even": even, "clock_delay_odd": odd, "sampling_instant": instant}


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


def test_phase_leads_a_later_sampling_instant_as_it_leads_a_later_clock():
    later_instant, correction = lane.lane_phase(500e-12, point(), point(instant=62e-12), 15)
    assert correction == pytest.approx(-22e-12)
    earlier_instant, correction = lane.lane_phase(500e-12, point(instant=62e-12), point(), 15)
    assert correction == pytest.approx(22e-12)
    assert earlier_instant - later_instant == pytest.approx(44e-12)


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


def test_eye_is_read_about_the_instant_after_each_edge():
    # Edges in the middle of each bit put the eye's centre on them, and an instant 100 ps after
    # them puts it 100 ps before the instant, with the same height and bits.
    sent = np.tile([1, 1, 0, 1, 0, 0, 0, 1], 8)
    edges = square_halves(sent, 0.12, -0.05)
    sampled = lane.at_instant(edges, 100e-12)
    assert np.array_equal(sampled[0][2], edges[0][2] + 100e-12) and np.array_equal(sampled[0][3], edges[0][3])
    at_edges, at_instant = lane.window_eye(edges, sent, 1, 60), lane.window_eye(sampled, sent, 1, 60)
    assert at_edges.centre == pytest.approx(0.0, abs=1e-12)
    assert at_instant.centre == pytest.approx(-100e-12, abs=1e-12)
    assert at_instant.height == at_edges.height == pytest.approx(0.17)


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


def test_klu_only_when_asked_and_the_tighter_truncation_always(tmp_path):
    codes = {"boost": 0, "tap": 0, "trim_de": 0, "trim_do": 0, "trim_ee": 0, "trim_eo": 0}
    banks = {"rs": 0, "cs": 0, "rd": 0, "peak": 0}
    arguments = ("header", "cells", "ctle", np.array([1, 0]), 0.0, codes, banks, 10e-9, tmp_path, "lane")
    assert ".options klu trtol=2" in lane.deck(*arguments, "klu").splitlines()
    assert ".options trtol=2" in lane.deck(*arguments, "sparse").splitlines()
    assert "klu" not in lane.deck(*arguments, "sparse")


def test_model_idle_outlasts_the_turn_on_in_whole_periods():
    idle = lane.model_idle(95.8e-9)
    assert idle % 2 == 0
    assert idle * UI >= 95.8e-9 + lane.MODEL_IDLE_MARGIN
    assert (idle - 2) * UI < 95.8e-9 + lane.MODEL_IDLE_MARGIN


NOISE = 1.786e-3
THRESHOLD = 0.1


def level_halves(levels):
    """Both halves of a wave that holds levels[k] through unit interval k, sampled at the middle
    of each, as summer_halves gives them."""
    levels = np.asarray(levels, float)
    time = np.arange(levels.size * 20) * UI / 20
    wave = levels[(time // UI).astype(int)]
    index = np.arange(1, levels.size - 1)
    return [(time, wave, (index[index % 2 == half] + 0.5) * UI, index[index % 2 == half]) for half in (0, 1)]


def one_level(sent, spread, rng):
    """The summer level of each bit: ones spread uniformly about the threshold, zeros 200 mV below."""
    return np.where(sent == 1, THRESHOLD + rng.uniform(-spread, spread, sent.size), THRESHOLD - 0.2)


INSTANT = characterise.sampling_instant(164.3e-12)


def eout_figures(levels, sent, errors, halves=None):
    slicers = [(THRESHOLD, lane.EOUT_SIGMAS * NOISE)] * 2
    results, kicks = lane.error_check(halves or level_halves(levels), np.asarray(errors), 0, sent, slicers, INSTANT)
    return lane.error_figures(results, slicers, kicks, INSTANT)


def test_error_bits_that_follow_the_threshold_pass():
    sent = lane.prbs(7, 136, 1)
    offsets = np.tile([-12e-3, -8e-3, 7e-3, 11e-3, 2e-3, -3e-3], 23)[:136]
    levels = np.where(sent == 1, THRESHOLD + offsets, THRESHOLD - 0.2)
    figures, reason = eout_figures(levels, sent, (levels > THRESHOLD).astype(int))
    far = (sent[1:-1] == 1) & (np.abs(offsets[1:-1]) > lane.EOUT_SIGMAS * NOISE)
    assert reason == "" and figures["eout_mismatches"] == 0
    assert figures["eout_ones_compared"] == np.count_nonzero(far)
    assert figures["eout_zeros_compared"] == np.count_nonzero(sent[1:-1] == 0)
    assert figures["eout_fewest_ones_compared"] >= lane.EOUT_MINIMUM
    above = np.count_nonzero((sent[1:-1] == 1) & (offsets[1:-1] > 0)) / np.count_nonzero(sent[1:-1] == 1)
    assert float(figures["eout_ones_above_fraction"]) == pytest.approx(above, abs=1e-3)
    assert figures["eout_threshold_even_mv"] == "100.00"
    assert float(figures["eout_margin_odd_mv"]) == pytest.approx(lane.EOUT_SIGMAS * 1.786, abs=0.01)
    assert figures["eout_kick_even_mv"] == figures["eout_kick_odd_mv"] == "0.00"
    assert figures["eout_steady_ones_even"] >= lane.KICK_MINIMUM


def dense_halves(levels):
    """level_halves at one point a picosecond, so that a kick a few picoseconds long is seen."""
    levels = np.asarray(levels, float)
    time = np.arange(levels.size * 625) * 1e-12
    wave = levels[(time // UI).astype(int)]
    index = np.arange(1, levels.size - 1)
    return [(time, wave, (index[index % 2 == half] + 0.5) * UI, index[index % 2 == half]) for half in (0, 1)]


def dense_kicked(levels, kick, moving=None):
    """dense_halves with the kick of the slicers' clock edge about each instant, nothing up to
    INPUT_BEFORE_EDGE before it and kick from then to twice INSTANT after it, and where moving
    is given each bit's own change from its instant on."""
    halves = []
    for time, wave, instants, index in dense_halves(levels):
        wave = wave.copy()
        for number, instant in enumerate(instants):
            near = (time > instant - lane.INPUT_BEFORE_EDGE / 2) & (time < instant + 2 * INSTANT)
            wave[near] += kick
            if moving is not None:
                wave[near & (time >= instant)] += moving[index[number]]
        halves.append((time, wave, instants, index))
    return halves


def test_the_kick_of_the_clock_edge_is_taken_out_at_the_instant():
    sent = lane.prbs(7, 136, 1)
    levels = np.where(sent == 1, THRESHOLD + 8e-3, THRESHOLD - 0.2)
    figures, _ = eout_figures(levels, sent, (levels > THRESHOLD).astype(int), dense_kicked(levels, -3e-3))
    assert (figures["eout_kick_even_mv"], figures["eout_kick_odd_mv"]) == ("-3.00", "-3.00")
    assert figures["eout_mismatches"] == 0
    assert figures["eout_ones_compared"] == np.count_nonzero(sent[1:-1] == 1)


def test_a_summer_output_still_moving_at_the_instant_is_read_there():
    # Ones 4 mV above the threshold before the edge that rise to 8 mV above it by the instant,
    # under a kick of -3 mV: only the read at the instant, less the kick, lies beyond the margin,
    # and an error bit of zero there is a mismatch. Ones between ones hold still.
    sent = lane.prbs(7, 136, 1)
    levels = np.where(sent == 1, THRESHOLD + 4e-3, THRESHOLD - 0.2)
    steady = np.zeros(sent.size, bool)
    steady[1:-1] = (sent[1:-1] == 1) & (sent[:-2] == 1) & (sent[2:] == 1)
    moving = np.where((sent == 1) & ~steady, 4e-3, 0.0)
    halves = dense_kicked(levels, -3e-3, moving)
    rising = (sent[1:-1] == 1) & ~steady[1:-1]
    figures, _ = eout_figures(levels, sent, np.ones(sent.size, int) * (sent == 1), halves)
    assert figures["eout_mismatches"] == 0 and figures["eout_ones_compared"] == np.count_nonzero(rising)
    figures, _ = eout_figures(levels, sent, np.zeros(sent.size, int), halves)
    assert figures["eout_mismatches"] == np.count_nonzero(rising)


def test_too_few_steady_ones_to_find_the_kick_fail():
    sent = np.tile([1, 1, 0, 0], 34)
    levels = np.where(sent == 1, THRESHOLD + 8e-3, THRESHOLD - 0.2)
    with pytest.raises(measure.MeasurementError):
        eout_figures(levels, sent, (levels > THRESHOLD).astype(int))


@pytest.mark.parametrize("draw", range(20))
def test_random_error_bits_on_a_one_level_of_six_millivolts_fail(draw):
    rng = np.random.default_rng(draw)
    sent = lane.prbs(7, 136, 1)
    errors = np.where(sent == 1, rng.integers(0, 2, sent.size), 0)
    figures, reason = eout_figures(one_level(sent, 6e-3, rng), sent, errors)
    assert figures["eout_mismatches"] > 0 or reason


@pytest.mark.parametrize("draw", range(20))
def test_random_error_bits_on_a_wider_one_level_are_mismatches(draw):
    rng = np.random.default_rng(draw)
    sent = lane.prbs(7, 136, 1)
    errors = np.where(sent == 1, rng.integers(0, 2, sent.size), 0)
    figures, _ = eout_figures(one_level(sent, 15e-3, rng), sent, errors)
    assert figures["eout_mismatches"] > 0


@pytest.mark.parametrize("errors", [lambda levels: np.zeros(levels.size, int), lambda levels: np.ones(levels.size, int),
                                    lambda levels: np.roll((levels > THRESHOLD).astype(int), 1),
                                    lambda levels: 1 - (levels > THRESHOLD).astype(int)])
def test_stuck_shifted_or_inverted_error_bits_fail(errors):
    sent = lane.prbs(7, 136, 1)
    levels = one_level(sent, 15e-3, np.random.default_rng(1))
    figures, _ = eout_figures(levels, sent, errors(levels))
    assert figures["eout_mismatches"] > 0


def test_too_few_error_bits_fail_and_say_so():
    sent = lane.prbs(7, 136, 1)
    levels = one_level(sent, 15e-3, np.random.default_rng(1))
    figures, reason = eout_figures(levels, sent, (levels > THRESHOLD).astype(int)[:30])
    assert figures["eout_mismatches"] == 0 and "fewer than" in reason


@pytest.mark.parametrize("errors", [np.array([], int), np.full(136, 2)])
def test_missing_or_garbled_error_bits_fail(errors):
    sent = lane.prbs(7, 136, 1)
    with pytest.raises(measure.MeasurementError):
        eout_figures(one_level(sent, 15e-3, np.random.default_rng(1)), sent, errors)


def slicer_values(**change):
    codes = np.array([-63, -32, 0, 8, 32, 63])
    values = {"dac_codes": codes, "dac_ee": 4e-3 * codes, "dac_eo": 5e-3 * codes, "noise_even": np.full(16, 1e-3),
              "noise_odd": np.full(16, 2e-3)}
    return values | change


def test_error_slicers_read_the_dac_curve_and_the_stated_noise():
    codes = {"boost": 10, "trim_ee": 25, "trim_eo": -24}
    (even, even_margin), (odd, odd_margin) = lane.error_slicers(slicer_values(), codes)
    assert (even, odd) == (pytest.approx(0.100), pytest.approx(-0.120))
    assert (even_margin, odd_margin) == (pytest.approx(lane.EOUT_SIGMAS * 1e-3), pytest.approx(lane.EOUT_SIGMAS * 2e-3))


@pytest.mark.parametrize("values, codes", [
    (slicer_values(dac_eo=None), {"boost": 10, "trim_ee": 25, "trim_eo": 24}),
    (slicer_values(), {"boost": 16, "trim_ee": 25, "trim_eo": 24}),
    (slicer_values(noise_odd=np.full(16, np.nan)), {"boost": 10, "trim_ee": 25, "trim_eo": 24}),
    (slicer_values(dac_codes=np.array([-48, -32, 0, 8, 32, 48])), {"boost": 10, "trim_ee": 50, "trim_eo": 24}),
])
def test_error_slicers_refuse_a_missing_curve_noise_or_code(values, codes):
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(measure.MeasurementError):
        lane.error_slicers(values, codes)


def test_error_slicers_take_the_models_own_threshold(tmp_path):
    path = write(tmp_path / "point.txt")
    executable = executables.built("tb_open")
    arguments = {"model_a": path, "model_b": path, **model.code_plusargs(8), "phase": "0.0", "bits": 10, "prbs": 7,
                 "noise": 0, "dump_dac": tmp_path / "dac.txt"}
    model.run(executable, arguments, tmp_path)
    table = np.loadtxt(tmp_path / "dac.txt")
    for trims in ((25, 24), (-7, 61)):
        slicers = lane.error_slicers(parameters.read(path), {"boost": 3, "trim_ee": trims[0], "trim_eo": trims[1]})
        for (threshold, _), slicer, code in zip(slicers, (2, 3), trims):
            row = table[(table[:, 0] == 0) & (table[:, 1] == slicer) & (table[:, 2] == code)]
            assert threshold == pytest.approx(row[0, 3], abs=1e-12)


def test_sent_words_end_by_the_last_bit_sent():
    assert lane.sent_words(37, 160) == 24
    assert lane.sent_words(40, 160) == 25
    assert lane.sent_words(-30, 160) == 16
    with pytest.raises(measure.MeasurementError):
        lane.sent_words(-160, 160)


def test_error_agreement_counts_the_model_against_the_transistors_at_their_latency():
    sent = np.tile([1, 0, 1, 1, 0, 0, 1, 0], 8)
    index = np.arange(4, 60)
    model_errors = (sent[index] == 1) & (index % 3 == 0)
    eout = np.zeros(70, int)
    eout[index + 5] = model_errors
    eout[index[[0, 7]] + 5] = 1 - eout[index[[0, 7]] + 5]
    eout[index[9] + 5] = -1
    fraction, differ, compared = lane.error_agreement(index, model_errors.astype(int), sent, eout, 5)
    assert fraction == pytest.approx(np.mean(model_errors[sent[index] == 1]))
    assert (differ, compared) == (3, index.size)
    assert lane.error_agreement(index, model_errors.astype(int), sent, np.roll(eout, 1), 6)[1:] == (3, index.size)
    assert lane.error_agreement(index, model_errors.astype(int), sent, eout, 4)[1] > 3


@pytest.mark.parametrize("index, errors, eout", [
    (np.arange(4, 10), np.zeros(6, int), np.zeros(70, int)),
    (np.arange(4, 60), np.full(56, 2), np.zeros(70, int)),
    (np.arange(4, 60), np.zeros(56, int), np.full(70, 3)),
    (np.arange(4, 60), np.zeros(50, int), np.zeros(70, int)),
])
def test_error_agreement_refuses_too_few_or_garbled_bits(index, errors, eout):
    sent = np.tile([1, 0, 1, 1, 0, 0, 1, 0], 8)
    with pytest.raises(measure.MeasurementError):
        lane.error_agreement(index, errors, sent, eout, 5)
