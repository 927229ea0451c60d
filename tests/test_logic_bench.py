import numpy as np
import pytest

from mesorx import closed_loop, logic_bench, parameters
from mesorx.closed_loop import STATES, TRACE, Run
from mesorx.logic_bench import BenchError
from model_point import DAC_CODES, point

CALIBRATE = STATES.index("CALIBRATE")
TRACK = STATES.index("TRACK")


def trace(rows):
    """A trace from rows of (time in ns, {column: value}), each row keeping the values before it."""
    current = {name: 0.0 for name in TRACE}
    current["searching"] = -1.0
    table = []
    for time, changes in rows:
        current = dict(current, time_ns=time, **changes)
        table.append([current[name] for name in TRACE])
    table = np.array(table, float)
    return {name: table[:, index] for index, name in enumerate(TRACE)}


def test_values_in_force_include_the_row_before_the_start():
    rows = trace([(0, {"tap": 1}), (100, {"tap": 2}), (200, {"tap": 3}), (300, {"tap": 4})])
    assert logic_bench.values(rows, "tap", 150, 250) == {2, 3}
    assert logic_bench.values(rows, "tap", 100, 199) == {2}
    assert logic_bench.values(rows, "tap", 350) == {4}
    assert logic_bench.walked(rows, 120, 180) == []
    assert logic_bench.walked(rows, 120, 210) == ["tap"]


def test_edges_and_order():
    rows = trace([(0, {"charge": 1}), (80, {"charge": 0}), (90, {"charge": 1}), (95, {"charge": 0}),
                  (100, {"searching": 1}), (110, {"searching": 0}), (120, {"searching": -1}), (130, {"searching": 1})])
    assert logic_bench.edges(rows, "charge", 0).tolist() == [80, 95]
    assert logic_bench.edges(rows, "charge", 1).tolist() == [90]
    assert logic_bench.order_of(rows, "searching", 100) == [0, 1]
    assert logic_bench.order_of(rows, "searching", 0, 125) == [1, 0]


def test_first_entry_of_a_state():
    rows = trace([(0, {"state": CALIBRATE}), (50, {"state": 2}), (70, {"state": CALIBRATE}), (90, {"state": TRACK})])
    assert logic_bench.first_entry(rows, "CALIBRATE", 10) == 70
    with pytest.raises(BenchError):
        logic_bench.first_entry(rows, "CALIBRATE", 80)


def test_density_of_each_half():
    figures = {"x_even_ones": 400, "x_even_above": 100, "x_odd_ones": 40, "x_odd_above": 20}
    assert logic_bench.density(figures, "x", "even") == 0.25
    with pytest.raises(BenchError):
        logic_bench.density(figures, "x", "odd")


def test_echo_moves_the_pulse_by_whole_unit_intervals():
    values = point(amplitude=0.1, length=2)
    changed = logic_bench.echoed(values, 1, -0.1)
    pulses = np.reshape(changed["pulse"], (16, -1))
    assert changed["pulse_length_ui"][0] == 3
    assert pulses[5, :32] == pytest.approx(np.full(32, 0.1))
    assert pulses[5, 32:64] == pytest.approx(np.full(32, -0.01))
    assert np.all(pulses[5, 64:] == 0)
    assert np.asarray(values["pulse"]).size == 16 * 64


def test_cubic_dac_goes_through_the_transistor_figures():
    changed = logic_bench.cubic_dac(point())
    for code, volts in ((16, 0.062), (32, 0.160), (48, 0.350)):
        assert logic_bench.dac_volts(changed, "ee", code) == pytest.approx(volts, abs=0.006)
        assert logic_bench.dac_volts(changed, "eo", -code) == pytest.approx(-volts, abs=0.006)


def test_offset_beyond_range_exceeds_every_code():
    values = point()
    offset = logic_bench.offset_beyond_range(values, "do")
    assert offset > max(abs(logic_bench.dac_volts(values, "do", code)) for code in DAC_CODES)


def test_unknown_outputs_are_read_once():
    assert logic_bench.unknown_outputs("in reset\nreset_unknown_outputs = 3\n") == 3
    for text in ("", "reset_unknown_outputs = x\n", "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n"):
        with pytest.raises(BenchError):
            logic_bench.unknown_outputs(text)


def result(figures, rows):
    return Run(dict(figures, assertion_failures=0, bench_failures=0), rows, "", 0.0)


def charge_figures(**changes):
    figures = {"released_ns": 1000.0, "calibrating_met": 1, "calibrated_met": 1, "trained_met": 1, "use_synced": 1,
               "use_errors": 0, "use_bits": 20000, "asleep_met": 1, "woke_met": 1, "relocked_met": 1}
    for slicer, code in zip(logic_bench.SLICERS, (-6, 8, -4, 3)):
        figures[f"calibrated_codes_trim_{slicer}"] = code
    return figures | changes


def charge_trace(fall_ns, calibrate_ns, again_ns=None):
    rows = [(0, {"charge": 1}), (fall_ns, {"charge": 0}), (calibrate_ns, {"state": CALIBRATE, "searching": 0}),
            (calibrate_ns + 5000, {"state": TRACK, "searching": -1})]
    if again_ns:
        rows.append((again_ns, {"charge": 1}))
    return trace(sorted(rows, key=lambda row: row[0]))


def test_charge_case_passes_a_good_sequence():
    case = logic_bench.charge_sequence(point())
    assert case.check(result(charge_figures(), charge_trace(81200, 81210))) == []


@pytest.mark.parametrize("rows, words", [
    (charge_trace(41000, 81210), "charge high for 40.00 us"),
    (charge_trace(81200, 60000), "calibration started during the charge"),
    (charge_trace(81200, 81210, again_ns=90000), "charge high again"),
])
def test_charge_case_misses_a_bad_sequence(rows, words):
    case = logic_bench.charge_sequence(point())
    missed = case.check(result(charge_figures(), rows))
    assert any(words in item for item in missed), missed


def test_charge_case_misses_a_trim_that_leaves_the_offset():
    case = logic_bench.charge_sequence(point())
    missed = case.check(result(charge_figures(calibrated_codes_trim_do=2), charge_trace(81200, 81210)))
    assert missed == ["trim_do 2 leaves -23.0 mV of the path offset"]


def failed_calibration(**changes):
    figures = {"calibrated_met": 1, "flags": 0b0010, "status": 1 << 9 | 0x12, "calibrated_trim_do": -63,
               "calibrated_trim_de": -6, "calibrated_trim_ee": -4, "calibrated_trim_eo": 3, "calibrated_cal_done": 1,
               "calibrated_ns": 5000.0, "tracking_met": 1, "alarms": 1 << 11}
    return figures | changes


@pytest.mark.parametrize("changes, words", [
    ({}, None),
    ({"flags": 0}, "CALIBRATION_FAIL"),
    ({"flags": 0b1000}, "CALIBRATION_FAIL"),
    ({"status": 0x12}, "STATUS bit 9"),
    ({"calibrated_trim_do": -62}, "rail of -63"),
    ({"alarms": 0}, "ALARMS bit 11"),
    ({"calibrated_met": 0}, "LEVEL after the calibration not reached"),
])
def test_calibration_case(changes, words):
    case = logic_bench.calibration_fail(point())
    rows = trace([(0, {}), (6000, {"lock": 0})])
    missed = case.check(result(failed_calibration(**changes), rows))
    assert missed == [] if words is None else any(words in item for item in missed), missed
    locked = trace([(0, {}), (6000, {"lock": 1})])
    assert any("lock was reported" in item for item in case.check(result(failed_calibration(), locked)))


def test_a_case_that_cannot_run_is_a_miss(tmp_path):
    path = tmp_path / "point.txt"
    parameters.write(path, point())
    case = logic_bench.charge_sequence(point())
    missed, cpu = logic_bench.run_case(case, tmp_path / "missing" / "tb_closed", tmp_path, path, 0.0, 1)
    assert len(missed) == 1 and missed[0].startswith("could not run")


HELD = {"boost": 11, "tap": 0, "level_even": 25, "level_odd": 24, "trim_de": -6, "trim_do": 8, "trim_ee": 20, "trim_eo": 27}


def stopped_figures(**changes):
    figures = {"trained_met": 1, "before_synced": 1, "before_errors": 0, "before_bits": 20000, "stopped_ns": 1000.0,
               "constant_ns": 4000.0, "silent_ns": 7000.0, "window_over_ns": 8000.0, "started_ns": 9000.0,
               "held_discarded": 0, "late_discarded": 5, "woke_met": 1, "window_over_met": 1, "relocked_met": 1,
               "after_synced": 1, "after_errors": 0, "after_bits": 20000}
    figures |= {f"held_{name}": value for name, value in HELD.items()}
    return figures | changes


@pytest.mark.parametrize("walk_ns, column, value, words", [
    (1500, "level_even", 23, None),
    (5500, "level_even", 24, "level_even walked with the input constant or alternating"),
    (1500, "boost", 12, "boost walked while the transmitter was stopped"),
    (8500, "level_odd", 25, None),
    (8500, "level_odd", 26, "level_odd at 26 after the silent wake window, against 24 before the transmitter stopped"),
    (8500, "level_even", 23, "level_even at 23 after the silent wake window, against 25 before the transmitter stopped"),
    (9500, "tap", 5, None),
])
def test_transmitter_case_finds_a_code_that_walks(walk_ns, column, value, words):
    case = logic_bench.transmitter_stops(point())
    rows = trace(sorted([(0, HELD), (walk_ns, {column: value}), (7500, HELD)], key=lambda row: row[0]))
    missed = case.check(result(stopped_figures(), rows))
    assert missed == [] if words is None else missed == [words], missed


def test_transmitter_case_needs_the_tap_at_zero_discarded_windows_and_clean_bits():
    case = logic_bench.transmitter_stops(point())
    rows = trace([(0, HELD)])
    missed = case.check(result(stopped_figures(late_discarded=0, after_errors=3, held_tap=2), rows))
    assert missed == ["the tap is 2 after it was written to 0 with its loop off", "no adaptation window was discarded",
                      "tap at 0 after the silent wake window, against 2 before the transmitter stopped",
                      "after the late start: 3 errors in 20000 bits"]


def restart_figures(**changes):
    figures = {"trained_met": 1, "trained_codes_tap": 6, "restarted_ns": 1000.0, "recalibrated_met": 1,
               "recalibrated_ns": 5000.0, "recalibrated_codes_tap": 6, "retrained_met": 1, "after_synced": 1,
               "after_errors": 0, "after_bits": 20000}
    for slicer, code in zip(logic_bench.SLICERS, (-6, 8, -4, 3)):
        figures[f"recalibrated_codes_trim_{slicer}"] = code
    return figures | changes


def restart_trace(tap_while_searching=0):
    return trace([(0, {"state": TRACK, "tap": 6}), (1100, {"state": CALIBRATE, "tap": 0}),
                  (1200, {"searching": 0, "tap": tap_while_searching}), (4900, {"searching": -1}),
                  (5000, {"state": 2, "tap": 6})])


def test_restart_case_passes_trims_that_cancel_the_offsets():
    case = logic_bench.restarted_calibration(point())
    assert case.check(result(restart_figures(), restart_trace())) == []


@pytest.mark.parametrize("figures, rows, words", [
    (restart_figures(recalibrated_codes_trim_do=10), restart_trace(), "trim_do 10 leaves"),
    (restart_figures(), restart_trace(6), "the tap was [6] while calibration ran"),
    (restart_figures(recalibrated_codes_tap=0), restart_trace(), "the tap is 0 once adaptation runs again"),
    (restart_figures(trained_codes_tap=-2), restart_trace(), "too small"),
])
def test_restart_case_misses_a_bad_recalibration(figures, rows, words):
    case = logic_bench.restarted_calibration(point())
    missed = case.check(result(figures, rows))
    assert any(words in item for item in missed), missed


def boost_figures(**changes):
    figures = {"trained_met": 1, "woke_ns": 1000.0, "waking_met": 1, "after_synced": 1, "after_errors": 0,
               "after_bits": 20000}
    figures |= {f"fresh_{name}": value for name, value in HELD.items()}
    figures |= {f"raised_{name}": value for name, value in (HELD | {"boost": 12, "tap": 3}).items()}
    return figures | changes


@pytest.mark.parametrize("rows, words", [
    ([(0, HELD | {"boost": 12, "tap": 3}), (20000, HELD | {"tap": 1}), (60000, HELD)], None),
    ([(0, HELD | {"boost": 12, "tap": 3}), (20000, HELD | {"tap": 2}), (60000, HELD)], "tap 2 against 0"),
    ([(0, HELD | {"boost": 12, "tap": 3}), (52000, HELD)], "boost 12 50 us after wake, not the fresh 11"),
    ([(0, HELD | {"boost": 12, "tap": 3}), (20000, HELD | {"boost": 10}), (60000, HELD)], "boost 10 50 us after wake"),
])
def test_boost_case_needs_the_fresh_boost_and_tap_50_us_after_wake(rows, words):
    case = logic_bench.boost_above(point())
    missed = case.check(result(boost_figures(), trace(rows)))
    assert missed == [] if words is None else any(words in item for item in missed), missed


def test_boost_case_needs_boost_one_above_before_idle():
    case = logic_bench.boost_above(point())
    missed = case.check(result(boost_figures(raised_boost=11), trace([(0, HELD)])))
    assert missed == ["boost 11 before idle, not one above the fresh 11"]


def levels_figures(even, odd, even_shares=(0.8, 0.45, 0.2), odd_shares=(0.7, 0.4, 0.1)):
    """The codes and, for each half, the share of ones above the error threshold one code below,
    at and one code above its dLev."""
    figures = {"trained_met": 1, "prbs_synced": 1, "prbs_errors": 0, "prbs_bits": 20000, "codes_level_even": even,
               "codes_level_odd": odd}
    for half, shares in (("even", even_shares), ("odd", odd_shares)):
        for label, share in zip(("below", "levels", "above"), shares):
            figures |= {f"{label}_{half}_ones": 4000, f"{label}_{half}_above": round(4000 * share)}
    return figures


@pytest.mark.parametrize("figures, words", [
    (levels_figures(34, 25), None),
    (levels_figures(34, 25, odd_shares=(0.9, 0.6, 0.3)), None),
    (levels_figures(25, 34), "is not 3 or more codes above"),
    (levels_figures(30, 30), "is not 3 or more codes above"),
    (levels_figures(34, 25, even_shares=(0.55, 0.25, 0.1)), "dLev even holds 34, where 0.25"),
    (levels_figures(34, 25, odd_shares=(0.95, 0.8, 0.45)), "dLev odd holds 25, where 0.80"),
])
def test_error_level_case(tmp_path, figures, words):
    case = logic_bench.unequal_error_offsets(point(), tmp_path / "dac.txt")
    missed = case.check(result(figures, trace([(0, {})])))
    assert missed == [] if words is None else len(missed) == 1 and words in missed[0], missed


def test_all_zero_case_misses_a_checker_that_reports_zero_errors():
    case = logic_bench.all_zero(point())
    figures = {"trained_met": 1, "before_synced": 1, "before_errors": 0, "before_bits": 20000, "zero_ns": 1000.0,
               "zero_end_ns": 30000.0, "dead_error_count": 500, "locked_error_count": 3, "dead_count_synced": 0,
               "calibrated_met": 1, "zero_again_ns": 40000.0, "never_error_count": 0, "never_bit_count": 0,
               "tracking_met": 1, "alarms": 1 << 11}
    quiet = trace([(0, {"lock": 1}), (1500, {"lock": 0})])
    assert case.check(result(figures, quiet)) == []
    missed = case.check(result(figures | {"never_bit_count": 4096}, quiet))
    assert missed == ["the checker reports 4096 bits with no error on an all-zero input"]
    locked = trace([(0, {"lock": 1}), (1500, {"lock": 0}), (45000, {"lock": 1})])
    assert case.check(result(figures, locked)) == ["lock reported on an all-zero input after training"]
