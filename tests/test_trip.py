from pathlib import Path

import pytest

from ridge_sense import trip

CASES = Path(__file__).resolve().parent / "cases"

# The trim logs are typed out with trip(code) = 4 mV + 2.5 mV a code, and one carry 1 mV wider
# (trim_carry16) or 1.5 mV wider (trim_carry1, whose top code also falls 10 mV short).


def table(name):
    return trip.by_code(trip.trips((CASES / name).read_text()))


def test_span_and_step_of_a_known_bank():
    found = table("trim_carry16.txt")
    assert trip.span_mv(found) == pytest.approx(77.5, abs=0.01)
    lsb, carry = trip.lsb_mv(found)
    assert lsb == pytest.approx(3.5, abs=0.01)
    assert carry == (15, 16)


def test_the_short_side_and_the_widest_carry_are_found_either_way_round():
    found = table("trim_carry1.txt")
    assert trip.span_mv(found) == pytest.approx(67.5, abs=0.01)
    lsb, carry = trip.lsb_mv(found)
    assert lsb == pytest.approx(4.0, abs=0.01)
    assert carry == (0, 1)


def test_an_exchanged_bank_gives_a_negative_span():
    found = table("trim_swapped.txt")
    assert trip.span_mv(found) == pytest.approx(-81.0, abs=0.01)
    assert trip.lsb_mv(found)[0] == pytest.approx(3.5, abs=0.01)


def test_trips_are_read_in_millivolts():
    code, value, width = trip.trips((CASES / "trim_carry16.txt").read_text())["c63"]
    assert code == 63
    assert value == pytest.approx(82.5, abs=0.001)
    assert width == pytest.approx(0.2, abs=0.001)


def test_a_missing_code_fails():
    with pytest.raises(trip.SearchError, match="code 63"):
        trip.span_mv(table("trim_missing63.txt"))


def test_a_garbled_line_fails():
    with pytest.raises(trip.SearchError, match="garbled"):
        table("trim_garbled.txt")


def test_a_search_that_did_not_converge_fails():
    with pytest.raises(trip.SearchError, match="wide"):
        table("trim_wide.txt")


def test_a_bracket_crossed_by_microvolts_is_converged():
    code, value, width = trip.trips((CASES / "trim_crossed_slightly.txt").read_text())["c8"]
    assert (code, value, width) == (8, pytest.approx(-56.0), pytest.approx(-0.03))


def test_a_bracket_crossed_by_half_a_millivolt_fails():
    with pytest.raises(trip.SearchError, match="-0.50 mV wide"):
        table("trim_crossed.txt")


def test_a_failed_measure_is_an_error():
    errors = trip.spice_errors((CASES / "offset_failed_measure.txt").read_text())
    assert errors and "rbl_at" in errors[0]


def test_an_empty_log_has_no_trips():
    assert trip.trips("") == {}
    with pytest.raises(trip.SearchError):
        trip.span_mv({})
