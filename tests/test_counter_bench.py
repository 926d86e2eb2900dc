import pytest

from meas import counter_bench


def test_parse_known_log():
    log = "WSEL 0: count 27\nFAIL at 10.0 ns: x\nfailures = 3\nreset_unknowns = 0\n"
    assert counter_bench.parse(log) == {"failures": 3, "reset_unknowns": 0}


def test_parse_missing_figure_fails():
    with pytest.raises(ValueError):
        counter_bench.parse("failures = 0\n")


def test_parse_repeated_or_garbled_fails():
    with pytest.raises(ValueError):
        counter_bench.parse("failures = 0\nfailures = 1\nreset_unknowns = 0\n")
    with pytest.raises(ValueError):
        counter_bench.parse("failures = x\nreset_unknowns = 0\n")
