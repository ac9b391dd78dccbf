import subprocess

import numpy as np
import pytest

from measure import MeasureError, settle
from measure.rawfile import read_raw
from test_rawfile import write_raw

STEP_DT = 10e-12
CARRIER = 850e6
LN10 = np.log(10)
# step times and amplitudes: the first rise from zero and the 3 dB step are skipped
STEPS_NS = [50, 150, 250, 350, 450, 550]
AMPLITUDES = [0.1, 0.2, 0.1, 0.1 * np.sqrt(2), 0.2 * np.sqrt(2), 0.1 * np.sqrt(2)]


def settle_columns(taus_ns, ripples_mv=None, out_scale=1.0, glitch=None, end_ns=650):
    """Single-pole output after each envelope step; taus of the four judged steps."""
    time = np.arange(0, end_ns * 1e-9 + STEP_DT / 2, STEP_DT)
    step_times = np.array(STEPS_NS) * 1e-9
    env = np.interp(time, np.r_[0, np.repeat(step_times, 2) + np.tile([-1e-10, 1e-10], len(STEPS_NS))],
                    np.r_[0, 0, np.repeat(AMPLITUDES, 2)[:-1]])
    taus = np.array([5.0, taus_ns[0], taus_ns[1], 5.0, taus_ns[2], taus_ns[3]]) * 1e-9
    out = np.full(time.size, 0.9)
    level = 0.9
    for start, amplitude, tau in zip(step_times, AMPLITUDES, taus):
        target = 0.9 + 0.592 * 10 * amplitude ** 2
        after = time >= start
        out[after] = target + (level - target) * np.exp(-(time[after] - start) / tau)
        level = target
    if ripples_mv is not None:
        hold = np.searchsorted(step_times, time, side="right")
        amplitude = np.asarray(ripples_mv)[hold] * 1e-3
        out += amplitude * np.sin(2 * np.pi * CARRIER * time)
    if glitch is not None:
        out[(time > glitch[0]) & (time < glitch[1])] -= 0.1
    return {"time": time, "v(env)": env, "v(xcore.out)": 0.9 + out_scale * (out - 0.9)}


def settled_at(tau_ns):
    """90% point of a single pole seen through the one-period moving average."""
    x = 1e9 / CARRIER / (2 * tau_ns)
    return tau_ns * np.log(10 * np.sinh(x) / x)


def measure(tmp_path, *arguments, options=None, **keywords):
    path = write_raw(tmp_path / "settle.raw", settle_columns(*arguments, **keywords))
    figures, failures = settle.measure(read_raw(path), options)
    assert failures == []
    return figures


def test_single_pole_is_near_2p303_tau():
    assert settled_at(6) == pytest.approx(LN10 * 6, abs=0.02)


@pytest.mark.parametrize("taus, worst_up, worst_down", [
    ((4, 3, 6, 5), 6, 5),
    ((6, 5, 4, 3), 6, 5),
    ((4, 7, 3, 5), 4, 7),
    ((3, 5, 4, 7), 4, 7),
])
def test_single_pole_settles_at_2p303_tau(tmp_path, taus, worst_up, worst_down):
    figures = measure(tmp_path, taus)
    assert figures["settle_up_ns"] == pytest.approx(settled_at(worst_up), abs=0.01)
    assert figures["settle_down_ns"] == pytest.approx(settled_at(worst_down), abs=0.01)
    assert figures["settle_ns"] == pytest.approx(settled_at(max(taus)), abs=0.01)
    assert figures["steps_judged"] == 4
    assert figures["steps_skipped"] == 2
    assert figures["ripple_mv"] < 0.01


def test_carrier_ripple_is_smoothed_out(tmp_path):
    figures = measure(tmp_path, (4, 3, 6, 5), ripples_mv=[0, 20, 20, 20, 20, 20, 20])
    assert figures["settle_up_ns"] == pytest.approx(settled_at(6), abs=0.01)
    assert figures["settle_down_ns"] == pytest.approx(settled_at(5), abs=0.01)
    assert figures["ripple_mv"] == pytest.approx(20, abs=0.05)


def test_smoothing_over_half_the_period_leaves_ripple(tmp_path):
    columns = settle_columns((4, 3, 6, 5), ripples_mv=[0, 20, 20, 20, 20, 20, 20])
    record = read_raw(write_raw(tmp_path / "settle.raw", columns))
    figures, _ = settle.measure(record, {"carrier_hz": 2 * CARRIER})
    assert figures["settle_down_ns"] > settled_at(5) + 1


@pytest.mark.parametrize("ripples", [[0, 2, 5, 3, 1, 1, 1], [0, 1, 1, 3, 1, 2, 5]])
def test_worst_ripple_in_both_orders(tmp_path, ripples):
    figures = measure(tmp_path, (4, 3, 6, 5), ripples_mv=ripples)
    assert figures["ripple_mv"] == pytest.approx(5, abs=0.02)


def test_output_scale_shows_in_ripple_not_settling(tmp_path):
    figures = measure(tmp_path, (4, 3, 6, 5), ripples_mv=[0, 3, 3, 3, 3, 3, 3], out_scale=2.0)
    assert figures["ripple_mv"] == pytest.approx(6, abs=0.02)
    assert figures["settle_ns"] == pytest.approx(settled_at(6), abs=0.01)


def test_late_excursion_sets_the_settling_time(tmp_path):
    # 0.1 V off until 93.5 ns after the first falling step, then back
    figures = measure(tmp_path, (4, 3, 6, 5), glitch=(336e-9, 343.5e-9))
    assert 93.5 < figures["settle_down_ns"] < 94.2
    assert figures["settle_up_ns"] == pytest.approx(settled_at(6), abs=0.01)


def test_excursion_into_the_final_window_fails(tmp_path):
    # the final window of that step starts 94.4 ns after it
    columns = settle_columns((4, 3, 6, 5), glitch=(340e-9, 344.9e-9))
    with pytest.raises(MeasureError, match="still outside"):
        settle.measure(read_raw(write_raw(tmp_path / "settle.raw", columns)))


def test_no_falling_step_fails(tmp_path):
    columns = settle_columns((4, 3, 6, 5), end_ns=240)
    with pytest.raises(MeasureError, match="no judged falling step"):
        settle.measure(read_raw(write_raw(tmp_path / "settle.raw", columns)))


def test_missing_output_vector(tmp_path):
    columns = settle_columns((4, 3, 6, 5))
    del columns["v(xcore.out)"]
    with pytest.raises(MeasureError, match=r"v\(xcore.out\)"):
        settle.measure(read_raw(write_raw(tmp_path / "settle.raw", columns)))


def test_record_from_ngspice(tmp_path):
    # RC of 5 ns behind the bench's level source, steps of 6 dB at 100 and 200 ns
    levels = [0.9 + 5.92 * amplitude ** 2 for amplitude in (0.1, 0.2, 0.1)]
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "settle record\n"
        "Venv env 0 pwl(0 0.1 99.9n 0.1 100.1n 0.2 199.9n 0.2 200.1n 0.1)\n"
        f"Vlevel level 0 pwl(0 {levels[0]} 100n {levels[0]} 100.001n {levels[1]}"
        f" 200n {levels[1]} 200.001n {levels[2]})\n"
        ".subckt pole in\n"
        "R1 in out 1k\n"
        "C1 out 0 5p\n"
        ".ends\n"
        "Xcore level pole\n"
        ".ic v(xcore.out)=" f"{levels[0]}\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 20p 300n 0 20p uic\n"
        f"write {tmp_path}/settle.raw v(env) v(xcore.out)\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True)
    figures, _ = settle.measure(read_raw(tmp_path / "settle.raw"))
    assert figures["steps_judged"] == 2
    assert figures["settle_up_ns"] == pytest.approx(settled_at(5), abs=0.02)
    assert figures["settle_down_ns"] == pytest.approx(settled_at(5), abs=0.02)
