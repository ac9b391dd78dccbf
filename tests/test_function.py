import numpy as np
import pytest

from measure import MeasureError
from measure.clocking import clock_times, crossings
from measure.function import (THRESHOLDS_DBM, THRESHOLDS_MW, mode_reference, power_code,
                              power_mw, tap_limits)


def modes(codes, hold, mpm=2, hpm=5):
    return list(mode_reference(codes, mpm, hpm, [hold] * len(codes)))


# mode reference with alternating lower requests, codes 1 and 2 asking LPM and MPM

def test_hold_0_follows_every_request():
    assert modes([1, 2, 1, 2, 1, 2], hold=0) == [0, 1, 0, 1, 0, 1]


def test_hold_1_steps_to_the_highest_lower_request():
    assert modes([1, 2, 1, 2, 1, 2], hold=1) == [2, 1, 1, 1, 1, 1]


def test_hold_15_waits_sixteen_lower_clocks():
    assert modes([1, 2] * 10, hold=15) == [2] * 15 + [1] * 5


def test_higher_request_is_taken_at_once():
    assert modes([0, 3, 7, 0], hold=0, mpm=3, hpm=6) == [0, 1, 2, 0]


def test_request_at_current_mode_clears_the_count():
    codes = [3, 0, 0, 0, 0, 0]
    assert modes(codes, hold=2, mpm=3, hpm=6) == [2, 2, 1, 1, 1, 0]
    assert modes([0, 7, 0, 0], hold=1, mpm=3, hpm=6) == [2, 2, 2, 0]


# thresholds and power codes

def test_thresholds_span_minus_10_to_minus_1p5_dbm():
    assert THRESHOLDS_DBM[0] == pytest.approx(-10.0, abs=1e-9)
    assert THRESHOLDS_DBM[-1] == pytest.approx(-1.5, abs=1e-4)
    assert THRESHOLDS_MW[3] == pytest.approx(0.40398, abs=1e-5)


def test_power_from_peak_amplitude():
    assert power_mw(0.1) == pytest.approx(0.1)
    assert power_mw(0.2) == pytest.approx(0.4)


def test_power_code_counts_thresholds_below():
    code, defined = power_code(power_mw(np.array([0.05, 0.15, 0.19, 0.3])))
    assert list(code) == [0, 2, 3, 7]
    assert all(defined)


def test_power_within_one_percent_has_no_code():
    code, defined = power_code(np.array([0.7, 0.703, 0.7128, 0.7152, 0.1]))
    assert list(defined) == [True, False, False, True, False]
    assert code[0] == 6 and code[3] == 7


def test_tap_band_of_10_mv():
    out = np.array([1.0, 1.0])
    taps = np.array([[0.95, 0.995, 1.05, 1.1, 1.2, 1.3, 1.4],
                     [0.95, 1.0095, 1.05, 1.1, 1.2, 1.3, 1.4]])
    low, high, judged = tap_limits(out, taps)
    assert list(low) == [1, 1]
    assert list(high) == [2, 2]
    assert list(judged[:, 1]) == [False, False]
    assert judged[:, [0, 2, 3, 4, 5, 6]].all()


# clock edges

def edge_record(ringing=False):
    time = np.array([0, 1, 1.2, 1.25, 1.3, 1.4, 2, 3, 3.1, 4]) * 1e-9
    clock = np.array([0, 0, 0.95, 0.85, 0.95, 1.8, 1.8, 1.8, 0, 0])
    if not ringing:
        clock[2:5] = [0.6, 0.9, 1.2]
    return time, clock, np.full(time.size, 1.8)


def test_edges_are_interpolated_at_half_supply():
    time, clock, supply = edge_record()
    rises, falls = crossings(time, clock, supply)
    assert rises == pytest.approx([1.25e-9])
    assert falls == pytest.approx([3.05e-9])


def test_ringing_around_the_midpoint_is_one_edge():
    time, clock, supply = edge_record(ringing=True)
    rises, falls = crossings(time, clock, supply)
    assert rises.size == 1 and falls.size == 1
    assert rises[0] == pytest.approx(1.275e-9)


def square_clock(periods, inverted=False, reset_at=3e-9):
    times, clock = [0.0], [0.0]
    for k in range(periods):
        rise = 10e-9 + 25e-9 * k
        for edge, level in ((rise, 1.8), (rise + 12.5e-9, 0.0)):
            times += [edge - 50e-12, edge + 50e-12]
            clock += [1.8 - level, level]
    times.append(10e-9 + 25e-9 * periods)
    clock.append(0.0)
    time = np.array(times)
    clock = np.array(clock)
    if inverted:
        clock = 1.8 - clock
    reset = np.where(time > reset_at, 1.8, 0.0)
    return time, clock, reset, np.full(time.size, 1.8)


def test_read_instants_of_each_clock():
    time, clock, reset, supply = square_clock(6)
    times = clock_times(time, clock, reset, supply)
    assert list(times.number) == [2, 3, 4, 5]
    assert times.sample[0] == pytest.approx(35e-9)
    assert times.previous[0] == pytest.approx(10e-9)
    assert times.code[0] == pytest.approx(53.75e-9)
    assert times.mode[0] == pytest.approx(66.25e-9)


def test_inverted_clock_moves_every_read():
    time, clock, reset, supply = square_clock(6, inverted=True)
    times = clock_times(time, clock, reset, supply)
    assert times.sample[0] == pytest.approx(47.5e-9)
    assert times.code[0] == pytest.approx(66.25e-9)


def test_reset_that_never_releases_fails():
    time, clock, _, supply = square_clock(6)
    with pytest.raises(MeasureError, match="never rises"):
        clock_times(time, clock, np.zeros(time.size), supply)
