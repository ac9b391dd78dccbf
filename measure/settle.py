"""Settling of the difference amplifier's output after 6 dB steps of input power."""

from dataclasses import dataclass

import numpy as np

from . import MeasureError

STEP = 0.01            # relative change of env that makes a step
JUDGED_DB = (5.5, 6.5)
SETTLED = 0.10         # band around the final value, of the step's size
LEVEL_WINDOW = 5e-9    # initial and final values are means over this
RIPPLE_WINDOW = 10e-9
MIN_PLATEAU = 1e-9     # shorter stretches of constant env belong to an edge
CARRIER_HZ = 850e6


@dataclass
class Step:
    time: float
    before: float
    after: float

    @property
    def power_db(self):
        if self.before <= 0 or self.after <= 0:
            return None
        return 20 * np.log10(self.after / self.before)


def _close(a, b):
    return abs(a - b) <= STEP * max(abs(a), abs(b))


def find_steps(time, env):
    """Steps between plateaus of env, each timed where env passes mid-change."""
    # plateaus: runs that stay within STEP of their first sample
    plateaus = []
    start = 0
    values = env.tolist()
    for index in range(1, len(values) + 1):
        if index == len(values) or not _close(values[index], values[start]):
            if time[index - 1] - time[start] >= MIN_PLATEAU:
                plateaus.append((start, index - 1))
            start = index

    # neighbouring plateaus within STEP are one level
    levels = []
    for first, last in plateaus:
        if levels and _close(env[last], env[levels[-1][1]]):
            levels[-1] = (levels[-1][0], last)
        else:
            levels.append((first, last))

    # a small step's middle can lie inside the plateau before it, so search
    # from that plateau's start and take the last pass before the next one
    steps = []
    for (origin, end), (begin, last) in zip(levels, levels[1:]):
        before, after = env[end], env[last]
        middle = (before + after) / 2
        side = np.sign(env[origin:begin + 1] - middle)
        passes = np.nonzero(side[:-1] != side[1:])[0]
        if passes.size == 0:
            raise MeasureError(f"env step near {time[end] * 1e9:.2f} ns has no mid crossing")
        i = origin + int(passes[-1])
        fraction = (middle - env[i]) / (env[i + 1] - env[i])
        steps.append(Step(time[i] + fraction * (time[i + 1] - time[i]), before, after))
    return steps


def _integral(time, signal):
    return np.r_[0.0, np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)]


def _integral_at(time, signal, cumulative, instants):
    index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, time.size - 2)
    value = np.interp(instants, time, signal)
    return cumulative[index] + (instants - time[index]) * (signal[index] + value) / 2


def smoothed(time, signal, period):
    """Centred moving average over one period, on a grid of period/40."""
    grid = np.arange(time[0] + period / 2, time[-1] - period / 2, period / 40)
    if grid.size < 2:
        raise MeasureError("record shorter than one carrier period")
    cumulative = _integral(time, signal)
    upper = _integral_at(time, signal, cumulative, grid + period / 2)
    lower = _integral_at(time, signal, cumulative, grid - period / 2)
    return grid, (upper - lower) / period


def _window_mean(grid, values, start, stop):
    inside = (grid >= start) & (grid <= stop)
    if start < grid[0] or np.sum(inside) < 2:
        raise MeasureError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the record")
    return float(np.mean(values[inside]))


def settling_time(grid, values, step, final_start, initial, final):
    """Time from the step to the last exit from the band around final."""
    band = SETTLED * abs(final - initial)
    inside_span = (grid >= step.time) & (grid < final_start)
    index = np.nonzero(inside_span)[0]
    if index.size < 2:
        raise MeasureError(f"step at {step.time * 1e9:.2f} ns: hold too short to judge")
    outside = np.abs(values[index] - final) > band
    if outside[-1]:
        raise MeasureError(
            f"step at {step.time * 1e9:.2f} ns still outside 10% of its final value "
            f"at the start of the final window")
    if not np.any(outside):
        return 0.0
    last = index[np.nonzero(outside)[0][-1]]
    # interpolate the exit between the last outside point and the next
    distance = np.abs(values[last:last + 2] - final) - band
    fraction = distance[0] / (distance[0] - distance[1])
    return grid[last] + fraction * (grid[last + 1] - grid[last]) - step.time


def ripple(time, out, start, stop):
    """Half peak-to-peak of the raw output between start and stop."""
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, out)
    values = np.r_[out[inside], edges]
    return float((values.max() - values.min()) / 2)


def measure(record, options=None):
    carrier = (options or {}).get("carrier_hz") or CARRIER_HZ
    if carrier <= 0:
        raise MeasureError(f"carrier frequency {carrier} Hz is not positive")
    time = record.time
    env = record.vector("v(env)")
    out = record.vector("v(xcore.out)")

    steps = find_steps(time, env)
    if not steps:
        raise MeasureError("env has no step")
    period = 1 / carrier
    grid, average = smoothed(time, out, period)

    # ripple at the end of every hold
    ends = [step.time for step in steps] + [time[-1]]
    starts = [time[0]] + [step.time for step in steps]
    worst_ripple = 0.0
    for start, stop in zip(starts, ends):
        if stop - RIPPLE_WINDOW < start:
            raise MeasureError(
                f"hold from {start * 1e9:.2f} to {stop * 1e9:.2f} ns is shorter than the ripple window")
        worst_ripple = max(worst_ripple, ripple(time, out, stop - RIPPLE_WINDOW, stop))

    # settling of each judged step
    # The level windows end half a carrier period before a step, where the
    # moving average does not yet see it; otherwise the next step's first
    # response leaks into the final value and shortens the settling time.
    up, down = [], []
    skipped = 0
    final_ends = [step.time - period / 2 for step in steps[1:]] + [grid[-1]]
    for step, hold_start, final_end in zip(steps, starts, final_ends):
        size = step.power_db
        if size is None or not JUDGED_DB[0] <= abs(size) <= JUDGED_DB[1]:
            skipped += 1
            continue
        initial_end = step.time - period / 2
        if initial_end - LEVEL_WINDOW < hold_start:
            raise MeasureError(f"step at {step.time * 1e9:.2f} ns: the hold before it is shorter than 5 ns")
        final_start = final_end - LEVEL_WINDOW
        initial = _window_mean(grid, average, initial_end - LEVEL_WINDOW, initial_end)
        final = _window_mean(grid, average, final_start, final_end)
        settle = settling_time(grid, average, step, final_start, initial, final)
        (up if size > 0 else down).append(settle)

    if not up:
        raise MeasureError("no judged rising step of 6 dB")
    if not down:
        raise MeasureError("no judged falling step of 6 dB")
    figures = {
        "settle_ns": max(up + down) * 1e9,
        "settle_up_ns": max(up) * 1e9,
        "settle_down_ns": max(down) * 1e9,
        "steps_judged": len(up) + len(down),
        "steps_skipped": skipped,
        "ripple_mv": worst_ripple * 1e3,
    }
    return figures, []
