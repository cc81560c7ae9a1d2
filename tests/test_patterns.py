"""Common-centroid pattern tests."""

import pytest

from gadmo import patterns


def test_ratio_8_puts_q1_in_the_centre():
    placement = patterns.centroid(8)
    assert placement == (("Q2", "Q2", "Q2"), ("Q2", "Q1", "Q2"), ("Q2", "Q2", "Q2"))


@pytest.mark.parametrize("ratio", [8, 24, 48])
def test_each_device_shares_the_array_centre(ratio):
    placement = patterns.centroid(ratio)
    rows, columns = len(placement), len(placement[0])
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    assert patterns.centre_of(placement, "Q1") == centre
    assert patterns.centre_of(placement, "Q2") == centre
    assert sum(line.count("Q2") for line in placement) == ratio


def test_explicit_rectangle():
    placement = patterns.centroid(14, rows=3, columns=5)
    assert placement[1][2] == "Q1"
    assert patterns.centre_of(placement, "Q2") == (2.0, 1.0)


@pytest.mark.parametrize("ratio", [7, 9, 2])
def test_impossible_ratio_in_a_square_fails(ratio):
    with pytest.raises(patterns.PatternError, match="common centroid"):
        patterns.centroid(ratio)


def test_ratio_7_in_3_by_3_names_the_counts():
    with pytest.raises(patterns.PatternError, match="ratio 7 needs 8 units, but a 3 x 3 array holds 9"):
        patterns.centroid(7, rows=3, columns=3)


def test_even_side_has_no_centre():
    with pytest.raises(patterns.PatternError, match="no centre unit"):
        patterns.centroid(15, rows=4, columns=4)


@pytest.mark.parametrize("request_value", ["8", 8.0, None, True, [8], -8, 0])
def test_garbled_ratio_fails(request_value):
    with pytest.raises(patterns.PatternError):
        patterns.centroid(request_value)


def test_rows_without_columns_fails():
    with pytest.raises(patterns.PatternError, match="both rows and columns"):
        patterns.centroid(8, rows=3)


def test_centre_of_a_missing_device_fails():
    with pytest.raises(patterns.PatternError, match="no unit of Q3"):
        patterns.centre_of(patterns.centroid(8), "Q3")
