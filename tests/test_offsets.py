import pytest

from measure import MeasureError
from measure.offsets import read_offsets

VALUES = [-0.75, 1.25, -2.5, 0.0, 3.75, -0.5, 8.0, -6.25]


def log(values, extra=""):
    lines = ["worst_offset_mv = 8.0"]
    lines += [f"offset{index}_mv = {value}" for index, value in enumerate(values)]
    return "\n".join(lines) + "\n" + extra


def test_values_in_comparator_order():
    assert read_offsets(log(VALUES)) == VALUES


def test_comparator_zero_comes_first():
    offsets = read_offsets(log(VALUES))
    assert len(offsets) == 8
    assert offsets[0] == -0.75
    assert offsets[7] == -6.25


def test_order_of_lines_does_not_matter():
    text = "\n".join(reversed(log(VALUES).splitlines()))
    assert read_offsets(text) == VALUES


def test_ngspice_print_format():
    text = "".join(f"offset{index}_mv = {value:.6e}\n" for index, value in enumerate(VALUES))
    assert read_offsets(text) == pytest.approx(VALUES)


def test_missing_comparator_zero_fails():
    with pytest.raises(MeasureError, match="comparator 0"):
        read_offsets(log(VALUES).replace("offset0_mv = -0.75\n", ""))


def test_missing_comparator_seven_fails():
    with pytest.raises(MeasureError, match="comparator 7"):
        read_offsets(log(VALUES[:7]))


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="0, 1, 2, 3, 4, 5, 6, 7"):
        read_offsets("")


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_offsets(log(VALUES[:3] + ["1.2.3"] + VALUES[4:]))


def test_comparator_beyond_the_array_fails():
    with pytest.raises(MeasureError, match="offset8_mv"):
        read_offsets(log(VALUES, extra="offset8_mv = 1.0\n"))


def test_conflicting_lines_fail():
    with pytest.raises(MeasureError, match="twice"):
        read_offsets(log(VALUES, extra="offset2_mv = 2.5\n"))


def test_nan_fails():
    with pytest.raises(MeasureError, match="offset5_mv is not a number"):
        read_offsets(log(VALUES[:5] + ["nan"] + VALUES[6:]))
