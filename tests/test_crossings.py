import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import crossings

HEADER = "row,where,value,unit,netlist\n"
FIGURES = {"gain_high": "conv.gain_db", "gain_low": "conv.gain_db", "downconverts": "conv.if_margin_db"}


def write_values(path, text):
    path.write_text(HEADER + text)
    return str(path)


def test_gains_at_the_high_range_point_only(tmp_path):
    path = write_values(tmp_path / "values.csv",
                        "gain_high,tt f_lo=5000000000.0 lowgain=0.0,15.66,dB,extracted\n"
                        "gain_high,tt f_lo=5000000000.0 lowgain=1.0,6.3,dB,extracted\n"
                        "gain_high,slow_cold f_lo=4750000000.0 lowgain=0.0,14.1,dB,extracted\n"
                        "gain_high,slow_cold f_lo=5000000000.0 lowgain=0.0,14.98,dB,extracted\n"
                        "downconverts,tt f_lo=5000000000.0 lowgain=0.0,43.2,dB,extracted\n"
                        "downconverts,fast_hot f_lo=5000000000.0 lowgain=1.0,40.1,dB,extracted\n")
    assert crossings.point_gains(path, FIGURES) == {"tt": 15.66, "slow_cold": 14.98}
    path = write_values(tmp_path / "lost.csv", "downconverts,fast_hot f_lo=5000000000.0 lowgain=0.0,43.2,dB,x\n")
    with pytest.raises(crossings.CrossingError):
        crossings.point_gains(path, FIGURES)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.point_gains(str(tmp_path / "absent.csv"), FIGURES)
    (tmp_path / "short.csv").write_text("row,value\ngain_high,15\n")
    with pytest.raises(crossings.CrossingError):
        crossings.point_gains(str(tmp_path / "short.csv"), FIGURES)
    path = write_values(tmp_path / "garbled.csv", "gain_high,tt f_lo=5e9 lowgain=0,fifteen,dB,extracted\n")
    with pytest.raises(crossings.CrossingError):
        crossings.point_gains(path, FIGURES)
    path = write_values(tmp_path / "nan.csv", "gain_high,tt f_lo=5e9 lowgain=0,nan,dB,extracted\n")
    with pytest.raises(crossings.CrossingError):
        crossings.point_gains(path, FIGURES)
    path = write_values(tmp_path / "unknown.csv", "nokit,tt f_lo=5e9 lowgain=0,15,dB,extracted\n")
    with pytest.raises(crossings.CrossingError):
        crossings.point_gains(path, FIGURES)


@pytest.mark.parametrize("reverse", [False, True])
def test_spread_of_known_gains_in_either_order(reverse):
    gains = {"tt": 15.5, "slow_cold_fast_passives": 13.5, "fast_hot_slow_passives": 17.1, "slow_hot": 15.7}
    if reverse:
        gains = dict(reversed(list(gains.items())))
    spread, least, greatest = crossings.gain_spread(gains)
    assert spread == pytest.approx(3.6)
    assert (least, greatest) == ("slow_cold_fast_passives", "fast_hot_slow_passives")


def test_spread_goal_is_judged_on_the_page_lines():
    lines, held = crossings.spread_lines({"tt": 15.5, "slow_cold": 13.5, "fast_hot": 17.1})
    assert not held and any("3.60 dB" in line and "missed" in line for line in lines)
    lines, held = crossings.spread_lines({"tt": 15.5, "slow_cold": 14.0, "fast_hot": 16.9})
    assert held and any("2.90 dB" in line and "met" in line for line in lines)
    with pytest.raises(crossings.CrossingError):
        crossings.spread_lines({"tt": 15.5})
