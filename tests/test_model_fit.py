import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, model_fit
from measure.function import COMPARATORS, THRESHOLDS_MW
from measure.rawfile import read_raw
from test_rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
CARRIER = 850e6
STEP_AT = 111.2e-9


def step_columns(tau1_ns, tau2_ns, end_ns=211.2, move=0.18, ripple=0.5e-3):
    time = np.arange(0, end_ns * 1e-9 + 5e-12, 10e-12)
    env = np.interp(time, [0, STEP_AT - 0.1e-9, STEP_AT + 0.1e-9, time[-1]], [0.1, 0.1, 0.19953, 0.19953])
    response = model_fit.two_pole_step(time - STEP_AT, tau1_ns * 1e-9, tau2_ns * 1e-9)
    out = 0.96 + move * response + ripple * np.sin(2 * np.pi * CARRIER * time)
    return {"time": time, "v(env)": env, "v(xcore.out)": out}


# time constants

@pytest.mark.parametrize("taus", [(6.0, 1.5), (1.5, 6.0), (12.0, 0.8)])
def test_step_recovers_time_constants(tmp_path, taus):
    path = write_raw(tmp_path / "model_step.raw", step_columns(*taus))
    tau1, tau2, misfit, move = model_fit.time_constants(read_raw(path))
    assert tau1 * 1e9 == pytest.approx(max(taus), rel=0.03)
    assert tau2 * 1e9 == pytest.approx(min(taus), rel=0.03)
    assert move == pytest.approx(0.18, rel=0.01)
    assert misfit < 0.01


def test_equal_time_constants_keep_their_sum_and_settling(tmp_path):
    # near equal poles the misfit hardly depends on their ratio, so only the
    # sum and the settling are well defined
    path = write_raw(tmp_path / "model_step.raw", step_columns(4.0, 4.0))
    tau1, tau2, misfit, move = model_fit.time_constants(read_raw(path))
    assert (tau1 + tau2) * 1e9 == pytest.approx(8.0, rel=0.01)
    assert model_fit.settling_time(tau1, tau2) * 1e9 == pytest.approx(4.0 * 3.8897, rel=0.01)


def test_falling_output_for_a_rising_step_fails(tmp_path):
    path = write_raw(tmp_path / "model_step.raw", step_columns(5.0, 1.0, move=-0.18))
    with pytest.raises(MeasureError, match="moves"):
        model_fit.time_constants(read_raw(path))


def test_short_step_record_fails(tmp_path):
    path = write_raw(tmp_path / "model_step.raw", step_columns(5.0, 1.0, end_ns=180))
    with pytest.raises(MeasureError, match="after the step"):
        model_fit.time_constants(read_raw(path))


def test_settling_of_one_pole_and_of_two_equal_poles():
    assert model_fit.settling_time(10e-9, 1e-15) == pytest.approx(10e-9 * np.log(10), rel=1e-4)
    assert model_fit.settling_time(10e-9, 10e-9) == pytest.approx(38.897e-9, rel=1e-4)
    assert model_fit.settling_time(8e-9, 2e-9) == model_fit.settling_time(2e-9, 8e-9)


def test_settling_needs_positive_time_constants():
    with pytest.raises(MeasureError):
        model_fit.settling_time(-5e-9, 1e-9)


# detector

DETECTOR_DBM = np.array([-16, -12, -8.5, -6, -4.5, -3.4, -2.5, -0.5, 2.0])
LEVEL_NS = 50.0


def detector_columns(slope=0.16, curve=-0.02, zero=0.3e-3, replica=1.526, top=None, bend=None):
    """Envelope levels of model_detector.sp with REP - DET of known slope and curvature."""
    time = np.arange(0, (30 + LEVEL_NS * DETECTOR_DBM.size) * 1e-9 + 5e-12, 20e-12)
    power_levels = np.r_[0, 10 ** (DETECTOR_DBM / 10)]
    change = np.r_[30 + LEVEL_NS * np.arange(DETECTOR_DBM.size)] * 1e-9
    index = np.searchsorted(change, time, side="right")
    power = power_levels[index]
    difference = zero + slope * power * (1 + curve * power)
    if top is not None:
        difference = np.where(index == DETECTOR_DBM.size, top, difference)
    if bend is not None:
        level, factor = bend
        difference = np.where(index == level, zero + factor * (difference - zero), difference)
    ripple = 2e-3 * np.sin(2 * np.pi * CARRIER * time) * (power > 0)
    rep = replica + 0.004 * power + ripple / 4
    return {"time": time, "v(env)": np.sqrt(power / 10), "v(det)": rep - difference + ripple,
            "v(rep)": rep}


def detector_fit(tmp_path, **options):
    path = write_raw(tmp_path / "model_detector.raw", detector_columns(**options))
    return model_fit.detector_parameters(model_fit.read_detector(read_raw(path)))


def test_detector_with_known_slope_and_curvature(tmp_path):
    parameters, drive, worst_db = detector_fit(tmp_path, top=0.2408)
    assert parameters["det_zero_v"] == pytest.approx(0.3e-3, abs=2e-6)
    assert parameters["det_slope_v_mw"] == pytest.approx(0.16, rel=2e-3)
    assert parameters["det_curve_per_mw"] == pytest.approx(-0.02, abs=3e-3)
    assert worst_db < 0.01
    assert drive["common"] == pytest.approx(1.526, abs=1e-5)
    assert drive["drive"] == pytest.approx(0.2408, abs=1e-5)


@pytest.mark.parametrize("slope", [0.08, 0.32])
def test_detector_slope_follows_the_record(tmp_path, slope):
    parameters, _, _ = detector_fit(tmp_path, slope=slope)
    assert parameters["det_slope_v_mw"] == pytest.approx(slope, rel=2e-3)


def test_detector_with_det_above_rep_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not rise|not monotonic"):
        detector_fit(tmp_path, slope=-0.16)


@pytest.mark.parametrize("level", [2, 7])
def test_detector_that_bends_at_one_level_fails(tmp_path, level):
    with pytest.raises(MeasureError, match="detector fit misses"):
        detector_fit(tmp_path, bend=(level, 1.08))


def test_detector_that_falls_fails(tmp_path):
    with pytest.raises(MeasureError, match="not monotonic"):
        detector_fit(tmp_path, bend=(5, 0.7))


def test_detector_record_with_a_missing_level_fails(tmp_path):
    columns = detector_columns()
    keep = columns["time"] <= (30 + LEVEL_NS * 8) * 1e-9
    short = {name: values[keep] for name, values in columns.items()}
    path = write_raw(tmp_path / "model_detector.raw", short)
    with pytest.raises(MeasureError, match="detector levels found"):
        model_fit.detector_parameters(model_fit.read_detector(read_raw(path)))


def test_detector_record_without_rep_fails(tmp_path):
    columns = detector_columns()
    del columns["v(rep)"]
    path = write_raw(tmp_path / "model_detector.raw", columns)
    with pytest.raises(MeasureError, match=r"no vector v\(rep\)"):
        model_fit.read_detector(read_raw(path))


# difference amplifier

DDA_FRACTIONS = np.array([0, 0.10, 0.20, 0.30, 0.38, 0.44, 0.50, 0.56, 1.0])


def amplifier_columns(offset=1.4e-3, gain=3.7, curve=0.13, knee=None, limit=0.729, drive=0.2408,
                      common=1.526, vrefl=0.9005, clocks_a_level=2, lag=5e-3, bend=None,
                      step=4.1e-3, holds=(24, 32), trim_sign=1, drift=0.0, minus_first=False):
    """Drive levels of model_dda.sp, then the trim tail at zero drive: +32 for holds[0]
    clocks and -32 for holds[1]. OUT lags by lag volts on the first clock of each level
    and moves by drift volts a clock through each trim hold."""
    period = 25e-9
    levels = DDA_FRACTIONS.size
    tail = 61.1e-9 + clocks_a_level * period * (levels - 1)
    end = tail - 1.1e-9 + period * sum(holds)
    time = np.arange(0, end + 1e-9, 50e-12)
    phase = (time - 10e-9) % period
    clock = np.where(time < 10e-9, 0, np.interp(phase, [0, 0.15e-9, 12.5e-9, 12.65e-9, period],
                                                [0, 1.8, 1.8, 0, 0]))
    change = np.r_[61.1e-9 + clocks_a_level * period * np.arange(levels - 1), tail, tail + period * holds[0]]
    index = np.searchsorted(change, time, side="right")
    difference = drive * np.r_[DDA_FRACTIONS, 0, 0][index]
    out = model_fit.soft_limit(offset + gain * difference * (1 + curve * difference),
                               limit if knee is None else knee, limit)
    if bend is not None:
        level, shift = bend
        out = np.where(index == level, out + shift, out)
    since = time - np.r_[-1.0, change][index]
    out = out - np.where((index > 0) & (since < period), lag, 0)

    # trim tail
    first, second = (levels, levels + 1) if not minus_first else (levels + 1, levels)
    out = out + np.where(index == first, trim_sign * 32 * step, 0)
    out = out - np.where(index == second, trim_sign * 32 * step, 0)
    out = out + np.where(index >= levels, drift * np.floor(since / period), 0)
    trim5 = np.where(index >= levels, 1.8, 0.0)
    trim6 = np.where(index == second, 1.8, 0.0)
    return {"time": time, "v(clk)": clock, "v(vdd)": np.full(time.size, 1.8),
            "v(inp)": np.full(time.size, common), "v(inn)": common - difference,
            "v(out)": vrefl + out, "v(vrefl)": np.full(time.size, vrefl),
            "v(trim6)": trim6, "v(trim5)": trim5}


def amplifier_fit(tmp_path, **options):
    path = write_raw(tmp_path / "model_dda.raw", amplifier_columns(**options))
    return model_fit.amplifier_parameters(model_fit.read_amplifier(read_raw(path)))


def test_amplifier_with_known_offset_gain_and_curvature(tmp_path):
    parameters, notes, worst = amplifier_fit(tmp_path)
    assert parameters["vrefl"] == pytest.approx(0.9005)
    assert parameters["dda_offset_v"] == pytest.approx(1.4e-3, abs=1e-6)
    assert parameters["dda_gain"] == pytest.approx(3.7, rel=1e-5)
    assert parameters["dda_curve_per_v"] == pytest.approx(0.13, rel=1e-3)
    assert parameters["knee_v"] == parameters["limit_v"] == pytest.approx(0.9005 + 0.729)
    top = 0.56 * 0.2408
    assert notes["dda_top_v"] == pytest.approx(0.9005 + 1.4e-3 + 3.7 * top * (1 + 0.13 * top), abs=1e-6)
    assert worst < 1e-6


def test_amplifier_with_a_knee_below_tap_7(tmp_path):
    # ss_hot-like: the gain of 6.15 bends from 0.30 V above VREFL into 0.525 V
    parameters, _, worst = amplifier_fit(tmp_path, offset=-1.4e-3, gain=6.15, curve=0.0, knee=0.30,
                                         limit=0.525, drive=0.148)
    assert parameters["dda_gain"] == pytest.approx(6.15, rel=2e-3)
    assert parameters["knee_v"] == pytest.approx(0.9005 + 0.30, abs=5e-3)
    # the limit is OUT at the largest drive, just short of the curve's asymptote
    top = 0.9005 + model_fit.soft_limit(-1.4e-3 + 6.15 * 0.148, 0.30, 0.525)
    assert parameters["limit_v"] == pytest.approx(top, abs=1e-6)
    assert worst < 0.3e-3
    # at tap 7, in the bend, OUT stays within a fraction of a millivolt
    drive = (0.419 + 1.4e-3) / 6.15
    expected = 0.9005 + model_fit.soft_limit(-1.4e-3 + 6.15 * drive, 0.30, 0.525)
    assert model_fit.amplifier_out(parameters, drive) == pytest.approx(expected, abs=0.5e-3)


@pytest.mark.parametrize("gain, offset", [(1.85, 2e-3), (7.4, -2e-3)])
def test_amplifier_gain_and_offset_follow_the_record(tmp_path, gain, offset):
    parameters, _, _ = amplifier_fit(tmp_path, gain=gain, offset=offset, limit=2.0)
    assert parameters["dda_gain"] == pytest.approx(gain, rel=1e-5)
    assert parameters["dda_offset_v"] == pytest.approx(offset, abs=1e-6)


def test_amplifier_with_inverted_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="not monotonic"):
        amplifier_fit(tmp_path, gain=-3.7, limit=2.0)


def test_amplifier_with_swapped_inputs_fails(tmp_path):
    with pytest.raises(MeasureError, match="do not rise"):
        amplifier_fit(tmp_path, drive=-0.2408, gain=-3.7, limit=2.0)


def test_amplifier_level_held_one_clock_fails(tmp_path):
    with pytest.raises(MeasureError, match="one clock only"):
        amplifier_fit(tmp_path, clocks_a_level=1)


@pytest.mark.parametrize("level", [1, 6])
def test_amplifier_off_its_curve_at_one_level_fails(tmp_path, level):
    with pytest.raises(MeasureError, match="DDA fit misses"):
        amplifier_fit(tmp_path, bend=(level, 8e-3))


def test_amplifier_record_with_a_missing_level_fails(tmp_path):
    columns = amplifier_columns()
    keep = columns["time"] <= 370e-9
    path = write_raw(tmp_path / "model_dda.raw", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(MeasureError, match="DDA levels found"):
        model_fit.amplifier_parameters(model_fit.read_amplifier(read_raw(path)))


# trim DAC

def trim_fit(tmp_path, **options):
    path = write_raw(tmp_path / "model_dda.raw", amplifier_columns(**options))
    record = read_raw(path)
    zero = model_fit.read_amplifier(record).out[0]
    return model_fit.trim_parameters(model_fit.read_trim(record), zero)


@pytest.mark.parametrize("step", [4.1e-3, 2.05e-3])
def test_trim_step_from_plus_and_minus_32(tmp_path, step):
    assert trim_fit(tmp_path, step=step)["trim_step_v"] == pytest.approx(step, rel=1e-6)


def test_trim_tail_leaves_the_amplifier_fit_alone(tmp_path):
    parameters, _, worst = amplifier_fit(tmp_path, step=6e-3)
    assert parameters["dda_offset_v"] == pytest.approx(1.4e-3, abs=1e-6)
    assert parameters["dda_gain"] == pytest.approx(3.7, rel=1e-5)
    assert worst < 1e-6


def test_trim_whose_sign_raises_the_wrong_way_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"\+32 does not raise OUT"):
        trim_fit(tmp_path, trim_sign=-1)


def test_trim_held_minus_first_fails(tmp_path):
    with pytest.raises(MeasureError, match="held before"):
        trim_fit(tmp_path, minus_first=True)


def test_trim_still_moving_fails(tmp_path):
    with pytest.raises(MeasureError, match="still moves"):
        trim_fit(tmp_path, drift=0.2e-3)


def test_trim_hold_too_short_fails(tmp_path):
    with pytest.raises(MeasureError, match="rising edges"):
        trim_fit(tmp_path, holds=(24, 3))


def test_dda_record_without_trim_fails(tmp_path):
    columns = amplifier_columns()
    del columns["v(trim5)"]
    path = write_raw(tmp_path / "model_dda.raw", columns)
    with pytest.raises(MeasureError, match=r"no vector v\(trim5\)"):
        model_fit.read_trim(read_raw(path))
    with pytest.raises(MeasureError, match=r"no vector v\(trim5\)"):
        model_fit.read_amplifier(read_raw(path))


def test_dda_record_without_trim_tail_fails(tmp_path):
    columns = amplifier_columns()
    keep = columns["time"] <= 462e-9
    path = write_raw(tmp_path / "model_dda.raw", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(MeasureError, match=r"\+32 hold has 0"):
        model_fit.read_trim(read_raw(path))


# flash

def flash_text(taps=None, offsets=None):
    taps = 0.9 + 0.592 * THRESHOLDS_MW if taps is None else taps
    offsets = [-2.5e-3, 2.5e-3, 1.5e-3, 1.5e-3, -1.5e-3, 1.5e-3, 1.5e-3, 0.5e-3] if offsets is None else offsets
    lines = ["Circuit: Witlev flash taps", "Doing analysis at TEMP = 27.000000"]
    lines += [f"tap{i + 1}_v = {value:.6e}" for i, value in enumerate(taps)]
    lines += [f"offset{i}_v = {value:.6e}" for i, value in enumerate(offsets)]
    return "\n".join(lines) + "\n"


def test_flash_figures_are_read():
    values = model_fit.read_flash(flash_text())
    assert values["tap1_v"] == pytest.approx(0.9592, abs=1e-6)
    assert values["tap7_v"] == pytest.approx(0.9 + 0.592 * 0.70795, abs=1e-6)
    assert values["offset0_v"] == pytest.approx(-2.5e-3)
    assert values["offset1_v"] == pytest.approx(2.5e-3)
    assert values["offset4_v"] == pytest.approx(-1.5e-3)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("offset3_v = ", "offset3_v = x"),
    lambda text: text.replace("tap5_v", "tap5"),
    lambda text: text.replace("offset7_v = 5.000000e-04", "offset7_v = nan"),
    lambda text: text.replace("offset0_v = ", "offset8_v = "),
    lambda text: text.replace("offset0_v = -2.500000e-03", "offset0_v = -2.5e-03.1"),
    lambda text: "",
])
def test_garbled_or_missing_flash_figures_fail(garble):
    with pytest.raises(MeasureError):
        model_fit.read_flash(garble(flash_text()))


def test_taps_out_of_order_fail():
    taps = 0.9 + 0.592 * THRESHOLDS_MW
    taps[[2, 3]] = taps[[3, 2]]
    with pytest.raises(MeasureError, match="taps do not rise"):
        model_fit.read_flash(flash_text(taps=taps))


# the composed path

def composed(**changes):
    parameters = {"vrefl": 0.9, "det_zero_v": 0.0, "det_slope_v_mw": 0.16, "det_curve_per_mw": 0.0,
                  "dda_offset_v": 0.0, "dda_gain": 3.7, "dda_curve_per_v": 0.0, "knee_v": 1.63, "limit_v": 1.63,
                  "tau1_ns": 2.0, "tau2_ns": 0.5, "trim_step_v": 4e-3, "offset0_v": 0.0}
    for i in range(COMPARATORS):
        parameters[f"tap{i + 1}_v"] = 0.9 + 0.592 * THRESHOLDS_MW[i]
        parameters[f"offset{i + 1}_v"] = 0.0
    parameters.update(changes)
    return parameters


def test_composed_path_with_known_blocks():
    parameters = composed(det_zero_v=1e-3, det_curve_per_mw=-0.1, dda_offset_v=2e-3, dda_curve_per_v=0.5)
    difference = 1e-3 + 0.16 * 0.5 * (1 - 0.1 * 0.5)
    expected = 0.9 + 2e-3 + 3.7 * difference * (1 + 0.5 * difference)
    assert model_fit.path_out(parameters, 0.5) == pytest.approx(expected, rel=1e-12)
    assert model_fit.path_out(parameters, 1.585) == pytest.approx(1.63)


def test_composed_path_bends_above_its_knee():
    parameters = composed(knee_v=1.2, limit_v=1.4)
    power = 0.4 / 0.592
    assert model_fit.path_out(parameters, power) == pytest.approx(1.2 + 0.2 * np.tanh(0.5), rel=1e-12)
    assert model_fit.path_out(parameters, 0.2) == pytest.approx(0.9 + 0.592 * 0.2, rel=1e-12)


@pytest.mark.parametrize("changes, message", [
    ({"limit_v": 1.30}, "limit"),
    ({"dda_offset_v": 0.07}, "above tap 1"),
    ({"det_curve_per_mw": -0.9}, "not monotonic|does not reach"),
    ({"offset0_v": 0.26}, "beyond the trim"),
    ({"dda_offset_v": -0.26}, "beyond the trim"),
])
def test_blocks_that_do_not_join_fail(changes, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.check_composition(composed(**changes), 1.4)


def test_amplifier_fit_that_stops_below_tap_7_fails():
    with pytest.raises(MeasureError, match="fitted range"):
        model_fit.check_composition(composed(), 1.30)


# crossings and agreement

@pytest.mark.parametrize("worst", [1, 5])
def test_agreement_picks_the_worst_in_both_orders(worst):
    transistor = np.log10(THRESHOLDS_MW) * 10
    model = transistor.copy()
    model[1] += 0.3 if worst == 1 else -0.2
    model[5] -= 0.2 if worst == 1 else 0.3
    assert model_fit.agreement(model, transistor) == (pytest.approx(0.3), worst)
    assert model_fit.agreement(transistor, model) == (pytest.approx(0.3), worst)


def test_agreement_needs_seven_crossings():
    with pytest.raises(MeasureError):
        model_fit.agreement([1.0] * 6, [1.0] * 6)
    with pytest.raises(MeasureError):
        model_fit.agreement([np.nan] * 7, [1.0] * 7)


def edge_lines(crossings_dbm):
    lines = []
    for edge in range(1, 108):
        time = 10.075 + 25 * (edge - 1)
        power = -14 + 16 * min(max((time - 160.075) / (99 * 25), 0), 1)
        bits = "".join("1" if power > crossings_dbm[i] else "0" for i in reversed(range(COMPARATORS)))
        lines.append(f"edge {edge} {time:.4f} {power:.6f} {bits} 1.0")
    return "\n".join(lines) + "\n"


def test_model_edges_give_crossings_between_clocks():
    targets = np.array([-10.0, -7.0, -5.2, -3.9, -3.0, -2.2, -1.5])
    clocks = model_fit.read_model_edges(edge_lines(targets))
    assert len(clocks.number) == 100
    crossings = model_fit.crossings_dbm(clocks)
    assert np.all(np.abs(crossings - targets) <= 0.08 + 1e-9)


@pytest.mark.parametrize("text", ["edge 9 1.0 -14 00x0000 1.0\n", "edge 9 1.0 -14 0000000\n", "nothing\n", ""])
def test_garbled_or_missing_model_edges_fail(text):
    with pytest.raises(MeasureError):
        model_fit.read_model_edges(text)


def test_comparator_that_never_fires_fails():
    clocks = model_fit.read_model_edges(edge_lines([-10, -7, -5, -4, -3, -2, 5.0]))
    with pytest.raises(MeasureError, match="T7 never goes high"):
        model_fit.crossings_dbm(clocks)


# files and the command

def test_missing_step_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        model_fit.time_constants(read_raw(tmp_path / "model_step.raw"))


def test_missing_detector_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        model_fit.read_detector(read_raw(tmp_path / "model_detector.raw"))


def test_parameter_file_needs_every_name():
    with pytest.raises(MeasureError, match="tau2_ns"):
        model_fit.format_parameters({"tau1_ns": 1.0}, ["test"])
    parameters = composed()
    del parameters["offset0_v"]
    with pytest.raises(MeasureError, match="offset0_v"):
        model_fit.format_parameters(parameters, ["test"])


def test_parameter_file_holds_the_trim_and_comparator_0():
    text = model_fit.format_parameters(composed(trim_step_v=4.114e-3, offset0_v=2.5e-3), ["test"])
    assert "\ntrim_step_v 0.004114\n" in text
    assert "\noffset0_v 0.0025\n" in text


def test_command_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "measure", "model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not set" in result.stderr


# the model itself in Icarus

def model_parameters(drop=None):
    parameters = composed(offset3_v=0.010)
    text = model_fit.format_parameters(parameters, ["test parameters"])
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop + " "))
    return text


def run_model(tmp_path, text):
    (tmp_path / "test.params").write_text(text)
    program = tmp_path / "model_ramp.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl/witlev_model.sv"),
                    str(ROOT / "benches/model_ramp.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(program), "+params=test.params"], cwd=tmp_path,
                          capture_output=True, text=True)


def test_model_crosses_at_its_taps(tmp_path):
    result = run_model(tmp_path, model_parameters())
    assert result.returncode == 0, result.stdout + result.stderr
    crossings = model_fit.crossings_dbm(model_fit.read_model_edges(result.stdout))
    # detector 0.16 V/mW into a gain of 3.7 makes the taps' 0.592 V/mW
    expected = 10 * np.log10(THRESHOLDS_MW)
    expected[2] = 10 * np.log10(THRESHOLDS_MW[2] + 0.010 / 0.592)
    # a crossing is read midway between clocks 0.16 dB apart, and the poles lag by 2.5 ns
    assert np.all(np.abs(crossings - expected) <= 0.08 + 0.02)


def test_model_stops_on_a_missing_parameter(tmp_path):
    result = run_model(tmp_path, model_parameters(drop="tap4_v"))
    assert result.returncode != 0
    assert "tap4_v" in result.stdout + result.stderr


@pytest.mark.parametrize("name", ["det_slope_v_mw", "dda_offset_v", "limit_v", "trim_step_v", "offset0_v"])
def test_model_stops_on_a_missing_block_parameter(tmp_path, name):
    result = run_model(tmp_path, model_parameters(drop=name))
    assert result.returncode != 0
    assert name in result.stdout + result.stderr


def test_model_stops_on_an_unknown_parameter(tmp_path):
    result = run_model(tmp_path, model_parameters() + "slope_v_mw 0.592\n")
    assert result.returncode != 0
    assert "unknown parameter slope_v_mw" in result.stdout + result.stderr
