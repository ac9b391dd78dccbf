import numpy as np
import pytest

from measure import ramp
from measure.__main__ import main
from measure.function import THRESHOLDS_DBM, THRESHOLDS_MW
from measure.rawfile import read_raw
from test_rawfile import write_raw
from test_stepped import FIRST_EDGE, PERIOD, clocked_columns

CLOCKS = 103
STEP_DB = 0.16
# power at rising edge k, -14 dBm at clock 2
POWER_DBM = -14 + STEP_DB * (np.arange(1, CLOCKS + 1) - 2)


def on_midpoints(targets):
    """Crossings moved to the nearest midpoint between two clocks' powers."""
    index = np.round((np.asarray(targets) - POWER_DBM[0] - STEP_DB / 2) / STEP_DB)
    return POWER_DBM[0] + STEP_DB * index + STEP_DB / 2


def ramp_columns(crossings_dbm, env_scale=1.0, toggle=None):
    power = 10 ** (POWER_DBM / 10)
    out = 0.9 + 0.592 * power
    taps = 0.9 + 0.592 * 10 ** (np.asarray(crossings_dbm) / 10)
    therm = out[:, None] > taps
    codes = therm.sum(axis=1)
    modes = np.where(codes >= 6, 2, np.where(codes >= 3, 1, 0))
    modes[:3] = 2
    if toggle is not None:
        comparator, clocks = toggle
        therm[np.array(clocks) - 1, comparator] = False
    env = env_scale * np.sqrt(power / 10)
    return clocked_columns(env, out, codes, modes, therm=therm, taps=taps, hold=2,
                           continuous=True)


def measure(tmp_path, crossings_dbm, **options):
    path = write_raw(tmp_path / "ramp.raw", ramp_columns(crossings_dbm, **options))
    return ramp.measure(read_raw(path))


def expected_code_errors(crossings_dbm):
    power = 10 ** (POWER_DBM[1:] / 10)
    nominal = (power[:, None] > THRESHOLDS_MW).sum(axis=1)
    observed = (POWER_DBM[1:, None] > crossings_dbm).sum(axis=1)
    defined = np.all(np.abs(power[:, None] - THRESHOLDS_MW) > 0.01 * THRESHOLDS_MW, axis=1)
    return int(np.sum(defined & (nominal != observed)))


def test_known_crossings(tmp_path):
    crossings = on_midpoints(THRESHOLDS_DBM + [0.3, -0.5, 1.2, -2.0, 0.0, 0.7, -0.9])
    errors = crossings - THRESHOLDS_DBM
    figures, failures = measure(tmp_path, crossings)
    assert failures == []
    for i in range(7):
        assert figures[f"cross{i + 1}_dbm"] == pytest.approx(crossings[i], abs=0.05)
        assert figures[f"err{i + 1}_db"] == pytest.approx(errors[i], abs=0.05)
        assert np.sign(figures[f"err{i + 1}_db"]) == np.sign(errors[i])
        assert figures[f"t{i + 1}_toggles"] == 0
    assert figures["err4_db"] < -1.9
    assert figures["threshold_error_db"] == pytest.approx(abs(errors[3]), abs=0.05)
    assert figures["code_errors"] == expected_code_errors(crossings) > 0
    assert figures["misses"] == 0
    assert figures["misses_judged"] == CLOCKS - 1


def test_nominal_thresholds(tmp_path):
    figures, failures = measure(tmp_path, THRESHOLDS_DBM)
    assert failures == []
    assert figures["threshold_error_db"] <= STEP_DB / 2 + 1e-9
    assert figures["code_errors"] == 0
    assert figures["misses"] == 0
    assert sum(figures[f"t{i}_skipped"] for i in range(1, 8)) > 0


@pytest.mark.parametrize("worst", [1, 5])
def test_worst_crossing_in_both_orders(tmp_path, worst):
    offsets = np.array([0.2, -1.1, 0.3, 0.1, -0.2, 1.1, 0.0])
    offsets[worst] = 1.6 if worst == 5 else -1.6
    crossings = on_midpoints(THRESHOLDS_DBM + offsets)
    figures, _ = measure(tmp_path, crossings)
    assert figures["threshold_error_db"] == pytest.approx(abs(crossings[worst] - THRESHOLDS_DBM[worst]), abs=1e-6)
    assert figures["threshold_error_db"] > 1.5


def test_envelope_twice_as_large_moves_crossings_by_6_db(tmp_path):
    crossings = on_midpoints(THRESHOLDS_DBM)
    figures, _ = measure(tmp_path, crossings, env_scale=2.0)
    for i in range(7):
        assert figures[f"err{i + 1}_db"] == pytest.approx(crossings[i] - THRESHOLDS_DBM[i] + 6.0206, abs=0.01)


def test_toggles_after_first_rise(tmp_path):
    crossings = on_midpoints(THRESHOLDS_DBM)
    first = int(np.argmax(POWER_DBM > crossings[2])) + 1
    figures, _ = measure(tmp_path, crossings, toggle=(2, [first + 4, first + 5]))
    assert figures["t3_toggles"] == 2
    assert figures["t2_toggles"] == 0


def run_cli(tmp_path, crossings, capsys):
    write_raw(tmp_path / "ramp.raw", ramp_columns(crossings))
    status = main(["ramp", str(tmp_path / "ramp.raw")])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, figures, captured.err


def test_comparator_that_never_fires_fails(tmp_path, capsys):
    crossings = on_midpoints(THRESHOLDS_DBM)
    crossings[6] = 3.0
    status, figures, error = run_cli(tmp_path, crossings, capsys)
    assert status != 0
    assert "threshold_error_db" not in figures
    assert "cross7_dbm" not in figures
    assert "T7 never goes high" in error
    assert len(error.strip().splitlines()) == 1
    assert figures["misses"] == "0" and "cross6_dbm" in figures


def test_comparator_set_on_first_clock_fails(tmp_path, capsys):
    crossings = on_midpoints(THRESHOLDS_DBM)
    crossings[0] = -14.5
    status, figures, error = run_cli(tmp_path, crossings, capsys)
    assert status != 0
    assert "threshold_error_db" not in figures
    assert "T1 is already high on the first judged clock" in error
    assert "code_errors" in figures


def test_judging_from_a_time_leaves_a_calibration_out(tmp_path):
    # T1 set on clocks 4 to 6, as a trial bit of a calibration would set it
    crossings = on_midpoints(THRESHOLDS_DBM + [0.5, 0, 0, 0, 0, 0, 0])
    power = 10 ** (POWER_DBM / 10)
    out = 0.9 + 0.592 * power
    taps = 0.9 + 0.592 * 10 ** (np.asarray(crossings) / 10)
    therm = out[:, None] > taps
    therm[3:6, 0] = True
    codes = therm.sum(axis=1)
    modes = np.where(codes >= 6, 2, np.where(codes >= 3, 1, 0))
    modes[:3] = 2
    columns = clocked_columns(np.sqrt(power / 10), out, codes, modes, therm=therm, taps=taps,
                              hold=2, continuous=True)
    path = write_raw(tmp_path / "calibrated.raw", columns)
    whole = ramp.measure(read_raw(path))
    assert whole[0]["cross1_dbm"] < crossings[0] - 3

    # clock k rises at FIRST_EDGE + (k - 1) PERIOD; judging from clock 8 on
    start_ns = 1e9 * (FIRST_EDGE + 7 * PERIOD) - 1
    figures, failures = ramp.measure(read_raw(path), {"from_ns": start_ns})
    assert failures == []
    assert figures["cross1_dbm"] == pytest.approx(crossings[0], abs=0.05)
    assert figures["misses_judged"] == CLOCKS - 7


def test_judging_from_after_the_record_fails(tmp_path):
    path = write_raw(tmp_path / "ramp.raw", ramp_columns(on_midpoints(THRESHOLDS_DBM)))
    with pytest.raises(Exception, match="fewer than two judged clocks"):
        ramp.measure(read_raw(path), {"from_ns": 1e6})
