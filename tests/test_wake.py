import numpy as np
import pytest

from mesorx import wake
from mesorx.characterise import boost_db
from mesorx.closed_loop import TRAINED
from mesorx.measure import MeasurementError
from mesorx.model_bench import dac_thresholds, margin, path_offsets, prbs_labels
from mesorx.prbs import prbs
from mesorx.wake import WakeError

TRACK_STATUS = 5 | wake.STATUS_CAL_DONE | wake.STATUS_LOCK


def codes(**changes):
    base = {"boost": 9, "tap": 4, "level_even": 25, "level_odd": 27, "trim_de": -2, "trim_do": 1, "trim_ee": 23, "trim_eo": 28}
    return base | changes


def trace(rows):
    table = np.array(rows, float)
    names = ("time_ns", *TRAINED, "lock")
    return {name: table[:, index] for index, name in enumerate(names)}


def row(time, lock=1, **changes):
    return [time, *codes(**changes).values(), lock]


def test_lock_time_counts_from_idle_release():
    assert wake.lock_time_us(298722.5, 299192.5, True, 20000) == pytest.approx(0.47)


def test_lock_never_seen_gives_the_whole_wait():
    assert wake.lock_time_us(1000.0, 21000.0, False, 20000) == 20.0


@pytest.mark.parametrize("wake_ns, lock_ns", [(1000.0, 900.0), ("x", 900.0), (1000.0, float("nan")), (None, 900.0)])
def test_lock_before_wake_or_garbled_fails(wake_ns, lock_ns):
    with pytest.raises(WakeError):
        wake.lock_time_us(wake_ns, lock_ns, True, 20000)


def test_codes_at_take_the_last_row_at_or_before_the_time():
    rows = trace([row(0.0), row(100.0, tap=5), row(200.0, tap=6)])
    assert wake.codes_at(rows, 150.0)["tap"] == 5
    assert wake.codes_at(rows, 100.0)["tap"] == 5
    assert wake.codes_at(rows, 99.9)["tap"] == 4


@pytest.mark.parametrize("time_ns", [-1.0, 200.1])
def test_codes_outside_the_trace_fail(time_ns):
    with pytest.raises(WakeError, match="outside"):
        wake.codes_at(trace([row(0.0), row(200.0)]), time_ns)


def test_codes_from_an_empty_or_cut_trace_fail():
    with pytest.raises(WakeError):
        wake.codes_at({"time_ns": np.array([])}, 0.0)
    rows = trace([row(0.0)])
    del rows["level_odd"]
    with pytest.raises(WakeError, match="level_odd"):
        wake.codes_at(rows, 0.0)


def test_code_centres_weigh_each_row_by_the_time_it_holds():
    rows = trace([row(0.0, tap=30), row(100.0, tap=32), row(200.0, tap=30), row(300.0, tap=31)])
    assert wake.code_centres(rows, 50.0, 250.0)["tap"] == pytest.approx(31.0)
    assert wake.code_centres(rows, 100.0, 200.0)["tap"] == pytest.approx(32.0)
    assert wake.code_centres(rows, 0.0, 300.0)["tap"] == pytest.approx(92 / 3)
    assert wake.code_centres(rows, 150.0, 300.0)["tap"] == pytest.approx(31.0 - 1 / 3)
    assert wake.code_centres(rows, 0.0, 300.0)["boost"] == pytest.approx(9.0)


@pytest.mark.parametrize("start_ns, end_ns", [(-1.0, 100.0), (100.0, 300.1), (200.0, 200.0), (250.0, 100.0)])
def test_code_centres_outside_the_trace_or_over_no_time_fail(start_ns, end_ns):
    with pytest.raises(WakeError):
        wake.code_centres(trace([row(0.0), row(300.0)]), start_ns, end_ns)


def test_code_centres_of_a_cut_trace_fail():
    rows = trace([row(0.0), row(300.0)])
    del rows["tap"]
    with pytest.raises(WakeError, match="tap"):
        wake.code_centres(rows, 0.0, 100.0)


def test_code_centres_of_a_garbled_trace_fail():
    rows = trace([row(0.0), row(100.0), row(300.0)])
    rows["tap"][1] = np.nan
    with pytest.raises(WakeError, match="tap"):
        wake.code_centres(rows, 0.0, 200.0)
    rows = trace([row(0.0), row(200.0), row(100.0), row(300.0)])
    with pytest.raises(WakeError, match="backwards"):
        wake.code_centres(rows, 0.0, 250.0)
    rows = trace([row(0.0), row(100.0), row(300.0)])
    rows["boost"] = rows["boost"][:2]
    with pytest.raises(WakeError, match="boost"):
        wake.code_centres(rows, 0.0, 200.0)


def test_code_distance_refuses_a_code_that_is_not_a_number():
    with pytest.raises(WakeError):
        wake.code_distance(codes(tap=float("nan")), codes())


def test_code_distance_between_centres_in_either_order():
    first, second = codes(tap=4.25, boost=9.5), codes(tap=4.75, boost=10.75)
    assert wake.code_distance(first, second) == (pytest.approx(1.25), "boost")
    assert wake.code_distance(second, first) == (pytest.approx(1.25), "boost")


def test_code_distance_is_the_worst_code_in_either_order():
    first, second = codes(), codes(boost=10, tap=1, trim_eo=29)
    assert wake.code_distance(first, second) == (3, "tap")
    assert wake.code_distance(second, first) == (3, "tap")
    assert wake.code_distance(codes(level_odd=20), codes(tap=2)) == (7, "level_odd")
    assert wake.code_distance(codes(tap=2), codes(level_odd=20)) == (7, "level_odd")
    assert wake.code_distance(codes(), codes()) == (0, "boost")


def test_code_distance_needs_every_code():
    partial = codes()
    del partial["trim_de"]
    with pytest.raises(WakeError, match="trim_de"):
        wake.code_distance(codes(), partial)


def test_clean_registers_pass():
    assert wake.register_failures(0, TRACK_STATUS, 0, "wake") == []


@pytest.mark.parametrize("alarms, status, calibration_fail, expected", [
    (1 << 2, TRACK_STATUS, 0, ["tap held"]),
    (1 << 3 | 1 << 10, TRACK_STATUS, 0, ["boost held", "TRAIN timed out"]),
    (0, TRACK_STATUS - 1, 0, ["in LOCK, not TRACK"]),
    (0, TRACK_STATUS | wake.STATUS_PD, 0, ["pd high"]),
    (0, TRACK_STATUS & ~wake.STATUS_LOCK, 0, ["lock low"]),
    (0, TRACK_STATUS | wake.STATUS_CAL_RAIL, 2, ["a slicer at a rail", "CALIBRATION_FAIL"]),
    (1 << 14, TRACK_STATUS, 0, ["unknown alarm"]),
])
def test_each_alarm_and_wrong_status_bit_is_reported(alarms, status, calibration_fail, expected):
    failures = wake.register_failures(alarms, status, calibration_fail, "wake")
    assert len(failures) == len(expected)
    for failure, text in zip(failures, expected):
        assert text in failure


@pytest.mark.parametrize("alarms, status", [(-1, TRACK_STATUS), ("x", TRACK_STATUS), (0, float("nan"))])
def test_missing_or_garbled_registers_fail(alarms, status):
    with pytest.raises(WakeError):
        wake.register_failures(alarms, status, 0, "wake")


def test_boost_that_rises_passes_and_each_fall_is_reported():
    rising = np.linspace(1.0, 18.0, 16)
    assert wake.boost_failures(rising, "first") == []
    swapped = rising.copy()
    swapped[[5, 6]] = swapped[[6, 5]]
    failures = wake.boost_failures(swapped, "first")
    assert len(failures) == 1 and "code 5 to 6" in failures[0]
    flat = rising.copy()
    flat[10] = flat[9]
    assert len(wake.boost_failures(flat, "first")) == 1
    assert len(wake.boost_failures(rising[::-1], "first")) == 15


@pytest.mark.parametrize("boost", [np.linspace(1, 18, 15), np.r_[np.linspace(1, 18, 15), np.nan]])
def test_boost_of_the_wrong_length_or_not_finite_fails(boost):
    with pytest.raises(WakeError):
        wake.boost_failures(boost, "first")


def test_lock_drops_in_the_window_are_counted():
    rows = trace([row(0.0, lock=0), row(10.0), row(20.0, lock=0), row(30.0), row(40.0, lock=0)])
    assert wake.lock_drops(rows, 10.0, 40.0) == 2
    assert wake.lock_drops(rows, 10.0, 30.0) == 1
    assert wake.lock_drops(rows, 21.0, 39.0) == 0
    with pytest.raises(WakeError):
        wake.lock_drops(rows, 30.0, 10.0)
    with pytest.raises(WakeError, match="lock"):
        wake.lock_drops({"time_ns": np.zeros(2)}, 0.0, 1.0)


def test_errors_after_lock_take_the_worse_count_in_either_order():
    assert wake.errors_after_lock(0, 1000016, 0, 1000000, True) == (0, 1000000)
    assert wake.errors_after_lock(3, 1000016, 0, 1000000, True) == (3, 1000000)
    assert wake.errors_after_lock(0, 1000016, 5, 1000000, True) == (5, 1000000)
    assert wake.errors_after_lock(0, 999000, 0, 1000000, True) == (0, 999000)


def test_a_comparison_that_never_found_the_pattern_counts_every_bit():
    assert wake.errors_after_lock(0, 1000016, 0, 1000000, False) == (1000000, 1000000)
    assert wake.errors_after_lock(0, 1000016, 0, 0, False) == (1, 0)


@pytest.mark.parametrize("values", [(-1, 1000016, 0, 1000000), (0, "x", 0, 1000000), (0, 1000016, None, 1000000)])
def test_missing_or_garbled_counts_fail(values):
    with pytest.raises(WakeError):
        wake.errors_after_lock(*values, True)


def test_eye_margin_known_answer():
    bits = np.array([1, 0, 1, 1, 0])
    values = np.where(bits == 1, 0.10, -0.08)
    assert wake.eye_margin(values, bits, 0.01, 0.002) == pytest.approx(0.09 - 7.03 * 0.002)


def test_eye_margin_takes_the_nearer_side_in_either_order():
    bits = np.array([1, 0, 1, 0])
    ones_near = np.array([0.05, -0.20, 0.12, -0.15])
    zeros_near = np.array([0.20, -0.05, 0.15, -0.12])
    assert wake.eye_margin(ones_near, bits, 0.0, 0.0) == pytest.approx(0.05)
    assert wake.eye_margin(zeros_near, bits, 0.0, 0.0) == pytest.approx(0.05)
    assert wake.eye_margin(ones_near, bits, 0.02, 0.0) == pytest.approx(0.03)
    assert wake.eye_margin(zeros_near, bits, 0.02, 0.0) == pytest.approx(0.07)


def test_eye_margin_takes_the_worst_instant():
    bits = np.array([1, 0])
    instants = np.array([[0.08, -0.10], [0.10, -0.10], [0.10, -0.06]])
    assert wake.eye_margin(instants, bits, 0.0, 0.001) == pytest.approx(0.06 - 0.00703)
    assert wake.eye_margin(instants[::-1], bits, 0.0, 0.001) == pytest.approx(0.06 - 0.00703)


@pytest.mark.parametrize("values, bits, noise", [
    ([0.1, -0.1], [1, 0, 1], 0.001),
    ([0.1, 0.1], [1, 1], 0.001),
    ([0.1, -0.1], [1, 2], 0.001),
    ([0.1, np.nan], [1, 0], 0.001),
    ([0.1, -0.1], [1, 0], -0.001),
    ([], [], 0.001),
])
def test_eye_margin_refuses_garbled_input(values, bits, noise):
    with pytest.raises(WakeError):
        wake.eye_margin(values, bits, 0.0, noise)


def test_prbs_labels_accept_the_pattern_and_refuse_an_error():
    bits = prbs(31, 400, 1)
    assert np.array_equal(prbs_labels(bits), bits)
    assert np.array_equal(prbs_labels(prbs(7, 200, 5), order=7), prbs(7, 200, 5))
    wrong = bits.copy()
    wrong[200] ^= 1
    with pytest.raises(WakeError, match="3 decisions"):
        prbs_labels(wrong)
    with pytest.raises(WakeError):
        prbs_labels(bits[:31])


def test_dac_thresholds_read_point_a(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("0 0 -1 -4.0e-3\n0 0 0 0.0\n0 1 3 1.2e-2\n1 1 3 9.0e-3\n")
    assert dac_thresholds(path) == {(0, -1): -4.0e-3, (0, 0): 0.0, (1, 3): 1.2e-2}
    path.write_text("0 0 -1\n")
    with pytest.raises(WakeError):
        dac_thresholds(path)


def margin_files(folder, level=0.1, count=400):
    """Summer outputs of +-level held over each unit interval of a PRBS31 stream, the decisions at
    the middle of each interval, and every trim code's threshold at zero."""
    unit = 625e-12
    bits = prbs(31, count, 5)
    edges = np.arange(count * 8) * unit / 8
    wave = level * (2 * np.repeat(bits, 8) - 1.0)
    np.savetxt(folder / "summers.txt", np.column_stack([edges * 1e12, wave, wave]))
    instants = (np.arange(count) + 0.5) * unit * 1e12
    np.savetxt(folder / "decisions.txt", np.column_stack([instants, np.arange(count) % 2, level * (2 * bits - 1.0), bits,
                                                          np.zeros(count)]))
    np.savetxt(folder / "dac.txt", [[0, slicer, code, 0.0] for slicer in range(4) for code in range(-63, 64)])


@pytest.mark.parametrize("de, do, expected", [(0.0, 0.0, 0.1), (0.02, -0.03, 0.07), (-0.03, 0.02, 0.07),
                                              (0.04, 0.0, 0.06), (0.0, -0.04, 0.06)])
def test_margin_takes_each_slicer_offset_into_its_threshold(tmp_path, de, do, expected):
    margin_files(tmp_path)
    values = {"noise_even": np.zeros(16), "noise_odd": np.zeros(16)}
    codes = {"boost": 8, "trim_de": 0, "trim_do": 0}
    found = margin(tmp_path, values, codes, 0.0, {"de": de, "do": do, "ee": 0.0, "eo": 0.0})
    assert found == pytest.approx(expected, abs=1e-9)


def test_margin_refuses_a_missing_offset(tmp_path):
    margin_files(tmp_path)
    with pytest.raises(KeyError):
        margin(tmp_path, {"noise_even": np.zeros(16), "noise_odd": np.zeros(16)}, {"boost": 8, "trim_de": 0, "trim_do": 0},
               0.0, {"de": 0.0})


def test_path_offsets_are_fixed_and_drawn_at_the_stated_sigma():
    assert path_offsets("ss") == path_offsets("ss")
    assert path_offsets("tt") != path_offsets("ff")
    draws = np.array([list(path_offsets(corner).values()) for corner in ("tt", "ss", "ff")]).ravel()
    assert draws.size == 12 and 0.01 < np.std(draws) < 0.06


def test_boost_of_a_known_zero():
    frequency = np.logspace(7, 10, 61)
    response = 1 + 1j * frequency / 200e6
    assert boost_db(frequency, response) == pytest.approx(20 * np.log10(np.sqrt(17)), abs=0.05)
    assert boost_db(frequency, 2 * response) == pytest.approx(boost_db(frequency, response))
    assert boost_db(frequency, 1 / response) == pytest.approx(-boost_db(frequency, response))


@pytest.mark.parametrize("frequency, response", [
    (np.logspace(7, 8, 11), np.ones(11)),
    (np.logspace(10, 7, 31), np.ones(31)),
    (np.logspace(7, 10, 31), np.r_[np.ones(30), np.nan]),
    (np.logspace(7, 10, 31), np.ones(30)),
])
def test_boost_of_a_short_or_garbled_response_fails(frequency, response):
    with pytest.raises(MeasurementError):
        boost_db(frequency, response)
