import numpy as np
import pytest

from mesorx import characterise, cursors
from mesorx.channel import Stripline

UNIT_INTERVAL = 625e-12
SAMPLES = characterise.SAMPLES
FREQUENCY = np.linspace(10e6, 20e9, 2000)
PAD = np.full(FREQUENCY.size, 100.0 + 0j)


@pytest.fixture(scope="module")
def stripline():
    return Stripline()


@pytest.fixture(scope="module")
def pad_cursors(stripline):
    return cursors.cursors(characterise.pulse_responses(FREQUENCY, [PAD], stripline)[0])


def two_ui_echo(size):
    """A path that subtracts size times the input two unit intervals late."""
    return 1 - size * np.exp(-2j * np.pi * FREQUENCY * 2 * UNIT_INTERVAL)


def known_pulse(values, peak=200):
    wave = np.zeros(40 * SAMPLES)
    for k, value in values.items():
        wave[peak + k * SAMPLES] = value
    return wave


def rows(h1, h2):
    return [{-1: 0.0, 0: 0.1, 1: a, 2: b, 3: 0.0, 4: 0.0} for a, b in zip(h1, h2)]


def write_sweep(path, response, impedance=PAD):
    table = np.column_stack([FREQUENCY, response.real, response.imag, FREQUENCY, impedance.real, impedance.imag])
    np.savetxt(path, table)


def test_cursors_of_a_known_pulse():
    wave = known_pulse({-1: 0.02, 0: 0.1, 1: 0.03, 2: -0.01, 3: 0.004, 4: 0.002})
    assert cursors.cursors(wave) == pytest.approx({-1: 0.02, 0: 0.1, 1: 0.03, 2: -0.01, 3: 0.004, 4: 0.002})


def test_cursors_move_with_the_phase():
    wave = known_pulse({0: 0.1, 1: 0.03, 2: -0.01})
    wave[200 + 4 + SAMPLES] = 0.05
    wave[200 + 4 + 2 * SAMPLES] = 0.02
    late = cursors.cursors(wave, 4)
    assert late[1] == pytest.approx(0.05)
    assert late[2] == pytest.approx(0.02)


def test_a_peak_at_the_end_of_its_window_fails():
    wave = np.zeros(10 * SAMPLES)
    wave[-3] = 1.0
    with pytest.raises(cursors.CursorError):
        cursors.cursors(wave)


def test_a_pulse_that_is_not_finite_fails():
    wave = known_pulse({0: 0.1})
    wave[5] = np.nan
    with pytest.raises(cursors.CursorError):
        cursors.cursors(wave)


def test_a_flat_path_scales_the_pad_cursors(stripline, pad_cursors):
    summer = cursors.cursors(cursors.summer_pulse(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j), PAD, stripline))
    assert summer[0] == pytest.approx(0.5 * pad_cursors[0], rel=0.01)
    assert summer[1] == pytest.approx(0.5 * pad_cursors[1], rel=0.01)
    assert summer[2] == pytest.approx(0.5 * pad_cursors[2], rel=0.01)


def test_an_echo_two_unit_intervals_late_lowers_h2_alone(stripline, pad_cursors):
    summer = cursors.cursors(cursors.summer_pulse(FREQUENCY, two_ui_echo(0.3), PAD, stripline))
    assert pad_cursors[2] > 0.2 * pad_cursors[0]
    assert summer[2] == pytest.approx(pad_cursors[2] - 0.3 * pad_cursors[0], abs=0.01 * pad_cursors[0])
    assert summer[1] == pytest.approx(pad_cursors[1] - 0.3 * pad_cursors[-1], abs=0.01 * pad_cursors[0])
    assert summer[2] < 0


def test_a_coarse_sweep_of_a_late_path_fails():
    frequency = np.logspace(6, np.log10(20e9), 40)
    with pytest.raises(cursors.CursorError):
        cursors.resample(frequency, np.exp(-2j * np.pi * frequency * 1e-9), cursors.grid())


def test_crossing_is_the_last_code_above_zero():
    assert cursors.crossing([5, 3, 1, -1, -2]) == 2
    assert cursors.crossing([5, 3, 1, 0.5, -2]) == 3


def test_no_single_fall_through_zero_is_no_crossing():
    assert cursors.crossing([5, 3, 1, 0.5, 0.2]) is None
    assert cursors.crossing([-1, -2, -3]) is None
    assert cursors.crossing([-1, 2, -3]) is None
    assert cursors.crossing([4, -1, 2, -3]) is None


def test_loop_figures_of_a_known_table():
    h1 = 1e-3 * np.array([30, 28, 26, 24, 22, 20, 18, 16, 14, 9, 7, 5, 3, 1, -1, -3])
    h2 = 1e-3 * (7.5 - np.arange(16))
    figures = cursors.loop_figures({"peak": rows(h1, h2)})
    assert figures["code_low"] == figures["code_high"] == 7
    assert figures["h1_low"] == pytest.approx(14e-3)
    assert figures["h1_high"] == pytest.approx(16e-3)
    assert figures["h1_step"] == pytest.approx(5e-3)
    assert figures["h2_margin"] == pytest.approx(7.5e-3)
    assert figures["h2_single"] == 1


def test_loop_figures_take_the_worst_phase_in_either_order():
    codes = np.arange(16)
    early = rows(1e-3 * (20 - codes), 1e-3 * (5.5 - codes))
    late = rows(1e-3 * (40 - 4 * codes), 1e-3 * (9.5 - 1.2 * codes))
    for table in ({"early": early, "late": late}, {"late": late, "early": early}):
        figures = cursors.loop_figures(table)
        assert figures["code_low"] == 5
        assert figures["code_high"] == 7
        assert figures["h1_low"] == pytest.approx(8e-3)
        assert figures["h1_high"] == pytest.approx(15e-3)
        assert figures["h1_step"] == pytest.approx(4e-3)
        assert figures["h2_margin"] == pytest.approx(5.5e-3)


def test_a_phase_without_a_crossing_gives_no_equilibrium():
    codes = np.arange(16)
    good = rows(1e-3 * (20 - codes), 1e-3 * (5.5 - codes))
    bad = rows(1e-3 * (20 - codes), 1e-3 * (20.5 - codes))
    figures = cursors.loop_figures({"peak": good, "late": bad})
    assert figures["h2_single"] == 0
    assert figures["h2_margin"] == pytest.approx(-5.5e-3)
    assert "h1_low" not in figures


def test_a_short_table_fails():
    with pytest.raises(cursors.CursorError):
        cursors.loop_figures({"peak": rows([0.01] * 15, [0.01] * 15)})
    with pytest.raises(cursors.CursorError):
        cursors.loop_figures({})


def test_a_run_with_a_known_crossing(tmp_path, capsys):
    for code in range(16):
        write_sweep(tmp_path / cursors.SWEEP.format(code=code), two_ui_echo(0.03 * code))
    assert cursors.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["boost_h2_single"] == "1"
    assert 3 <= int(printed["boost_h2_code_low"]) <= int(printed["boost_h2_code_high"]) <= 12
    assert float(printed["h2_mv_c00"]) > 0 > float(printed["h2_mv_c15"])
    assert float(printed["boost_h1_step_mv"]) < 5


def test_a_missing_sweep_fails(tmp_path, capsys):
    for code in range(15):
        write_sweep(tmp_path / cursors.SWEEP.format(code=code), two_ui_echo(0.03 * code))
    assert cursors.main([str(tmp_path)]) == 1
    assert "cursors_c15.txt is missing" in capsys.readouterr().err


def test_a_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("1e6 0.5 0.0 1e6 100\n" * 10)
    with pytest.raises(cursors.CursorError):
        cursors.read_sweep(path)
    path.write_text("1e6 0.5 0.0 1e6 100 0\nfrequency\n")
    with pytest.raises(cursors.CursorError):
        cursors.read_sweep(path)


def test_two_sweeps_in_one_file_fail(tmp_path):
    path = tmp_path / "sweep.txt"
    table = np.column_stack([FREQUENCY, np.ones(FREQUENCY.size), 0 * FREQUENCY, 2 * FREQUENCY, PAD.real, PAD.imag])
    np.savetxt(path, table)
    with pytest.raises(cursors.CursorError):
        cursors.read_sweep(path)
