from pathlib import Path

import pytest

from mesorx import boost_table

ROOT = Path(__file__).resolve().parent.parent
HEADER = "code,rs,cs,rd,peak\n"


def table_file(tmp_path, rows, header=HEADER):
    path = tmp_path / "codes.csv"
    path.write_text(header + "".join(f"{row}\n" for row in rows))
    return path


def known_rows():
    # every field differs from the code and from the other fields where it can
    return [f"{code},{15 - code},{code % 4},{(code // 4) % 4},{3 - code % 4}" for code in range(16)]


def test_known_table(tmp_path):
    table = boost_table.read_table(table_file(tmp_path, reversed(known_rows())))
    assert table[0] == {"rs": 15, "cs": 0, "rd": 0, "peak": 3}
    assert table[6] == {"rs": 9, "cs": 2, "rd": 1, "peak": 1}
    text = boost_table.decoder(table, "codes.csv")
    assert "        4'd6: boost_banks = {4'd9, 2'd2, 2'd1, 2'd1};" in text.splitlines()
    assert "        4'd15: boost_banks = {4'd0, 2'd3, 2'd3, 2'd0};" in text.splitlines()
    assert text.count("boost_banks = {") == 16


def test_columns_in_another_order(tmp_path):
    rows = [f"{code},{code % 4},{15 - code},{3 - code % 4},{(code // 4) % 4}" for code in range(16)]
    table = boost_table.read_table(table_file(tmp_path, rows, "code,peak,rs,cs,rd\n"))
    assert table[6] == {"rs": 9, "cs": 1, "rd": 1, "peak": 2}


def test_project_table_reads():
    table = boost_table.read_table(ROOT / "spice" / "ctle_codes.csv")
    assert len(table) == 16 and table[0] == {"rs": 0, "cs": 0, "rd": 0, "peak": 0}


def test_missing_column_fails(tmp_path):
    rows = [row.rsplit(",", 1)[0] for row in known_rows()]
    with pytest.raises(boost_table.TableError, match="peak"):
        boost_table.read_table(table_file(tmp_path, rows, "code,rs,cs,rd\n"))


@pytest.mark.parametrize("bad", ["3,1,0,1", "3,1,0,1,2,0", "3,x,0,1,2", "3,16,0,1,2", "3,1,4,1,2", "3,1,0,-1,2"])
def test_bad_row_fails(tmp_path, bad):
    rows = known_rows()
    rows[3] = bad
    with pytest.raises(boost_table.TableError, match="line 5"):
        boost_table.read_table(table_file(tmp_path, rows))


def test_missing_and_repeated_codes_fail(tmp_path):
    rows = known_rows()
    with pytest.raises(boost_table.TableError, match="no row for code 9"):
        boost_table.read_table(table_file(tmp_path, rows[:9] + rows[10:]))
    with pytest.raises(boost_table.TableError, match="appears twice"):
        boost_table.read_table(table_file(tmp_path, rows + [rows[4]]))
    with pytest.raises(boost_table.TableError, match="outside"):
        boost_table.read_table(table_file(tmp_path, rows + ["16,0,0,0,0"]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="boost table"):
        boost_table.main([str(tmp_path / "none.csv"), str(tmp_path / "out.svh")])
    assert not (tmp_path / "out.svh").exists()
