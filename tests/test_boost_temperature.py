import pytest

from mesorx.boost_temperature import BoostError, boost_db

LOG = "dc_gain_db_c05 = -8.2605\nboost_db_c05 = 6.6252\nboost_db_c15 = 17.3\nboost_db_c05 = 6.3512\n"


def test_boost_of_one_code_is_read_by_name_and_the_last_one_counts():
    assert boost_db(LOG, 5) == 6.3512
    assert boost_db(LOG, 15) == 17.3


@pytest.mark.parametrize("log, code, message", [
    (LOG, 4, "no boost"),
    ("boost_db_c05 = x\n", 5, "not a number"),
    ("boost_db_c05 = nan\n", 5, "not finite"),
    (LOG, 16, "outside"),
    ("", 5, "no boost"),
])
def test_missing_or_garbled_boost_fails(log, code, message):
    with pytest.raises(BoostError, match=message):
        boost_db(log, code)
