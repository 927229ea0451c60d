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


def stopped_figures(**changes):
    figures = {"trained_met": 1, "before_synced": 1, "before_errors": 0, "before_bits": 20000, "stopped_ns": 1000.0,
               "started_ns": 9000.0, "trained_codes_discarded": 0, "late_discarded": 5, "woke_met": 1, "relocked_met": 1,
               "after_synced": 1, "after_errors": 0, "after_bits": 20000}
    return figures | changes


@pytest.mark.parametrize("walk_ns, words", [(1500, None), (5000, "tap walked"), (9500, None)])
def test_transmitter_case_finds_a_code_that_walks(walk_ns, words):
    case = logic_bench.transmitter_stops(point())
    rows = trace([(0, {"tap": -20, "boost": 15}), (walk_ns, {"tap": -19})])
    missed = case.check(result(stopped_figures(), rows))
    assert missed == [] if words is None else missed == [f"{words} with the input constant or alternating"]


def test_transmitter_case_needs_discarded_windows_and_clean_bits():
    case = logic_bench.transmitter_stops(point())
    rows = trace([(0, {"tap": -20})])
    missed = case.check(result(stopped_figures(late_discarded=0, after_errors=3), rows))
    assert missed == ["no adaptation window was discarded", "after the late start: 3 errors in 20000 bits"]


def levels_figures(even, odd, even_above=2000, odd_above=2000):
    return {"trained_met": 1, "prbs_synced": 1, "prbs_errors": 0, "prbs_bits": 20000, "codes_level_even": even,
            "codes_level_odd": odd, "levels_even_ones": 4000, "levels_even_above": even_above, "levels_odd_ones": 4000,
            "levels_odd_above": odd_above}


@pytest.mark.parametrize("figures, count", [
    (levels_figures(34, 25), 0),
    (levels_figures(25, 34), 1),
    (levels_figures(30, 30), 1),
    (levels_figures(34, 25, even_above=400), 1),
    (levels_figures(34, 25, odd_above=3600), 1),
])
def test_error_level_case(tmp_path, figures, count):
    case = logic_bench.unequal_error_offsets(point(), tmp_path / "dac.txt")
    assert len(case.check(result(figures, trace([(0, {})])))) == count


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
