import os

import pytest

from bench import startup_settle as ss

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_latest_from_a_log():
    times = ss.settle_times(read("startup_log.txt"))
    assert times["buf"] == pytest.approx(4.7689)
    assert times["iavdd"] == pytest.approx(-0.073256)
    assert ss.latest(times) == ("buf", pytest.approx(4.7689))


def test_latest_in_either_order():
    early, late = {"vmid": 1.0, "vcm": 7.5}, {"vmid": 7.5, "vcm": 1.0}
    assert ss.latest(early) == ("vcm", 7.5)
    assert ss.latest(late) == ("vmid", 7.5)
    assert ss.latest({"vmid": -0.2, "vcm": -0.1}) == ("vcm", -0.1)


def test_missing_or_garbled_fails():
    with pytest.raises(ss.MeasureError):
        ss.settle_times(read("startup_log_garbled.txt"))
    with pytest.raises(ss.MeasureError):
        ss.settle_times("")
    with pytest.raises(ss.MeasureError):
        ss.latest({})
