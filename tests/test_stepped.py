import numpy as np
import pytest

from measure import MeasureError, stepped
from measure.function import THRESHOLDS_MW
from measure.rawfile import read_raw
from test_rawfile import write_raw

PERIOD = 25e-9
FIRST_EDGE = 10e-9
EDGE = 0.1e-9
VDD = 1.8
NOMINAL_TAPS = 0.9 + 0.592 * THRESHOLDS_MW


def held(changes, values, start):
    times, levels = [0.0], [start]
    for change, value in zip(changes, values):
        times += [change, change + EDGE]
        levels += [levels[-1], value]
    return np.array(times), np.array(levels, dtype=float)


def clocked_columns(env, out, codes, modes, therm=None, taps=NOMINAL_TAPS,
                    mpm=3, hpm=6, hold=1, inverted=False, continuous=False):
    """Record of a whole-path run, one entry per clock 1..N in each list.

    The comparators settle 1 ns after rising edge k, the code follows the
    falling edge and the mode the next rising edge, as in the mode block.
    env and out step 0.5 ns after the previous sampling edge, or with
    continuous=True run straight through their values at the edges.
    """
    count = len(env)
    rises = FIRST_EDGE + PERIOD * np.arange(count + 1)
    falls = rises + PERIOD / 2
    end = rises[-1] + 20e-9
    if therm is None:
        therm = [[code > i for i in range(7)] for code in codes]
    signals = {}

    clock_changes = np.sort(np.r_[rises, falls]) - EDGE / 2
    levels = np.tile([VDD, 0.0], count + 1)
    signals["v(clk)"] = held(clock_changes, VDD - levels if inverted else levels,
                             VDD if inverted else 0.0)
    signals["v(vdd)"] = (np.array([0.0, end]), np.array([VDD, VDD]))
    signals["v(rst_n)"] = held([3e-9], [VDD], 0.0)
    for name, values in (("v(env)", env), ("v(xcore.out)", out)):
        values = np.r_[values, values[-1]]
        if continuous:
            signals[name] = (np.r_[0.0, rises, end], np.r_[values[0], values, values[-1]])
        else:
            signals[name] = held(rises[:-1] + 0.5e-9, values[1:], values[0])
    taps = np.broadcast_to(taps, (count, 7))
    for i in range(7):
        signals[f"v(xcore.xflash.tap{i + 1})"] = held(rises[1:-1] - 2e-9, taps[1:, i], taps[0, i])
        bits = [VDD if row[i] else 0.0 for row in therm]
        signals[f"v(t{i + 1})"] = held(rises[:-1] + 1e-9, bits, 0.0)
    for bit in range(3):
        bits = [VDD if (code >> bit) & 1 else 0.0 for code in codes]
        signals[f"v(code{bit})"] = held(falls[:-1] + 0.3e-9, bits, 0.0)
    for bit in range(2):
        bits = [VDD if (mode >> bit) & 1 else 0.0 for mode in modes]
        signals[f"v(mode{bit})"] = held(rises[1:] + 0.3e-9, bits, VDD if bit else 0.0)
    for stem, value, width in (("bnd_mpm", mpm, 3), ("bnd_hpm", hpm, 3), ("hold", hold, 4)):
        for bit in range(width):
            level = VDD if (value >> bit) & 1 else 0.0
            signals[f"v({stem}{bit})"] = (np.array([0.0, end]), np.array([level, level]))

    time = np.unique(np.concatenate([times for times, _ in signals.values()] + [[end]]))
    columns = {"time": time}
    for name, (times, values) in signals.items():
        columns[name] = np.interp(time, times, values)
    return columns


def level_power(code):
    if code == 0:
        return 10 ** -1.6
    if code == 7:
        return 10 ** 0.2
    return (THRESHOLDS_MW[code - 1] + THRESHOLDS_MW[code]) / 2


def out_of(power):
    return np.minimum(0.9 + 0.592 * np.asarray(power), 1.45)


# Stepped record, clocks 1 to 28. "near" is a level 0.5% above threshold 4.
# Faults: clock 7 (first after a step) and clock 16 read wrong codes, clock 12
# is 25 mV off its settled value, clock 19 shows MPM for LPM.
# First clocks after a step: 4, 7, 11, 15, 18, 21, 24 and 26.
LEVELS = [0] * 3 + [3] * 3 + [7] * 4 + [0] * 4 + [5] * 3 + [2] * 3 + ["near"] * 3 + [1] * 2 + [6] * 3
MODES = [2, 2, 0, 1, 1, 1, 2, 2, 2, 2, 2, 0, 0, 0, 1, 1, 1, 1, 0, 0, 1, 1, 1, 1, 0, 2, 2, 2]
EXPECTED = {
    "code_errors": 2, "code_judged": 24, "code_skipped": 3,
    "code0_clocks": 6, "code1_clocks": 2, "code2_clocks": 3, "code3_clocks": 3,
    "code4_clocks": 0, "code5_clocks": 3, "code6_clocks": 3, "code7_clocks": 4,
    "misses": 4, "misses_judged": 27,
    "miss_code": 2, "miss_settle": 1, "miss_mode": 1,
    "settle_judged": 19, "settle_skipped": 8,
    "t1_judged": 27, "t2_judged": 27, "t3_judged": 27, "t4_judged": 24,
    "t5_judged": 27, "t6_judged": 27, "t7_judged": 27,
    "t1_skipped": 0, "t2_skipped": 0, "t3_skipped": 0, "t4_skipped": 3,
    "t5_skipped": 0, "t6_skipped": 0, "t7_skipped": 0,
}
CODE_FAULTS = {7: 6, 16: 4}
OUT_FAULTS = {12: -0.025}


def stepped_record(tmp_path, ascii=False, inverted=False, env_scale=1.0, mode_faults=(19,),
                   code_faults=CODE_FAULTS, out_faults=OUT_FAULTS):
    power = np.array([THRESHOLDS_MW[3] * 1.005 if level == "near" else level_power(level)
                      for level in LEVELS])
    codes = [4 if level == "near" else level for level in LEVELS]
    out = out_of(power)
    for clock, code in code_faults.items():
        codes[clock - 1] = code
    for clock, offset in out_faults.items():
        out[clock - 1] += offset
    modes = list(MODES)
    for clock in mode_faults:
        modes[clock - 1] = 1 if modes[clock - 1] != 1 else 0
    env = env_scale * np.sqrt(power / 10)
    columns = clocked_columns(env, out, codes, modes, inverted=inverted)
    return read_raw(write_raw(tmp_path / "stepped.raw", columns, ascii=ascii))


@pytest.mark.parametrize("ascii", [False, True])
def test_stepped_counts(tmp_path, ascii):
    figures, failures = stepped.measure(stepped_record(tmp_path, ascii=ascii))
    assert failures == []
    assert figures == EXPECTED


def test_two_kinds_on_one_clock_count_once(tmp_path):
    # clock 12 is off in OUT and in mode
    figures, _ = stepped.measure(stepped_record(tmp_path, mode_faults=(12, 19)))
    assert figures["misses"] == 4
    assert figures["miss_code"] == 2
    assert figures["miss_mode"] == 2
    assert figures["miss_settle"] == 1


def test_clean_modes(tmp_path):
    figures, _ = stepped.measure(stepped_record(tmp_path, mode_faults=()))
    assert figures["miss_mode"] == 0
    assert figures["misses"] == 3


def test_clean_record_has_no_miss(tmp_path):
    figures, _ = stepped.measure(stepped_record(tmp_path, mode_faults=(), code_faults={},
                                                out_faults={}))
    assert figures["code_errors"] == 0
    assert figures["misses"] == 0


def test_wrong_code_on_first_clock_after_drop_counts(tmp_path):
    # clock 11 is the first after the drop from +2 dBm; OUT has settled there
    figures, _ = stepped.measure(stepped_record(tmp_path, mode_faults=(), code_faults={11: 1},
                                                out_faults={}))
    assert figures["code_errors"] == 1
    assert figures["misses"] == 1
    assert figures["miss_code"] == 1
    assert figures["miss_settle"] == 0


@pytest.mark.parametrize("clock, settle_misses", [(11, 0), (12, 1)])
def test_settle_miss_skips_only_the_first_clock(tmp_path, clock, settle_misses):
    # OUT 75 mV above the -16 dBm level lies between taps 1 and 2, and the code follows it
    figures, _ = stepped.measure(stepped_record(tmp_path, mode_faults=(), code_faults={clock: 1},
                                                out_faults={clock: 0.075}))
    assert figures["code_errors"] == 1
    assert figures["miss_code"] == 0
    assert figures["miss_settle"] == settle_misses
    assert figures["misses"] == settle_misses


def test_inverted_clock_changes_the_answer(tmp_path):
    figures, _ = stepped.measure(stepped_record(tmp_path, inverted=True))
    assert figures["code_errors"] > 2


@pytest.mark.parametrize("scale", [0.5, 2.0, np.sqrt(2)])
def test_scaled_envelope_changes_code_errors(tmp_path, scale):
    figures, _ = stepped.measure(stepped_record(tmp_path, env_scale=scale))
    assert figures["code_errors"] >= 8


def test_missing_comparator_vector(tmp_path):
    record = stepped_record(tmp_path)
    record.names[record.names.index("v(t3)")] = "v(t3x)"
    with pytest.raises(MeasureError, match=r"v\(t3\)"):
        stepped.measure(record)
