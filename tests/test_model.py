import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from mesorx import executables, model, rational
from mesorx.prbs import prbs
from model_point import DAC_CODES, SAMPLES, UNIT_INTERVAL, dac_curve, write

IDLE = 8
BITS = 600
AMPLITUDE = 0.1
PHASE = 0.5 * UNIT_INTERVAL - 100e-12

@pytest.fixture(scope="module")
def executable():
    return executables.built("tb_open")


def low_pass():
    return rational.discretise(rational.Rational(1.0, np.array([]), np.array([-2 * np.pi * 4e9])), UNIT_INTERVAL / SAMPLES)


def plusargs(path, folder, **extra):
    return {"model_a": path, "model_b": path, **model.code_plusargs(8), "phase": f"{PHASE * 1e12:.3f}", "bits": BITS,
            "prbs": 7, "idle": IDLE, "noise": 0, "summer_file": folder / "summers.txt",
            "decision_file": folder / "decisions.txt", **extra}


def expected_pad(times, amplitude=AMPLITUDE, start=2):
    symbols = np.concatenate([np.zeros(IDLE), 2.0 * prbs(7, BITS, 1) - 1])
    index = np.floor(np.rint(times / (UNIT_INTERVAL / SAMPLES)) / SAMPLES).astype(int) - start
    inside = (index >= 0) & (index < symbols.size)
    return np.where(inside, amplitude * symbols[np.clip(index, 0, symbols.size - 1)], 0.0)


def test_known_pulse_gives_its_symbols_the_sections_and_whole_words(executable, tmp_path):
    path = write(tmp_path / "point.txt", sections=low_pass())
    text = model.run(executable, plusargs(path, tmp_path), tmp_path)
    times, even, odd = model.read_summers(tmp_path / "summers.txt")
    pad = expected_pad(times)
    assert np.max(np.abs(even - pad)) < 1e-9
    assert np.max(np.abs(odd - rational.run_sections(low_pass(), pad))) < 1e-9
    assert model.printed(text, "errors") == 0
    assert model.printed(text, "bits") > BITS - 150
    assert model.printed(text, "assertion_failures") == 0


def test_files_are_written_only_inside_the_record_window(executable, tmp_path):
    path = write(tmp_path / "point.txt")
    model.run(executable, plusargs(path, tmp_path, record_from_ns=100, record_to_ns=150), tmp_path)
    times, _, _ = model.read_summers(tmp_path / "summers.txt")
    decisions = model.read_decisions(tmp_path / "decisions.txt")
    assert times.min() >= 100e-9 and times.max() <= 150e-9 and times.max() - times.min() > 49e-9
    assert decisions["time"].min() >= 100e-9 and decisions["time"].max() <= 150e-9 and decisions["time"].size >= 78


@pytest.mark.parametrize("instant", [0.0, 40e-12])
def test_instants_follow_the_clock_delay_and_the_sampling_instant(executable, tmp_path, instant):
    path = write(tmp_path / "point.txt", clock_delay=250e-12, instant=instant)
    model.run(executable, plusargs(path, tmp_path), tmp_path)
    decisions = model.read_decisions(tmp_path / "decisions.txt")
    even = decisions["time"][decisions["half"] == 0]
    odd = decisions["time"][decisions["half"] == 1]
    for instants, offset in ((even, 0.0), (odd, UNIT_INTERVAL)):
        error = np.mod(instants - PHASE - 250e-12 - instant - offset + UNIT_INTERVAL, 2 * UNIT_INTERVAL) - UNIT_INTERVAL
        assert np.max(np.abs(error)) < 1e-15


def test_the_tap_changes_a_slicer_delay_after_the_clock_edge_and_not_after_the_instant(executable, tmp_path):
    path = write(tmp_path / "point.txt", clock_delay=250e-12, instant=60e-12, tap=np.full(32, 0.01))
    model.run(executable, plusargs(path, tmp_path) | {"tap": 5}, tmp_path)
    times, even, odd = model.read_summers(tmp_path / "summers.txt")
    pad = expected_pad(times)
    step = UNIT_INTERVAL / SAMPLES
    for wave, offset in ((even, UNIT_INTERVAL), (odd, 0.0)):
        term = wave - pad
        assert np.all(np.isclose(np.abs(term), 0.01, atol=1e-9))
        changes = times[1:][np.sign(term[1:]) != np.sign(term[:-1])]
        assert changes.size > 100
        late = np.mod(changes - PHASE - 250e-12 - offset - 150e-12, 2 * UNIT_INTERVAL)
        assert np.all((late >= -1e-15) & (late < step))


def test_blend_mixes_the_two_points(executable, tmp_path):
    first = write(tmp_path / "a.txt", amplitude=0.1)
    second = write(tmp_path / "b.txt", amplitude=0.2)
    model.run(executable, plusargs(first, tmp_path, model_b=second) | {"blend": 0.25}, tmp_path)
    times, even, _ = model.read_summers(tmp_path / "summers.txt")
    assert np.max(np.abs(even - expected_pad(times, 0.125))) < 1e-9


def test_dac_curve_is_monotonic_and_passes_its_points(executable, tmp_path):
    path = write(tmp_path / "point.txt")
    model.run(executable, plusargs(path, tmp_path, bits=10, dump_dac=tmp_path / "dac.txt"), tmp_path)
    table = np.loadtxt(tmp_path / "dac.txt")
    curve = table[(table[:, 0] == 0) & (table[:, 1] == 2)]
    codes, volts = curve[:, 2], curve[:, 3]
    assert codes.tolist() == list(range(-63, 64))
    assert np.all(np.diff(volts) > 0)
    assert volts[np.searchsorted(codes, DAC_CODES)] == pytest.approx(dac_curve(DAC_CODES), abs=1e-12)
    assert volts == pytest.approx(PchipInterpolator(DAC_CODES, dac_curve(DAC_CODES))(codes), abs=1e-12)


def test_model_refuses_a_missing_parameter_file(executable, tmp_path):
    with pytest.raises(model.ModelError, match="cannot be opened"):
        model.run(executable, plusargs(tmp_path / "none.txt", tmp_path), tmp_path)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("compression 16", "compression 15"),
    lambda text: text.replace("tap_negative", "tap_minus"),
    lambda text: text.replace("jitter 1 0.000000000e+00", "jitter 1 x"),
    lambda text: text.replace("sampling_instant 1 0.000000000e+00", "sampling_instant 1 1.600000000e-10"),
    lambda text: text.replace("sampling_instant 1 0.000000000e+00", "sampling_instant 1 -1.000000000e-12"),
    lambda text: text.replace("mesorx_model 2", "mesorx_model 1"),
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("sections_odd 240 1.000000000e+00 0.000000000e+00 0.000000000e+00 0.000000000e+00 0.000000000e+00",
                              "sections_odd 240 1.000000000e+00 0.000000000e+00 0.000000000e+00 -2.500000000e+00 1.200000000e+00"),
])
def test_model_refuses_a_garbled_parameter_file(executable, tmp_path, damage):
    path = write(tmp_path / "point.txt")
    path.write_text(damage(path.read_text()))
    with pytest.raises(model.ModelError, match="model parameters"):
        model.run(executable, plusargs(path, tmp_path), tmp_path)


def test_model_reads_leading_comments_and_refuses_a_later_one(executable, tmp_path):
    path = write(tmp_path / "point.txt")
    path.write_text("# a comment\n# another\n" + path.read_text())
    text = model.run(executable, plusargs(path, tmp_path, bits=50), tmp_path)
    assert model.printed(text, "assertion_failures") == 0
    path.write_text(path.read_text().replace("jitter 1", "# late\njitter 1"))
    with pytest.raises(model.ModelError, match="model parameters"):
        model.run(executable, plusargs(path, tmp_path, bits=50), tmp_path)


def test_boost_banks_outside_the_table_are_counted(executable, tmp_path):
    path = write(tmp_path / "point.txt")
    text = model.run(executable, plusargs(path, tmp_path, bits=50) | {"rs": 15, "cs": 3, "rd": 3, "peak": 3}, tmp_path)
    assert model.printed(text, "assertion_failures") >= 1


def test_word_clock_stops_in_idle_and_restarts_after_its_release_count(executable, tmp_path):
    path = write(tmp_path / "point.txt")
    sleep_at, sleep_for = 200e-9, 100e-9
    model.run(executable, plusargs(path, tmp_path, bits=800, word_file=tmp_path / "words.txt",
                                   sleep_at=f"{sleep_at * 1e12:.1f}", sleep_for=f"{sleep_for * 1e12:.1f}"), tmp_path)
    rises = np.loadtxt(tmp_path / "words.txt", ndmin=2)[:, 0] * 1e-12
    period = 2 * UNIT_INTERVAL
    first_edge = np.ceil((0.0 - PHASE) / period)
    assert rises[0] == pytest.approx(PHASE + (first_edge + 16) * period + 700e-12, abs=1e-15)
    before = rises[rises < sleep_at]
    assert np.diff(before) == pytest.approx(np.full(before.size - 1, 4 * period), abs=1e-15)
    assert not np.any((rises > sleep_at) & (rises < sleep_at + sleep_for))
    wake_edge = np.floor((sleep_at + sleep_for - PHASE) / period) + 1
    after = rises[rises > sleep_at + sleep_for]
    assert after[0] == pytest.approx(PHASE + (wake_edge + 16) * period + 700e-12, abs=1e-15)
    assert np.diff(after) == pytest.approx(np.full(after.size - 1, 4 * period), abs=1e-15)


def test_configuration_carries_the_drawn_cells():
    import tomllib
    from mesorx import model
    project = tomllib.loads((model.ROOT / "signoff" / "mesorx.toml").read_text())
    written = tomllib.loads(model.configuration().read_text())
    drawn = [cell for cell in project.get("cell", []) if cell.get("layout")]
    assert drawn, "the project lists no drawn cell"
    assert written.get("cell") == project["cell"]
