import pytest

from rakiq_meas.data import MeasureError
from rakiq_meas.worst import largest, smallest


def test_smallest_in_both_orders():
    assert smallest({"light": 71.6, "heavy": 45.1}) == ("heavy", 45.1)
    assert smallest({"heavy": 45.1, "light": 71.6}) == ("heavy", 45.1)


def test_largest_in_both_orders():
    assert largest({"lp": 10.9, "hp": 12.9}) == ("hp", 12.9)
    assert largest({"hp": 12.9, "lp": 10.9}) == ("hp", 12.9)


def test_negative_values():
    assert smallest({"a": -3.0, "b": 2.0}) == ("a", -3.0)
    assert largest({"a": -3.0, "b": -2.0}) == ("b", -2.0)


def test_nothing_to_pick():
    with pytest.raises(MeasureError):
        smallest({})
    with pytest.raises(MeasureError):
        largest({})
