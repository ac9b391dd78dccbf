"""Ramped envelope: threshold crossings, code errors and misses."""

import numpy as np

from . import MeasureError
from .function import (COMPARATORS, THRESHOLDS_DBM, code_figures, comparator_counts,
                       power_dbm, read_clocks, tap_and_mode_misses)


def crossing(clocks, comparator):
    """Crossing power in dBm of one comparator, or the reason it has none."""
    high = clocks.therm[:, comparator]
    name = f"T{comparator + 1}"
    if not np.any(high):
        return None, f"{name} never goes high"
    first = int(np.argmax(high))
    if first == 0:
        return None, f"{name} is already high on the first judged clock (clock {clocks.number[0]})"
    below = power_dbm(clocks.power_previous[first])
    above = power_dbm(clocks.power[first])
    toggles = int(np.sum(high[first + 1:] != high[first:-1]))
    return ((below + above) / 2, toggles), None


def measure(record, options=None):
    clocks = read_clocks(record)

    # A record that calibrates before its ramp is judged from the ramp on. The
    # mode's reference still runs from reset, through the codes before it.
    code_miss, mode_miss, judged = tap_and_mode_misses(clocks)
    start_ns = (options or {}).get("from_ns")
    if start_ns is not None:
        keep = clocks.sample_time >= start_ns * 1e-9
        clocks = clocks.subset(keep)
        code_miss, mode_miss, judged = code_miss[keep], mode_miss[keep], judged[keep]
    if len(clocks) < 2:
        raise MeasureError("fewer than two judged clocks")
    figures = code_figures(clocks)

    miss = code_miss | mode_miss
    figures.update({
        "misses": int(np.sum(miss)),
        "misses_judged": len(clocks),
        "misses_skipped": 0,
        "miss_code": int(np.sum(code_miss)),
        "miss_mode": int(np.sum(mode_miss)),
    })
    figures.update(comparator_counts(judged))

    # crossings
    errors = []
    failures = []
    for comparator in range(COMPARATORS):
        result, failure = crossing(clocks, comparator)
        if failure:
            failures.append(failure)
            continue
        power, toggles = result
        error = power - THRESHOLDS_DBM[comparator]
        errors.append(error)
        figures[f"cross{comparator + 1}_dbm"] = float(power)
        figures[f"err{comparator + 1}_db"] = float(error)
        figures[f"t{comparator + 1}_toggles"] = toggles
    if failures:
        return figures, ["threshold_error_db not measured: " + "; ".join(failures)]
    figures["threshold_error_db"] = float(np.max(np.abs(errors)))
    return figures, []
