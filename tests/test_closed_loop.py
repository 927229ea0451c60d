import numpy as np
import pytest

from pathlib import Path

from mesorx import closed_loop, executables, parameters
from mesorx.closed_loop import ClosedLoopError, Script
from model_point import UNIT_INTERVAL, code_table, point, write

CASES = Path(__file__).resolve().parent / "cases"

ROW = "1000.000 5 8 -3 25 26 1 -2 26 24 1 0 512 0 0 1 0 0 0 -1"


def test_figures_are_read_by_name_and_the_last_one_counts():
    text = "x_errors = 3\nbench: note\nx_errors = 0\nx_bits = 20000\nscript_done = 1\n"
    assert closed_loop.parse_figures(text, ["x_errors", "x_bits", "script_done"]) == \
        {"x_errors": 0, "x_bits": 20000, "script_done": 1}


@pytest.mark.parametrize("text, message", [
    ("x_bits = 20000\nscript_done = 1\n", "no x_errors"),
    ("x_errors = x\nx_bits = 20000\nscript_done = 1\n", "not a number"),
    ("x_errors = nan\nx_bits = 20000\nscript_done = 1\n", "not finite"),
    ("x_errors = 0\nx_bits = 20000\n", "no script_done"),
    ("x_errors = 0\nx_bits = 20000\nscript_done = 0\n", "did not finish"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(ClosedLoopError, match=message):
        closed_loop.parse_figures(text, ["x_errors", "x_bits", "script_done"])


def test_trace_columns_are_named(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(ROW + "\n" + ROW.replace("1000.000", "2000.000", 1) + "\n")
    trace = closed_loop.read_trace(path)
    assert trace["time_ns"].tolist() == [1000, 2000]
    assert trace["tap"][0] == -3 and trace["level_odd"][0] == 26 and trace["trim_do"][0] == -2
    assert trace["bits"][0] == 512 and trace["cal_done"][0] == 1


@pytest.mark.parametrize("text", [
    "",
    ROW.rsplit(" ", 1)[0],
    ROW.replace(" -3 ", " x "),
    ROW.replace("1000.000", "3000.000", 1) + "\n" + ROW,
])
def test_garbled_traces_fail(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text + "\n")
    with pytest.raises(ClosedLoopError):
        closed_loop.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ClosedLoopError, match="missing"):
        closed_loop.read_trace(tmp_path / "trace.txt")


def test_script_lists_what_each_step_prints():
    script = Script()
    script.state("trained", "TRACK", 1e5)
    script.count("prbs", 1000)
    assert script.lines == ["state trained 5 100000.000", "count prbs 1000"]
    assert script.figures == ["trained_met", "trained_ns", "prbs_synced", "prbs_errors", "prbs_bits"]
    with pytest.raises(ClosedLoopError, match="twice"):
        script.count("prbs", 10)
    with pytest.raises(ClosedLoopError, match="lower-case"):
        script.mark("Bad label")
    with pytest.raises(ClosedLoopError, match="source"):
        script.source("pattern")


def test_point_errors_count_every_bit_of_a_point_that_failed():
    figures = {"p_track_met": 1, "p_count_synced": 1, "p_count_errors": 2}
    assert closed_loop.point_errors(figures, "p", 100) == 2
    assert closed_loop.point_errors(figures | {"p_track_met": 0}, "p", 100) == 100
    assert closed_loop.point_errors(figures | {"p_count_synced": 0, "p_count_errors": 0}, "p", 100) == 100


def phases(count):
    return UNIT_INTERVAL * np.arange(count) / count


def test_centre_of_the_error_free_range():
    clean = [False, True, True, True, False, False, False, False]
    assert closed_loop.centre(phases(8), clean) == pytest.approx(2 * UNIT_INTERVAL / 8)
    clean = [False, True, True, True, True, False, False, False]
    assert closed_loop.centre(phases(8), clean) == pytest.approx(2.5 * UNIT_INTERVAL / 8)


def test_centre_takes_the_longest_range_in_either_order():
    first = [True, True, False, True, True, True, True, False, False]
    assert closed_loop.centre(phases(9), first) == pytest.approx(4.5 * UNIT_INTERVAL / 9)
    second = [True, True, True, True, False, True, True, False, False]
    assert closed_loop.centre(phases(9), second) == pytest.approx(1.5 * UNIT_INTERVAL / 9)


def test_centre_wraps_round_the_unit_interval():
    clean = [True, True, False, False, False, False, True, True]
    assert closed_loop.centre(phases(8), clean) == pytest.approx(7.5 * UNIT_INTERVAL / 8)
    clean = [True, True, True, False, False, False, False, True]
    assert closed_loop.centre(phases(8), clean) == pytest.approx(0.5 * UNIT_INTERVAL / 8)


@pytest.mark.parametrize("clean", [[False] * 8, [True] * 8, [True, False]])
def test_centre_refuses_a_sweep_it_cannot_decide(clean):
    with pytest.raises(ClosedLoopError):
        closed_loop.centre(phases(len(clean)), clean)


def sweep_points(levels, errors=None):
    """Sweep points at evenly spread phases with the given smaller dLev, clean unless errors says otherwise."""
    errors = errors or [0] * len(levels)
    return [{"phase": phase, "errors": error, "tracked": True, "boost": 10, "tap": 5, "level_even": level + 1,
             "level_odd": level} for phase, level, error in zip(phases(len(levels)), levels, errors)]


def test_sweep_centre_keeps_the_error_free_range_when_a_phase_errs():
    points = sweep_points([22, 21, 9, 20, 22, 23, 22, 22], errors=[0, 0, 0, 0, 0, 0, 12, 0])
    assert closed_loop.inside(points) == [True] * 6 + [False, True]
    assert closed_loop.sweep_centre(points) == pytest.approx(2 * UNIT_INTERVAL / 8)


def test_an_open_sweep_takes_the_highest_one_level_in_either_order():
    points = sweep_points([20, 21, 22, 22, 22, 21, 9, 20])
    assert closed_loop.inside(points) == [False, False, True, True, True, False, False, False]
    assert closed_loop.sweep_centre(points) == pytest.approx(3 * UNIT_INTERVAL / 8)
    points = sweep_points([20, 9, 21, 22, 22, 22, 21, 20])
    assert closed_loop.sweep_centre(points) == pytest.approx(4 * UNIT_INTERVAL / 8)


def test_an_open_sweep_runs_round_the_unit_interval():
    points = sweep_points([23, 23, 21, 9, 15, 20, 22, 23])
    assert closed_loop.sweep_centre(points) == pytest.approx(0.0)


def test_an_open_sweep_reads_the_lower_half():
    points = sweep_points([20, 21, 22, 22, 22, 21, 9, 20])
    points[3]["level_odd"] = 8
    assert closed_loop.inside(points) == [False, False, True, False, True, False, False, False]


def test_an_open_sweep_without_an_edge_or_a_level_fails():
    with pytest.raises(ClosedLoopError):
        closed_loop.inside(sweep_points([20] * 8))
    points = sweep_points([22, 21, 9, 20, 22, 23, 22, 22])
    del points[3]["level_odd"]
    with pytest.raises(ClosedLoopError):
        closed_loop.inside(points)


@pytest.fixture(scope="module")
def executable():
    return executables.built("tb_closed")


def test_training_on_a_clean_channel_counts_the_sent_bits(executable, tmp_path):
    path = write(tmp_path / "point.txt", amplitude=0.1)
    phase = 0.5 * UNIT_INTERVAL - 100e-12
    script = Script()
    closed_loop.power_up(script)
    script.state("trained", "TRACK", 1e6)
    script.count("prbs", 4000)
    script.codes("codes")
    script.source("zero")
    script.wait(2000)
    script.count("dead", 1000)
    result = closed_loop.run(executable, tmp_path / "run", script, path, phase=phase, noise=False)
    figures = result.figures
    assert figures["trained_met"] == 1
    assert figures["prbs_synced"] == 1 and figures["prbs_errors"] == 0 and figures["prbs_bits"] == 4000
    assert figures["dead_synced"] == 0 and figures["dead_errors"] == 1000
    assert 18 <= figures["codes_level_even"] <= 21 and figures["codes_trim_ee"] == figures["codes_level_even"]
    assert figures["assertion_failures"] == 0 and figures["bench_failures"] == 0
    assert result.trace["state"][-1] == closed_loop.STATES.index("TRACK")
    assert np.all(np.diff(result.trace["time_ns"]) >= 0)


def test_transmitter_stops_and_starts_at_set_times(executable, tmp_path):
    path = write(tmp_path / "point.txt", amplitude=0.1)
    script = Script()
    closed_loop.power_up(script)
    script.state("trained", "TRACK", 250e3)
    script.lock("lost", 0, 400e3)
    script.lock("back", 1, 200e3)
    script.count("started", 1000)
    result = closed_loop.run(executable, tmp_path / "run", script, path, phase=0.5 * UNIT_INTERVAL - 100e-12, noise=False,
                             plusargs={"source_stop_ns": 300e3, "source_start_ns": 350e3})
    figures = result.figures
    assert figures["trained_met"] == 1 and figures["trained_ns"] < 300e3
    assert figures["lost_met"] == 1 and 300e3 < figures["lost_ns"] < 301e3
    assert figures["back_met"] == 1 and 350e3 < figures["back_ns"] < 352e3
    assert figures["started_synced"] == 1 and figures["started_errors"] == 0


@pytest.mark.parametrize("small", [True, False])
def test_an_error_slicer_beyond_the_dac_fires(executable, tmp_path, small):
    values = parameters.read(CASES / "small_dac.txt") if small else point(amplitude=0.1)
    path = tmp_path / "point.txt"
    parameters.write(path, values | code_table())
    script = Script()
    closed_loop.power_up(script)
    script.state("trained", "TRACK", 1e6)
    script.wait(20e3)
    script.codes("codes")
    result = closed_loop.run(executable, tmp_path / "run", script, path, phase=0.5 * UNIT_INTERVAL - 100e-12, noise=False,
                             offsets={"ee": -0.02})
    fired = result.figures["assertion_failures"]
    if small:
        assert fired >= 1 and "calibration code of ee" in result.text
    else:
        assert fired == 0 and result.figures["trained_met"] == 1


def test_add_steps_a_register_from_its_value(executable, tmp_path):
    path = write(tmp_path / "point.txt", amplitude=0.1)
    script = Script()
    closed_loop.power_up(script)
    script.write("TAP", -3)
    script.add("TAP", 2)
    script.read("tap", "TAP")
    script.write("TAP", 0)
    script.add("TAP", -2)
    script.read("lower", "TAP")
    result = closed_loop.run(executable, tmp_path / "run", script, path, noise=False)
    assert result.figures["tap"] == 0xffff and result.figures["lower"] == 0xfffe
