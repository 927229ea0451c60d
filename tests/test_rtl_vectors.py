import pytest

from mesorx import rtl_vectors


def test_first_words_of_prbs7():
    # x[n] = x[n-7] ^ x[n-6] from a register holding a single one: bits 5 and 6 are the first ones
    lines = rtl_vectors.word_lines(7, count=2)
    assert lines[0] == "0010100001100000"
    assert lines[0][::-1].startswith("0000011000010100")
    assert len(lines[1]) == 16


def test_prbs31_starts_with_its_longest_run():
    first = rtl_vectors.word_lines(31, count=2)
    stream = first[0][::-1] + first[1][::-1]
    assert stream.index("1") == 27


def test_bad_order_fails(tmp_path):
    with pytest.raises(SystemExit):
        rtl_vectors.main(["15", str(tmp_path / "out.txt")])
