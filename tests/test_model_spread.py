import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_spread  # noqa: E402

PART = ROOT / "tests" / "cases" / "model_spread_part.params"


# statistics

def test_spread_with_known_answers():
    result = model_spread.spread([1.0, -3.0, 0.5, 2.0])
    assert result.count == 4
    assert result.mean == pytest.approx(0.125)
    assert result.sigma == pytest.approx(np.sqrt((0.875 ** 2 + 3.125 ** 2 + 0.375 ** 2 + 1.875 ** 2) / 3))
    assert result.worst == -3.0
    assert result.beyond == 0
    assert result.outside == {2.5: pytest.approx(0.25), 1.0: pytest.approx(0.5)}


@pytest.mark.parametrize("errors, worst", [
    ([3.0, -2.0, 0.1], 3.0),
    ([0.1, -2.0, 3.0], 3.0),
    ([-3.0, 2.0, 0.1], -3.0),
    ([0.1, 2.0, -3.0], -3.0),
])
def test_worst_keeps_its_sign_in_either_order(errors, worst):
    result = model_spread.spread(errors)
    assert result.worst == worst
    assert result.worst_placed == worst


def test_parts_beyond_the_ramp_count_outside_and_stay_out_of_the_mean():
    result = model_spread.spread([0.1, -np.inf, 0.3, 0.2, np.inf])
    assert result.beyond == 2
    assert result.mean == pytest.approx(0.2)
    assert result.sigma == pytest.approx(0.1)
    assert result.worst == -np.inf
    assert result.worst_placed == pytest.approx(0.3)
    assert result.outside[2.5] == pytest.approx(0.4)
    assert "below the ramp" in "\n".join(model_spread.spread_lines("untrimmed", result))


@pytest.mark.parametrize("errors", [[], [0.1, np.nan, 0.2], [0.4, -np.inf]])
def test_spread_without_enough_crossings_fails(errors):
    with pytest.raises(model_spread.SpreadError):
        model_spread.spread(errors)


# sigmas of a sign-off run

def write_samples(run, bench, corner, name, values):
    for number, value in enumerate(values, 1):
        folder = run / "spec" / bench / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Circuit: {bench}\nother_mv = 1.0\n{name} = {value}\n")


def known_run(run):
    zero = 10.0 * np.r_[np.ones(6), -np.ones(6)]
    write_samples(run, "zero_cal", "tt", "signed_untrimmed_mv", zero)
    write_samples(run, "offset", "ss_cold", "offset_mid_mv", 3.0 * np.r_[np.ones(6), -np.ones(6)] + 1.0)
    write_samples(run, "conversion", "ss_hot", "conversion_db", 0.5 * np.r_[np.ones(6), -np.ones(6)] - 0.2)
    # a nominal run beside the samples is not one of them
    (run / "spec" / "zero_cal" / "tt").mkdir()
    (run / "spec" / "zero_cal" / "tt" / "run.log").write_text("signed_untrimmed_mv = 500\n")


def test_sigmas_from_a_run(tmp_path):
    known_run(tmp_path)
    sigmas = model_spread.run_sigmas(tmp_path)
    factor = np.sqrt(12 / 11)
    assert sigmas.zero_v == pytest.approx(10e-3 * factor)
    assert sigmas.comparator_v == pytest.approx(3e-3 * factor)
    assert sigmas.conversion_db == pytest.approx(0.5 * factor)
    assert sigmas.carry_steps == 0.2


def test_run_without_samples_fails(tmp_path):
    with pytest.raises(model_spread.SpreadError, match="no zero_cal samples"):
        model_spread.run_sigmas(tmp_path)


def test_run_with_few_samples_fails(tmp_path):
    write_samples(tmp_path, "zero_cal", "tt", "signed_untrimmed_mv", [1.0, 2.0, 3.0])
    with pytest.raises(model_spread.SpreadError, match="10 or more"):
        model_spread.sample_values(tmp_path, "zero_cal", "tt", "signed_untrimmed_mv")


@pytest.mark.parametrize("text, message", [
    ("signed_untrimmed_mv = x\n", "not a number"),
    ("untrimmed_mv = 4.0\n", "no signed_untrimmed_mv"),
    ("signed_untrimmed_mv = nan\n", "not finite"),
])
def test_garbled_sample_fails(tmp_path, text, message):
    write_samples(tmp_path, "zero_cal", "tt", "signed_untrimmed_mv", np.arange(12.0))
    (tmp_path / "spec" / "zero_cal" / "tt_sample_5" / "run.log").write_text(text)
    with pytest.raises(model_spread.SpreadError, match=message):
        model_spread.sample_values(tmp_path, "zero_cal", "tt", "signed_untrimmed_mv")


# parts

def test_unit_mismatch_gives_the_carry_its_sigma():
    parts = model_spread.draw_parts(40000, 3, model_spread.Sigmas())
    weights = parts["weights"]
    carry = weights[:, 5] - weights[:, :5].sum(axis=1)
    assert np.mean(carry) == pytest.approx(1.0, abs=0.01)
    assert np.std(carry) == pytest.approx(0.2, rel=0.03)
    assert np.std(weights[:, 0]) == pytest.approx(0.2 / np.sqrt(63), rel=0.03)
    assert np.std(parts["zero_v"]) == pytest.approx(27e-3, rel=0.03)
    assert np.std(parts["comparator_v"]) == pytest.approx(3.1e-3, rel=0.03)
    assert np.std(parts["conversion_db"]) == pytest.approx(0.27, rel=0.03)


def test_draws_repeat_with_the_seed():
    first = model_spread.draw_parts(5, 1, model_spread.Sigmas())
    second = model_spread.draw_parts(5, 1, model_spread.Sigmas())
    assert np.array_equal(first["zero_v"], second["zero_v"])
    assert not np.array_equal(first["zero_v"], model_spread.draw_parts(5, 2, model_spread.Sigmas())["zero_v"])


def test_part_parameters_apply_each_mismatch():
    nominal = model_spread.read_parameters(PART)
    parts = {"zero_v": np.array([0.0, -5e-3]), "comparator_v": np.arange(16.0).reshape(2, 8) * 1e-3,
             "conversion_db": np.array([0.0, 1.0]), "weights": np.tile(2.0 ** np.arange(6), (2, 1)) + 0.25}
    part = model_spread.part_parameters(nominal, parts, 1)
    assert part["dda_offset_v"] == pytest.approx(0.0296 - 5e-3)
    assert part["dda_gain"] == pytest.approx(3.7 * 1.258925, rel=1e-6)
    assert part["offset0_v"] == pytest.approx(8e-3)
    assert part["offset7_v"] == pytest.approx(15e-3)
    assert part["trim_weight5"] == pytest.approx(32.25)
    assert part["tap1_v"] == nominal["tap1_v"]


def test_parameter_file_missing_or_short_fails(tmp_path):
    with pytest.raises(model_spread.SpreadError, match="not found"):
        model_spread.read_parameters(tmp_path / "tt.params")
    short = tmp_path / "short.params"
    short.write_text("\n".join(line for line in PART.read_text().splitlines() if "offset0_v" not in line))
    with pytest.raises(model_spread.SpreadError, match="lacks offset0_v"):
        model_spread.read_parameters(short)
    garbled = tmp_path / "garbled.params"
    garbled.write_text(PART.read_text().replace("trim_step_v 0.004", "trim_step_v 4 mV"))
    with pytest.raises(model_spread.SpreadError, match="does not read"):
        model_spread.read_parameters(garbled)


# one part's output

PART_TEXT = """calibration sign 1 magnitude 7 fault 0
crossing calibrated found -10.1200 -10.1000
crossing untrimmed found -13.0200 -13.0000
"""


def test_part_output_is_read():
    result = model_spread.read_part(PART_TEXT)
    assert result.calibrated_db == pytest.approx(-0.11)
    assert result.untrimmed_db == pytest.approx(-3.01)
    assert result.code == -7
    assert not result.fault


def test_part_beyond_the_ramp_reads_infinite():
    text = PART_TEXT.replace("crossing untrimmed found -13.0200 -13.0000", "crossing untrimmed below_start -30.0000 0")
    assert model_spread.read_part(text).untrimmed_db == -np.inf


@pytest.mark.parametrize("text", [
    PART_TEXT.replace("crossing untrimmed found -13.0200 -13.0000\n", ""),
    PART_TEXT.replace("-13.0200", "-13.02x"),
    PART_TEXT.replace("-10.1200 -10.1000", "-10.1000 -10.1200"),
    PART_TEXT.replace("calibration sign 1 magnitude 7 fault 0\n", ""),
    PART_TEXT + "crossing calibrated found -10.1200 -10.1000\n",
    "",
])
def test_garbled_or_missing_part_output_fails(text):
    with pytest.raises(model_spread.SpreadError):
        model_spread.read_part(text)


def test_one_known_part_in_icarus(tmp_path):
    # untrimmed at -10 + 10 log10(0.5) dBm; the search leaves 29.6 - 7 x 4 = 1.6 mV
    program = model_spread.compile_bench(tmp_path)
    part = tmp_path / "part.params"
    shutil.copy(PART, part)
    result = model_spread.run_part(program, part)
    assert result.untrimmed_db == pytest.approx(10 * np.log10(0.5), abs=0.02)
    assert result.code == -7
    assert result.calibrated_db == pytest.approx(10 * np.log10(1 - 1.6 / 59.2), abs=0.02)


def test_part_that_stops_fails(tmp_path):
    program = model_spread.compile_bench(tmp_path)
    part = tmp_path / "part.params"
    part.write_text(PART.read_text().replace("offset0_v 0\n", ""))
    with pytest.raises(model_spread.SpreadError, match="failed"):
        model_spread.run_part(program, part)


def test_part_with_a_heavy_bit_2_in_icarus(tmp_path):
    # bit 2 at 8 steps clears on its trial, so bits 1 and 0 stay: 29.6 - 3 x 4 = 17.6 mV
    program = model_spread.compile_bench(tmp_path)
    part = tmp_path / "part.params"
    part.write_text(PART.read_text() + "trim_weight2 8\n")
    result = model_spread.run_part(program, part)
    assert result.code == -3
    assert result.calibrated_db == pytest.approx(10 * np.log10(1 - 17.6 / 59.2), abs=0.02)
