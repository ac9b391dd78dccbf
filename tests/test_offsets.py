import pytest

from measure import MeasureError
from measure.offsets import read_offsets

VALUES = [1.25, -2.5, 0.0, 3.75, -0.5, 8.0, -6.25]


def log(values, extra=""):
    lines = ["worst_offset_mv = 8.0"]
    lines += [f"offset{index}_mv = {value}" for index, value in enumerate(values, start=1)]
    return "\n".join(lines) + "\n" + extra


def test_values_in_comparator_order():
    assert read_offsets(log(VALUES)) == VALUES


def test_order_of_lines_does_not_matter():
    text = "\n".join(reversed(log(VALUES).splitlines()))
    assert read_offsets(text) == VALUES


def test_missing_comparator_fails():
    with pytest.raises(MeasureError, match="comparator 7"):
        read_offsets(log(VALUES[:6]))


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_offsets(log(VALUES[:3] + ["1.2.3"] + VALUES[4:]))


def test_conflicting_lines_fail():
    with pytest.raises(MeasureError, match="twice"):
        read_offsets(log(VALUES, extra="offset2_mv = 2.5\n"))
