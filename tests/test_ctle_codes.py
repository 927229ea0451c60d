import csv
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BANKS = {"rs": 15, "cs": 3, "rd": 3, "peak": 3}


def code_table(path):
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if [row.get("code") for row in rows] != [str(code) for code in range(16)]:
        raise ValueError(f"{path} must list codes 0 to 15 in order")
    table = {}
    for bank, largest in BANKS.items():
        values = [int(row[bank]) for row in rows]
        if not all(0 <= value <= largest for value in values):
            raise ValueError(f"{path}: {bank} outside 0 to {largest}")
        table[bank] = values
    return table


def deck_tables(path):
    text = path.read_text()
    tables = {}
    for bank in BANKS:
        found = re.findall(rf"^compose {bank}table values ([\d ]+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path} has {len(found)} compose lines for {bank}")
        tables[bank] = [int(value) for value in found[0].split()]
    return tables


def test_ctle_ac_carries_the_whole_table():
    assert deck_tables(ROOT / "benches" / "ctle_ac.sp") == code_table(ROOT / "spice" / "ctle_codes.csv")


def test_levels_carries_the_whole_table():
    assert deck_tables(ROOT / "benches" / "levels.sp") == code_table(ROOT / "spice" / "ctle_codes.csv")


def test_ctle_tran_carries_codes_0_and_15():
    table = code_table(ROOT / "spice" / "ctle_codes.csv")
    expected = {bank: [values[0], values[15]] for bank, values in table.items()}
    assert deck_tables(ROOT / "benches" / "ctle_tran.sp") == expected


def test_a_changed_row_is_seen(tmp_path):
    table = (ROOT / "spice" / "ctle_codes.csv").read_text().splitlines()
    code, rs, cs, rd, peak = table[8].split(",")
    table[8] = ",".join([code, str((int(rs) + 1) % 16), cs, rd, peak])
    changed = tmp_path / "ctle_codes.csv"
    changed.write_text("\n".join(table) + "\n")
    assert deck_tables(ROOT / "benches" / "ctle_ac.sp") != code_table(changed)


def test_a_deck_without_its_table_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\ncompose rstable values 0 1\n")
    with pytest.raises(ValueError):
        deck_tables(deck)


def test_a_garbled_table_fails(tmp_path):
    garbled = tmp_path / "ctle_codes.csv"
    garbled.write_text("code,rs,cs,rd,peak\n0,0,0,0,0\n2,1,0,1,0\n")
    with pytest.raises(ValueError):
        code_table(garbled)


def lane_wake_banks(path):
    """The code that the wake bench names in its comment and the bank levels it drives."""
    text = path.read_text()
    named = re.search(r"^\* boost code (\d+) of spice/ctle_codes\.csv", text, re.M)
    levels = re.search(r"^xlane .*\n\+ ((?:(?:low|high) ){9}(?:low|high))$", text, re.M)
    if not named or not levels:
        raise ValueError(f"{path} names no code or drives no banks")
    bits = [word == "high" for word in levels.group(1).split()]
    value = lambda first, count: sum(bit << k for k, bit in enumerate(bits[first:first + count]))
    return int(named.group(1)), {"rs": value(0, 4), "cs": value(4, 2), "rd": value(6, 2), "peak": value(8, 2)}


def test_lane_wake_drives_the_row_it_names():
    code, banks = lane_wake_banks(ROOT / "benches" / "lane_wake.sp")
    table = code_table(ROOT / "spice" / "ctle_codes.csv")
    assert banks == {bank: values[code] for bank, values in table.items()}


def test_a_wake_bench_on_another_row_is_seen(tmp_path):
    text = (ROOT / "benches" / "lane_wake.sp").read_text()
    code, _ = lane_wake_banks(ROOT / "benches" / "lane_wake.sp")
    other = tmp_path / "lane_wake.sp"
    other.write_text(text.replace(f"boost code {code} of", f"boost code {(code + 1) % 16} of"))
    named, banks = lane_wake_banks(other)
    table = code_table(ROOT / "spice" / "ctle_codes.csv")
    assert banks != {bank: values[named] for bank, values in table.items()}
    other.write_text("title\n")
    with pytest.raises(ValueError):
        lane_wake_banks(other)
