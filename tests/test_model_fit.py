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


# conversion

def levels(slope=0.6, curve=-0.05, zero=0.002, vrefl=0.9004, limit=1.68):
    power = np.r_[0, THRESHOLDS_MW, 1.585]
    out = vrefl + zero + slope * power * (1 + curve * power)
    out[-1] = limit
    taps = np.tile(0.9 + 0.0592 + 0.06 * np.arange(COMPARATORS), (power.size, 1))
    return model_fit.Levels(power=power, out=out, vrefl=np.full(power.size, vrefl), taps=taps)


def test_conversion_with_known_slope_and_curvature():
    slope, curve, error_db = model_fit.fit_conversion(THRESHOLDS_MW, 0.6 * THRESHOLDS_MW * (1 - 0.05 * THRESHOLDS_MW))
    assert slope == pytest.approx(0.6, rel=1e-6)
    assert curve == pytest.approx(-0.05, rel=1e-6)
    assert np.max(np.abs(error_db)) < 1e-6


def test_parameters_from_levels():
    parameters, worst_db = model_fit.conversion_parameters(levels())
    assert parameters["vrefl"] == pytest.approx(0.9004)
    assert parameters["zero_v"] == pytest.approx(0.002)
    assert parameters["slope_v_mw"] == pytest.approx(0.6)
    assert parameters["curve_per_mw"] == pytest.approx(-0.05)
    assert parameters["limit_v"] == pytest.approx(1.68)
    assert parameters["tap1_v"] == pytest.approx(0.9592)
    assert parameters["tap7_v"] == pytest.approx(1.3192)
    assert worst_db < 1e-6


def test_non_monotonic_conversion_fails():
    record = levels()
    record.out[4] = record.out[3] - 0.001
    with pytest.raises(MeasureError, match="not monotonic"):
        model_fit.conversion_parameters(record)


def test_conversion_that_bends_too_far_fails():
    record = levels()
    record.out[1] += 0.02
    with pytest.raises(MeasureError, match="misses a threshold"):
        model_fit.conversion_parameters(record)


def test_limit_below_tap_7_fails():
    with pytest.raises(MeasureError, match="tap 7"):
        model_fit.conversion_parameters(levels(limit=1.315))


def test_missing_level_fails():
    record = levels()
    short = model_fit.Levels(record.power[:-1], record.out[:-1], record.vrefl[:-1], record.taps[:-1])
    with pytest.raises(MeasureError, match="levels found"):
        model_fit.conversion_parameters(short)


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


def test_levels_record_without_taps_fails(tmp_path):
    columns = step_columns(5.0, 1.0)
    path = write_raw(tmp_path / "model_levels.raw", columns)
    with pytest.raises(MeasureError, match="no vector"):
        model_fit.read_levels(read_raw(path))


def test_parameter_file_needs_every_name():
    with pytest.raises(MeasureError, match="tau2_ns"):
        model_fit.format_parameters({"tau1_ns": 1.0}, ["test"])


def test_command_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "measure", "model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not set" in result.stderr


# the model itself in Icarus

def model_parameters(tau1_ns=2.0, tau2_ns=0.5, drop=None):
    taps = 0.9 + 0.592 * THRESHOLDS_MW
    parameters = {"vrefl": 0.9, "zero_v": 0.0, "slope_v_mw": 0.592, "curve_per_mw": 0.0,
                  "tau1_ns": tau1_ns, "tau2_ns": tau2_ns, "limit_v": 1.7}
    for i in range(COMPARATORS):
        parameters[f"tap{i + 1}_v"] = taps[i]
        parameters[f"offset{i + 1}_v"] = 0.0
    parameters["offset3_v"] = 0.010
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
    expected = 10 * np.log10(THRESHOLDS_MW)
    expected[2] = 10 * np.log10(THRESHOLDS_MW[2] + 0.010 / 0.592)
    # a crossing is read midway between clocks 0.16 dB apart, and the poles lag by 2.5 ns
    assert np.all(np.abs(crossings - expected) <= 0.08 + 0.02)


def test_model_stops_on_a_missing_parameter(tmp_path):
    result = run_model(tmp_path, model_parameters(drop="tap4_v"))
    assert result.returncode != 0
    assert "tap4_v" in result.stdout + result.stderr
