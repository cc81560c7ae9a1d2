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


# Interdigitated resistor arrays

def test_three_resistors_of_eight_alternate_and_mirror():
    placement = patterns.interdigit(patterns.resistor_counts("R1,R2,R3", 24))
    half = ("R1", "R2", "R3") * 4
    assert placement == (half + half[::-1],)


def test_each_resistor_of_the_24_unit_example_sits_at_the_centre():
    placement = patterns.interdigit(patterns.resistor_counts("R1,R2,R3", 24))

    # Hand calculation: every resistor holds four mirrored pairs, so its mean column is (0 + 23) / 2
    for name in ("R1", "R2", "R3"):
        assert patterns.centre_of(placement, name) == (11.5, 0.0)


def test_first_cut_counts_put_the_odd_units_in_the_pair_nearest_the_centre():
    counts = patterns.resistor_counts("R1:8,R2A:87,R2B:87,R3:36", 218)
    placement = patterns.interdigit(counts, rows=2, pitch=(1.89, 34.0))

    # Hand calculation: R2A's one leftover unit sits in row 0, column 54, below the centre, and R2B's above it
    assert placement[0][54] == "R2A" and placement[1][54] == "R2B"
    assert patterns.centre_of(placement, "R2A") == pytest.approx((54.0, 0.5 * 86 / 87))
    assert patterns.centre_of(placement, "R2B") == pytest.approx((54.0, (0.5 * 86 + 1) / 87))
    assert patterns.centre_of(placement, "R1") == (54.0, 0.5)
    assert patterns.centre_of(placement, "R3") == (54.0, 0.5)
    assert [sum(line.count(name) for line in placement) for name in counts] == [8, 87, 87, 36]


@pytest.mark.parametrize("spec", ["A:3,B:6", "B:6,A:3"])
def test_the_centre_slot_goes_to_the_smaller_odd_count_in_either_order(spec):
    placement = patterns.interdigit(patterns.resistor_counts(spec, 9))
    assert placement[0][4] == "A"
    assert patterns.centre_of(placement, "A") == (4.0, 0.0)
    assert patterns.centre_of(placement, "B") == (4.0, 0.0)


@pytest.mark.parametrize("spec", ["A:3,B:5,C:2", "B:5,A:3,C:2"])
def test_two_odd_counts_share_the_nearest_pair_in_either_order(spec):
    placement = patterns.interdigit(patterns.resistor_counts(spec, 10))

    # Hand calculation: A, the smaller, takes column 4 and B column 5, each half a column off over its count
    assert (placement[0][4], placement[0][5]) == ("A", "B")
    assert patterns.centre_of(placement, "A")[0] == pytest.approx(4.5 - 0.5 / 3)
    assert patterns.centre_of(placement, "B")[0] == pytest.approx(4.5 + 0.5 / 5)
    assert patterns.centre_of(placement, "C")[0] == 4.5


def test_second_nearest_pair_follows_the_pitch():
    counts = {"A": 1, "B": 1, "C": 1, "D": 1, "E": 8}

    # Hand calculation on 3 x 4 slots: A and B take (1, 1) and (1, 2) at half a column from the centre. The next
    # pair is (1, 0) and (1, 3) at 1.5 columns when rows are tall, or (0, 1) and (2, 2) at half a column and a row
    # when columns are wide.
    tall = patterns.interdigit(counts, rows=3, pitch=(1.0, 10.0))
    wide = patterns.interdigit(counts, rows=3, pitch=(10.0, 1.0))
    assert (tall[1][1], tall[1][2], wide[1][1], wide[1][2]) == ("A", "B", "A", "B")
    assert (tall[1][0], tall[1][3]) == ("C", "D")
    assert (wide[0][1], wide[2][2]) == ("C", "D")


@pytest.mark.parametrize("spec, units, message", [
    ("R1,R2,R3", 25, "25 units do not divide among the 3 resistors"),
    ("R1:8,R2:8,R3:9", 24, "add up to 25, not the 24 units"),
    ("R1:8,R2:8,R3:7", 24, "add up to 23, not the 24 units"),
    ("R1,R2,R1", 24, "R1 is named twice"),
    ("R1:12,R2", 24, "every resistor a count or none"),
    ("R1:0,R2:24", 24, "R1 has 0 units"),
    ("R1:x,R2:20", 24, "'x' of R1 is not a whole number"),
    ("R1,2R", 24, "the resistor name '2R' is refused"),
    ("R1,,R2", 24, "the resistor name '' is refused"),
    ("", 24, "names no resistor"),
    ("R1,R2", 0, "holds no resistor"),
    ("R1,R2", "24", "units must be a whole number"),
    (None, 24, "neither names nor NAME:COUNT"),
])
def test_refused_interdigitation(spec, units, message):
    with pytest.raises(patterns.PatternError, match=message):
        patterns.resistor_counts(spec, units)


@pytest.mark.parametrize("rows, message", [(5, "24 units fill no 5 equal rows; give rows of 1, 2, 3, 4, 6, 8, 12, 24"),
                                           (0, "fill no 0 equal rows"), (2.0, "rows must be a whole number")])
def test_rows_that_do_not_divide_are_refused(rows, message):
    with pytest.raises(patterns.PatternError, match=message):
        patterns.interdigit({"R1": 8, "R2": 8, "R3": 8}, rows=rows)


# Mirror ratios

def test_ratio_1_1_1_puts_out1_in_the_centre():
    placement = patterns.interdigit(patterns.mirror_counts("1:1:1"))

    # Hand calculation: OUT1 takes the centre column, OUT2 and OUT3 one column either side
    assert placement == (("OUT2", "OUT1", "OUT3"),)
    assert [patterns.centre_of(placement, name)[0] for name in ("OUT1", "OUT2", "OUT3")] == [1.0, 0.0, 2.0]


def test_ratio_2_1_1_mirrors_out1_about_the_centre():
    placement = patterns.interdigit(patterns.mirror_counts("2:1:1"))

    # Hand calculation: OUT1 sits at columns 0 and 3, mean 1.5, and OUT2 and OUT3 half a column either side
    assert placement == (("OUT1", "OUT2", "OUT3", "OUT1"),)
    assert [patterns.centre_of(placement, name)[0] for name in ("OUT1", "OUT2", "OUT3")] == [1.5, 1.0, 2.0]


@pytest.mark.parametrize("ratio, message", [
    ("1:-1", "gives an output -1 units"),
    ("1:0:1", "gives an output 0 units"),
    ("1:1.5", "'1.5' of '1:1.5' is not a whole number"),
    ("1:x", "is not a whole number"),
    ("3", "names a single output"),
    ("", "names a single output"),
    (None, "is not unit counts joined by colons"),
])
def test_refused_mirror_ratio(ratio, message):
    with pytest.raises(patterns.PatternError, match=message):
        patterns.mirror_counts(ratio)
