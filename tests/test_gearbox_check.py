import numpy as np
import pytest

from mesorx import gearbox_check
from mesorx.gearbox_check import CheckerError
from mesorx.prbs import prbs


def stream(flip=None, lead=40, count=216):
    bits = np.concatenate([np.zeros(lead, int), prbs(7, count, 1)])
    if flip is not None:
        bits[flip] ^= 1
    return bits


def errors_of(bits):
    return (np.arange(bits.size) % 3 == 0).astype(int)


def test_words_are_written_bit_seven_first():
    data = np.array([[1, 0, 0, 0, 0, 0, 0, -1]])
    assert gearbox_check.word_lines(data, 1 - np.abs(data)) == "x0000001 01111110\n"


@pytest.mark.parametrize("data, errors", [
    (np.zeros((2, 7), int), np.zeros((2, 7), int)),
    (np.zeros((2, 8), int), np.zeros((3, 8), int)),
    (np.full((2, 8), 2), np.zeros((2, 8), int)),
    (np.zeros((0, 8), int), np.zeros((0, 8), int)),
])
def test_garbled_words_fail(data, errors):
    with pytest.raises(CheckerError):
        gearbox_check.word_lines(data, errors)


def test_a_clean_pattern_locks_with_no_error(tmp_path):
    bits = stream()
    result = gearbox_check.check(tmp_path, bits.reshape(-1, 8), errors_of(bits).reshape(-1, 8))
    assert result.clean and result.errors == 0 and result.drops == 0
    assert result.bits >= 112 and result.words == bits.size // 8


def test_one_wrong_bit_after_lock_is_counted_and_drops_lock(tmp_path):
    bits = stream(flip=200)
    result = gearbox_check.check(tmp_path, bits.reshape(-1, 8), errors_of(bits).reshape(-1, 8))
    assert result.errors == 3 and result.drops == 1 and not result.clean


def test_a_dead_lane_never_locks(tmp_path):
    bits = np.zeros(256, int)
    result = gearbox_check.check(tmp_path, bits.reshape(-1, 8), bits.reshape(-1, 8))
    assert not result.locked and not result.clean


def test_lines_out_of_order_fail(tmp_path):
    bits = stream()
    lines = gearbox_check.read_lines(gearbox_check.run(tmp_path, bits.reshape(-1, 8), errors_of(bits).reshape(-1, 8)))
    lines["data"][[6, 7]] = lines["data"][[7, 6]]
    with pytest.raises(CheckerError, match="in order"):
        gearbox_check.judge(lines, bits, errors_of(bits))


def test_error_words_must_follow_too(tmp_path):
    bits = stream()
    lines = gearbox_check.read_lines(gearbox_check.run(tmp_path, bits.reshape(-1, 8), errors_of(bits).reshape(-1, 8)))
    with pytest.raises(CheckerError, match="in order"):
        gearbox_check.judge(lines, bits, 1 - errors_of(bits))


@pytest.mark.parametrize("text", [
    "",
    "core 0000000000000000 0000000000000000 0 0 0\n",
    "core 00000000 0000000000000000 0 0 0\nwords = 2\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(CheckerError):
        gearbox_check.read_lines(text)


def test_an_unknown_count_is_never_clean():
    line = "core 0000000000000000 0000000000000000 1 x x\n"
    lines = gearbox_check.read_lines(line * 12 + "words = 16\n")
    result = gearbox_check.judge(lines, np.zeros(128, int), np.zeros(128, int))
    assert not result.clean and result.errors == -1
