"""Comparator offsets of one offset.sp run, from its log."""

import math
import re

from . import MeasureError
from .function import COMPARATORS

# comparator 0 on VREFL, then the seven on the taps
ARRAY = range(COMPARATORS + 1)

LINE = re.compile(r"^\s*offset([0-9])_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_offsets(text, source="log"):
    """The eight stiff-source offsets in mV, comparator 0 (on VREFL) first, then 1 to 7."""
    found = {}
    for match in LINE.finditer(text):
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{source}: offset{index}_mv is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: offset{index}_mv is not a number: {match.group(2)}")
        if index not in ARRAY:
            raise MeasureError(f"{source}: offset{index}_mv names no comparator")
        if index in found and found[index] != value:
            raise MeasureError(f"{source}: offset{index}_mv is printed twice with different values")
        found[index] = value
    missing = [index for index in ARRAY if index not in found]
    if missing:
        raise MeasureError(f"{source}: no offset for comparator {', '.join(map(str, missing))}")
    return [found[index] for index in ARRAY]
