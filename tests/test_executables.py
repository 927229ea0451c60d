import os
import time

import pytest

from mesorx import executables, model


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(executables, "FOLDER", tmp_path)
    return tmp_path


def place(folder, top, stamp):
    path = folder / top / "obj" / top
    path.parent.mkdir(parents=True)
    path.write_text("")
    os.utime(path, (stamp, stamp))
    return path


@pytest.mark.parametrize("top", executables.TOPS)
def test_a_missing_executable_is_refused(folder, top):
    assert "missing" in executables.stale(top)
    with pytest.raises(model.ModelError, match="make models"):
        executables.built(top)


@pytest.mark.parametrize("top", executables.TOPS)
def test_an_executable_older_than_a_source_is_refused(folder, top):
    place(folder, top, 0)
    assert "is newer than" in executables.stale(top)
    with pytest.raises(model.ModelError, match="make models"):
        executables.built(top)


@pytest.mark.parametrize("top", executables.TOPS)
def test_an_executable_newer_than_its_sources_is_taken(folder, top):
    path = place(folder, top, time.time() + 3600)
    assert executables.stale(top) is None
    assert executables.built(top) == path


def test_the_closed_loop_testbench_depends_on_the_logic_and_the_code_table():
    names = {path.name for path in executables.sources("tb_closed")}
    assert {"rx_adapt.sv", "rx_core.sv", "ctle_codes.csv", "tb_closed.sv", "rx_lane_model.sv"} <= names
    assert "tb_closed.sv" not in {path.name for path in executables.sources("tb_open")}


def test_an_unknown_testbench_is_refused():
    with pytest.raises(ValueError):
        executables.sources("tb_nothing")
