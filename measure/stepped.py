"""Stepped envelope: code errors and misses on each clock."""

import numpy as np

from . import MeasureError
from .function import (SETTLE_LIMIT, code_figures, comparator_counts, read_clocks,
                       tap_and_mode_misses)

STEP = 0.01  # relative change of env between sampling edges


def first_after_step(env, env_previous):
    larger = np.maximum(np.abs(env), np.abs(env_previous))
    return np.abs(env - env_previous) > STEP * larger


def settled_values(out, first):
    """Out at the last clock of each hold, for every clock of that hold."""
    hold = np.cumsum(first) - first[0]
    last = np.r_[np.nonzero(np.diff(hold))[0], hold.size - 1]
    return out[last][hold]


def measure(record, options=None):
    clocks = read_clocks(record)
    figures = code_figures(clocks)

    first = first_after_step(clocks.env, clocks.env_previous)
    settled = settled_values(clocks.out, first)
    code_miss, mode_miss, judged = tap_and_mode_misses(clocks)

    # OUT may still be settling on the first clock after a step, so only the
    # settle miss skips it; its code and mode are judged like every other clock
    settle_judged = ~first
    if not np.any(settle_judged):
        raise MeasureError("every judged clock is the first after a step")
    settle_miss = (np.abs(clocks.out - settled) > SETTLE_LIMIT) & settle_judged
    miss = code_miss | settle_miss | mode_miss
    figures.update({
        "misses": int(np.sum(miss)),
        "misses_judged": len(clocks),
        "miss_code": int(np.sum(code_miss)),
        "miss_settle": int(np.sum(settle_miss)),
        "miss_mode": int(np.sum(mode_miss)),
        "settle_judged": int(np.sum(settle_judged)),
        "settle_skipped": int(np.sum(first)),
    })
    figures.update(comparator_counts(judged))
    return figures, []
