import numpy as np
import pytest

from mesorx import parameters
from model_point import point, write


def test_written_file_reads_back(tmp_path):
    path = write(tmp_path / "point.txt")
    values = parameters.read(path)
    assert values["samples_per_ui"][0] == 32
    assert values["pulse"].size == 16 * 2 * 32
    assert values["dac_ee"] == pytest.approx(point()["dac_ee"])


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(parameters.ParameterError, match="missing"):
        parameters.read(tmp_path / "none.txt")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("compression 16", "compression 15"),
    lambda text: text.replace("tap_negative", "tap_minus"),
    lambda text: text.replace("jitter 1 0.000000000e+00", "jitter 1 nan"),
    lambda text: text.replace("jitter 1 0.000000000e+00", "jitter 1 x"),
    lambda text: text[:len(text) // 2],
    lambda text: text + "extra 1 0\n",
    lambda text: text.replace("mesorx_model 2", "mesorx_model 1"),
    lambda text: text.replace("sampling_instant 1", "sampling_delay 1"),
])
def test_garbled_file_is_refused(tmp_path, damage):
    path = write(tmp_path / "point.txt")
    path.write_text(damage(path.read_text()))
    with pytest.raises(parameters.ParameterError):
        parameters.read(path)


def test_writer_refuses_a_record_of_the_wrong_length(tmp_path):
    values = point()
    values["noise_even"] = np.zeros(15)
    with pytest.raises(parameters.ParameterError, match="noise_even"):
        parameters.write(tmp_path / "point.txt", values)


def test_leading_comments_are_skipped_and_a_later_one_is_refused(tmp_path):
    path = tmp_path / "point.txt"
    parameters.write(path, point(), comments=["generated for a test", "second line"])
    assert path.read_text().startswith("# generated for a test\n# second line\nmesorx_model 2\n")
    assert parameters.read(path)["dac_ee"] == pytest.approx(point()["dac_ee"])
    path.write_text(path.read_text().replace("jitter 1", "# late\njitter 1"))
    with pytest.raises(parameters.ParameterError):
        parameters.read(path)
