"""Comparator offsets of one offset.sp run, from its log."""

import re

from . import MeasureError
from .function import COMPARATORS

LINE = re.compile(r"^\s*offset([1-9])_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_offsets(text, source="log"):
    """The seven stiff-source offsets in mV, comparator 1 first."""
    found = {}
    for match in LINE.finditer(text):
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{source}: offset{index}_mv is not a number: {match.group(2)}") from None
        if index in found and found[index] != value:
            raise MeasureError(f"{source}: offset{index}_mv is printed twice with different values")
        found[index] = value
    missing = [index for index in range(1, COMPARATORS + 1) if index not in found]
    if missing:
        raise MeasureError(f"{source}: no offset for comparator {', '.join(map(str, missing))}")
    return [found[index] for index in range(1, COMPARATORS + 1)]
