# ----------------------------------------------------------------------------
# test_counter.py  log parser of the counter's testbenches
# ----------------------------------------------------------------------------
import pytest

from kansrd import counter

GOOD = """false alarms 19, strobes outside frames 63, unready bursts 0
failures = 0
tb_counter.sv:183: $finish called at 83225500 (1ps)
"""


def test_good_log():
    assert counter.parse(GOOD, "failures") == 0
    assert counter.parse("samples 1625\nreset_unknowns = 12\n", "reset_unknowns") == 12


@pytest.mark.parametrize("log", [
    "failures = x\n",
    "failures = -1\n",
    "failures = 3 of 4\n",
    "failures =\n",
    "failures = 0\nfailures = 2\n",
])
def test_garbled_log_fails(log):
    with pytest.raises(counter.CounterError):
        counter.parse(log, "failures")


def test_missing_line_fails():
    with pytest.raises(counter.CounterError):
        counter.parse("tb_counter.sv:183: $finish called at 83225500 (1ps)\n", "failures")
    with pytest.raises(counter.CounterError):
        counter.parse(GOOD, "reset_unknowns")
