"""Clock edges and the read instants of each clock."""

from dataclasses import dataclass

import numpy as np

from . import MeasureError

# thresholds at 40 and 60 percent of the supply
HYSTERESIS = 0.1


def crossings(time, signal, supply):
    """Rising and falling crossings of signal through supply/2, interpolated.

    A crossing counts once the signal has gone on past the hysteresis band,
    so ringing around the midpoint gives one edge, placed at the last pass
    through the midpoint.
    """
    offset = signal - supply / 2
    band = HYSTERESIS * np.abs(supply)
    above = offset > band
    below = offset < -band
    decided = np.nonzero(above | below)[0]
    if decided.size < 2:
        return np.empty(0), np.empty(0)
    state = above[decided]
    change = np.nonzero(state[1:] != state[:-1])[0] + 1
    rise_at = decided[change[state[change]]]
    fall_at = decided[change[~state[change]]]

    up = np.nonzero((offset[:-1] <= 0) & (offset[1:] > 0))[0] + 1
    down = np.nonzero((offset[:-1] >= 0) & (offset[1:] < 0))[0] + 1

    def locate(at, passes):
        if at.size == 0:
            return np.empty(0)
        after = passes[np.searchsorted(passes, at, side="right") - 1]
        before = after - 1
        fraction = -offset[before] / (offset[after] - offset[before])
        return time[before] + fraction * (time[after] - time[before])

    return locate(rise_at, up), locate(fall_at, down)


@dataclass
class ClockTimes:
    """Instants of the judged clocks, k = 2, 3, ... in order."""

    number: np.ndarray    # clock number k
    sample: np.ndarray    # rising edge k, where the comparators decide
    previous: np.ndarray  # rising edge k-1
    code: np.ndarray      # between the falling edge after k and rising edge k+1
    mode: np.ndarray      # between rising edge k+1 and the falling edge after it


def clock_times(time, clock, reset, supply):
    resets, reset_falls = crossings(time, reset, supply)
    if resets.size == 0:
        raise MeasureError("v(rst_n) never rises")
    if resets.size > 1:
        raise MeasureError(f"v(rst_n) rises {resets.size} times; the record must release reset once")
    if np.any(reset_falls > resets[0]):
        raise MeasureError("v(rst_n) falls again after its release")

    rises, falls = crossings(time, clock, supply)
    rises = rises[rises > resets[0]]
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising clock edges after reset release")

    # falling edge after each rising edge
    after = np.searchsorted(falls, rises, side="right")
    has_fall = after < falls.size
    fall_after = np.full(rises.size, np.inf)
    fall_after[has_fall] = falls[after[has_fall]]
    if np.any(fall_after[:-1] >= rises[1:]):
        k = int(np.nonzero(fall_after[:-1] >= rises[1:])[0][0]) + 1
        raise MeasureError(f"no falling clock edge between rising edges {k} and {k + 1}")

    # clocks 2 .. K whose mode read lies inside the record
    judged = [k for k in range(2, rises.size) if np.isfinite(fall_after[k])]
    if not judged:
        raise MeasureError("no clock has the edges its reads need")
    index = np.array(judged) - 1
    return ClockTimes(
        number=index + 1,
        sample=rises[index],
        previous=rises[index - 1],
        code=(fall_after[index] + rises[index + 1]) / 2,
        mode=(rises[index + 1] + fall_after[index + 1]) / 2,
    )
