import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import calibration_runs  # noqa: E402


def write_samples(run, samples):
    for number, (untrimmed, code) in samples.items():
        folder = run / "spec" / "zero_cal" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"error_mv = 2.1\nuntrimmed_mv = {untrimmed}\ntrim_code = {code}\n")


@pytest.mark.parametrize("order", [(3, 12), (12, 3)])
def test_worst_sample_in_both_orders(tmp_path, order):
    worst, other = order
    write_samples(tmp_path, {worst: (71.5, -18), other: (40.0, 10), 7: (2.0, 0)})
    assert calibration_runs.worst_sample(tmp_path) == (worst, 71.5, -18)


def test_no_samples_fails(tmp_path):
    with pytest.raises(calibration_runs.RunError, match="no zero_cal samples"):
        calibration_runs.worst_sample(tmp_path)


def test_garbled_log_fails(tmp_path):
    write_samples(tmp_path, {1: (5.0, 1)})
    (tmp_path / "spec" / "zero_cal" / "tt_sample_1" / "run.log").write_text("untrimmed_mv = 5.0\ntrim_code = x\n")
    with pytest.raises(calibration_runs.RunError, match="no trim_code"):
        calibration_runs.worst_sample(tmp_path)


def test_sample_deck_sets_switch_and_seed(tmp_path):
    nominal = tmp_path / "tt"
    nominal.mkdir()
    (nominal / "run.sp").write_text("* run\n.param MC_MM_SWITCH=0\n.option seed=1 \nr1 a 0 1\n.end\n.param MC_MM_SWITCH=0\n")
    folder = calibration_runs.as_sample(nominal, 21, tmp_path / "sample")
    deck = (folder / "run.sp").read_text()
    assert ".option seed=21" in deck and "seed=1 " not in deck
    assert deck.count(".param MC_MM_SWITCH=1") == 2 and "MC_MM_SWITCH=0" not in deck


def test_deck_without_seed_fails(tmp_path):
    nominal = tmp_path / "tt"
    nominal.mkdir()
    (nominal / "run.sp").write_text("* run\n.param MC_MM_SWITCH=0\n.end\n")
    with pytest.raises(calibration_runs.RunError, match="no mismatch switch or seed"):
        calibration_runs.as_sample(nominal, 4, tmp_path / "sample")
