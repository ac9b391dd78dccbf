"""Per-clock reads and the judgement shared by the stepped and ramp benches."""

from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .clocking import clock_times

COMPARATORS = 7
THRESHOLDS_MW = 0.1 + np.arange(COMPARATORS) * (0.70795 - 0.1) / 6
THRESHOLDS_DBM = 10 * np.log10(THRESHOLDS_MW)
CODE_WINDOW = 0.01    # a power this close to a threshold, relative, has no code
TAP_BAND = 0.010      # volts; comparisons closer to a tap are not judged
SETTLE_LIMIT = 0.020  # volts from the level's settled value


def power_mw(env):
    """Input power in mW from the peak amplitude at a matched 50 ohm load."""
    return 10 * np.asarray(env) ** 2


def power_dbm(power):
    power = np.asarray(power, dtype=float)
    if np.any(power <= 0):
        raise MeasureError("input power is zero or negative where a dB value is needed")
    return 10 * np.log10(power)


def power_code(power):
    """Number of thresholds below each power, and whether that code is defined."""
    power = np.asarray(power, dtype=float)[..., None]
    code = np.sum(THRESHOLDS_MW < power, axis=-1)
    near = np.abs(power - THRESHOLDS_MW) <= CODE_WINDOW * THRESHOLDS_MW
    return code, ~np.any(near, axis=-1)


def requested_mode(code, mpm, hpm):
    return np.where(code >= hpm, 2, np.where(code >= mpm, 1, 0))


def mode_reference(codes, mpm, hpm, holds):
    """Mode expected after the update that follows each clock's code."""
    mode, counter, peak = 2, 0, 0
    expected = []
    for request, hold in zip(requested_mode(np.asarray(codes), mpm, hpm), holds):
        if request >= mode:
            mode, counter = int(request), 0
        else:
            peak = int(request) if counter == 0 else max(peak, int(request))
            if counter == hold:
                mode, counter = peak, 0
            else:
                counter += 1
        expected.append(mode)
    return np.array(expected, dtype=int)


def tap_limits(out, taps):
    """Code range that out against the taps allows, and which comparisons are judged."""
    difference = out[:, None] - taps
    low = np.sum(difference >= TAP_BAND, axis=1)
    high = np.sum(difference > -TAP_BAND, axis=1)
    judged = np.abs(difference) >= TAP_BAND
    return low, high, judged


@dataclass
class Clocks:
    number: np.ndarray
    sample_time: np.ndarray
    env: np.ndarray
    env_previous: np.ndarray
    power: np.ndarray
    power_previous: np.ndarray
    out: np.ndarray
    taps: np.ndarray   # clock x comparator
    therm: np.ndarray  # clock x comparator, T1 first
    code: np.ndarray
    mode: np.ndarray
    mpm: np.ndarray
    hpm: np.ndarray
    hold: np.ndarray

    def __len__(self):
        return self.number.size

    def subset(self, keep):
        """The clocks where keep is true, in order."""
        return Clocks(**{name: value[keep] for name, value in vars(self).items()})


def _bus(record, time, instants, supply_at, stem, width):
    value = np.zeros(instants.size, dtype=int)
    for bit in range(width - 1, -1, -1):
        level = np.interp(instants, time, record.vector(f"v({stem}{bit})"))
        value = 2 * value + (level > supply_at / 2)
    return value


def read_clocks(record):
    time = record.time
    supply = record.vector("v(vdd)")
    times = clock_times(time, record.vector("v(clk)"), record.vector("v(rst_n)"), supply)

    def at(name, instants):
        return np.interp(instants, time, record.vector(name))

    supply_code = at("v(vdd)", times.code)
    supply_sample = at("v(vdd)", times.sample)
    env = at("v(env)", times.sample)
    env_previous = at("v(env)", times.previous)
    taps = np.column_stack([at(f"v(xcore.xflash.tap{i})", times.sample)
                            for i in range(1, COMPARATORS + 1)])
    therm = np.column_stack([at(f"v(t{i})", times.code) > supply_code / 2
                             for i in range(1, COMPARATORS + 1)])
    return Clocks(
        number=times.number,
        sample_time=times.sample,
        env=env,
        env_previous=env_previous,
        power=power_mw(env),
        power_previous=power_mw(env_previous),
        out=at("v(xcore.out)", times.sample),
        taps=taps,
        therm=therm,
        code=_bus(record, time, times.code, supply_code, "code", 3),
        mode=_bus(record, time, times.mode, at("v(vdd)", times.mode), "mode", 2),
        mpm=_bus(record, time, times.sample, supply_sample, "bnd_mpm", 3),
        hpm=_bus(record, time, times.sample, supply_sample, "bnd_hpm", 3),
        hold=_bus(record, time, times.sample, supply_sample, "hold", 4),
    )


def code_figures(clocks):
    """Code errors against the input power's code, with the counts of each code."""
    expected, defined = power_code(clocks.power)
    if not np.any(defined):
        raise MeasureError("every judged clock has its power within 1% of a threshold")
    figures = {
        "code_errors": int(np.sum(defined & (clocks.code != expected))),
        "code_judged": int(np.sum(defined)),
        "code_skipped": int(np.sum(~defined)),
    }
    for code in range(COMPARATORS + 1):
        figures[f"code{code}_clocks"] = int(np.sum(defined & (expected == code)))
    return figures


def tap_and_mode_misses(clocks):
    """Per clock: code outside the taps' range, mode against the reference; and judged comparisons."""
    low, high, judged = tap_limits(clocks.out, clocks.taps)
    code_miss = (clocks.code < low) | (clocks.code > high)
    expected_mode = mode_reference(clocks.code, clocks.mpm, clocks.hpm, clocks.hold)
    mode_miss = clocks.mode != expected_mode
    return code_miss, mode_miss, judged


def comparator_counts(judged):
    figures = {}
    for i in range(COMPARATORS):
        figures[f"t{i + 1}_judged"] = int(np.sum(judged[:, i]))
        figures[f"t{i + 1}_skipped"] = int(np.sum(~judged[:, i]))
    return figures
