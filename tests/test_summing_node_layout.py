"""Common-centroid order of the summing node's unit arrays."""

import pytest

from layout.summing_node import DAC_UNITS, centroid_error, centroid_rows


def mirror(rows, row, column):
    return rows[1 - row][len(rows[0]) - 1 - column]


def test_dac_array_is_point_symmetric_about_its_centre():
    rows = centroid_rows(DAC_UNITS, 17)
    names = rows[0] + rows[1]
    assert {name: names.count(name) for name in DAC_UNITS} == DAC_UNITS
    odd = {("s1", "s0"), ("s0", "s1"), ("ia", "ib"), ("ib", "ia")}
    for row in range(2):
        for column in range(17):
            name = rows[row][column]
            assert name == mirror(rows, row, column) or (name, mirror(rows, row, column)) in odd
    assert {rows[0][8], rows[1][8]} == {"s1", "s0"}
    assert centroid_error(rows) == 0


def test_small_array_known_answer():
    assert centroid_rows({"a": 4, "b": 2, "c": 1, "d": 1}, 4) == [["b", "a", "c", "a"], ["a", "d", "a", "b"]]
    assert centroid_rows({"tail": 6}, 3) == [["tail"] * 3, ["tail"] * 3]


def test_a_wrong_order_is_caught():
    assert centroid_error([["a", "a", "b", "b"], ["a", "a", "b", "b"]]) == 1.0
    assert centroid_error([["a", "b"], ["a", "b"]]) == 0.5
    rows = centroid_rows(DAC_UNITS, 17)
    first, second = rows[0].index("s5"), rows[0].index("s4")
    rows[0][first], rows[0][second] = rows[0][second], rows[0][first]
    assert centroid_error(rows) > 0


def test_garbled_counts_and_rows_fail():
    with pytest.raises(ValueError):
        centroid_rows({"a": 4, "b": 2}, 4)
    with pytest.raises(ValueError):
        centroid_rows({"a": 5, "b": 2, "c": 1}, 3)
    with pytest.raises(ValueError):
        centroid_error([[], []])
    with pytest.raises(ValueError):
        centroid_error([["a", "a"], ["a"]])
