#!/usr/bin/env python3
"""Threshold 1 over mismatch, untrimmed and after the zero calibration, on the real-number model."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.model_fit import PARAMETERS  # noqa: E402

SOURCES = ["rtl/witlev_model.sv", "rtl/witlev_logic.sv", "rtl/witlev_mode.sv", "rtl/witlev_cal.sv",
           "benches/model_spread.sv"]
TOP = "witlev_model_spread"
THRESHOLD1_DBM = -10.0
BANDS_DB = (2.5, 1.0)
BITS = 6
LABELS = ("untrimmed", "calibrated")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
CROSSING = re.compile(r"^crossing (\w+) (found|below_start|above_stop) (\S+) (\S+)$", re.MULTILINE)
CALIBRATION = re.compile(r"^calibration sign ([01]) magnitude (\d+) fault ([01])$", re.MULTILINE)
PART_SECONDS = 60


class SpreadError(Exception):
    pass


# Sigmas of the last sign-off run, and the DAC's, which no run has measured
@dataclass
class Sigmas:
    zero_v: float = 27.0e-3        # OUT - VREFL at trim 0, 30 samples at tt
    comparator_v: float = 3.1e-3   # middle comparator's trip, 30 samples at ss_cold
    conversion_db: float = 0.27    # conversion, 30 samples at ss_hot
    carry_steps: float = 0.2       # the carry into bit 5, assumed
    source: str = "stated"


# samples of a sign-off run

def sample_values(run, bench, corner, name):
    """One figure from every mismatch sample of a bench at a corner of a sign-off run."""
    logs = sorted((run / "spec" / bench).glob(f"{corner}_sample_*/run.log"))
    if not logs:
        raise SpreadError(f"no {bench} samples at {corner} in {run}")
    values = []
    for log in logs:
        found = dict(FIGURE.findall(log.read_text(errors="replace")))
        if name not in found:
            raise SpreadError(f"{log}: no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise SpreadError(f"{log}: {name} = {found[name]} is not a number") from None
        if not np.isfinite(value):
            raise SpreadError(f"{log}: {name} is not finite")
        values.append(value)
    if len(values) < 10:
        raise SpreadError(f"{len(values)} {bench} samples at {corner} in {run}, 10 or more needed")
    return np.array(values)


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SpreadError("a sigma needs two or more finite values")
    return float(np.std(values, ddof=1))


def run_sigmas(run):
    return Sigmas(zero_v=1e-3 * sigma(sample_values(run, "zero_cal", "tt", "signed_untrimmed_mv")),
                  comparator_v=1e-3 * sigma(sample_values(run, "offset", "ss_cold", "offset_mid_mv")),
                  conversion_db=sigma(sample_values(run, "conversion", "ss_hot", "conversion_db")),
                  source=str(run))


# parts

def read_parameters(path):
    """The model's parameter file as a dictionary; every fitted name must be there."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path} not found (make model-params writes build/model/tt.params)")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise SpreadError(f"{path} line {number} does not read as a name and a number") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise SpreadError(f"{path} lacks " + " ".join(missing))
    return parameters


def unit_sigma(carry_steps):
    """Relative sigma of one DAC unit that gives the carry into bit 5 the sigma carry_steps.

    Bit 5 holds 32 units and bits 4 to 0 hold 31, each unit drawn alone, so
    the carry's error has the sigma of 63 units.
    """
    return carry_steps / np.sqrt(2 ** BITS - 1)


def draw_parts(count, seed, sigmas):
    """Mismatch of each part: zero offset, eight trip offsets, conversion and DAC bit weights."""
    if count < 1:
        raise SpreadError("no parts to draw")
    generator = np.random.default_rng(seed)
    units = 2.0 ** np.arange(BITS)
    return {
        "zero_v": generator.normal(0, sigmas.zero_v, count),
        "comparator_v": generator.normal(0, sigmas.comparator_v, (count, 8)),
        "conversion_db": generator.normal(0, sigmas.conversion_db, count),
        "weights": units + unit_sigma(sigmas.carry_steps) * np.sqrt(units)
        * generator.standard_normal((count, BITS)),
    }


def part_parameters(nominal, parts, index):
    """The nominal parameters with one part's mismatch applied."""
    part = dict(nominal)
    part["dda_offset_v"] = nominal["dda_offset_v"] + parts["zero_v"][index]
    part["dda_gain"] = nominal["dda_gain"] * 10 ** (parts["conversion_db"][index] / 10)
    for comparator in range(8):
        name = f"offset{comparator}_v"
        part[name] = nominal[name] + parts["comparator_v"][index, comparator]
    for bit in range(BITS):
        part[f"trim_weight{bit}"] = parts["weights"][index, bit]
    return part


def write_part(path, parameters, header):
    lines = [f"# {header}"] + [f"{name} {value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


# a part in Icarus

@dataclass
class Result:
    untrimmed_db: float   # threshold 1 against -10 dBm; -inf below the ramp, +inf above
    calibrated_db: float
    code: int             # calibrated trim, signed
    fault: bool


def crossing_error(kind, first, second):
    if kind == "below_start":
        return -np.inf
    if kind == "above_stop":
        return np.inf
    if not second > first:
        raise SpreadError(f"crossing bracket {first} to {second} dBm does not rise")
    return (first + second) / 2 - THRESHOLD1_DBM


def read_part(text):
    """The crossings and the calibrated code that one part printed."""
    found = {}
    for label, kind, first, second in CROSSING.findall(text):
        if label in found:
            raise SpreadError(f"two {label} crossings")
        try:
            found[label] = crossing_error(kind, float(first), float(second))
        except ValueError:
            raise SpreadError(f"{label} crossing does not parse: {first} {second}") from None
    missing = [label for label in LABELS if label not in found]
    if missing:
        raise SpreadError("no " + " and no ".join(missing) + " crossing")
    calibration = CALIBRATION.findall(text)
    if len(calibration) != 1:
        raise SpreadError(f"{len(calibration)} calibration lines, one expected")
    sign, magnitude, fault = calibration[0]
    code = -int(magnitude) if sign == "1" else int(magnitude)
    return Result(untrimmed_db=found["untrimmed"], calibrated_db=found["calibrated"], code=code,
                  fault=fault == "1")


def compile_bench(folder):
    program = folder / "model_spread.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(program)]
                            + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise SpreadError("iverilog failed: " + result.stderr.strip())
    return program


def run_part(program, path):
    try:
        result = subprocess.run(["vvp", "-n", str(program), f"+params={path}"], capture_output=True,
                                text=True, timeout=PART_SECONDS)
    except subprocess.TimeoutExpired:
        raise SpreadError(f"{path.name}: no end within {PART_SECONDS} s") from None
    text = result.stdout + result.stderr
    path.with_suffix(".log").write_text(text)
    if result.returncode != 0 or "FATAL" in text:
        raise SpreadError(f"{path.name} failed, see {path.with_suffix('.log')}")
    try:
        return read_part(result.stdout)
    except SpreadError as error:
        raise SpreadError(f"{path.name}: {error}") from None


# statistics

@dataclass
class Spread:
    count: int
    mean: float          # over the parts with a crossing on the ramp
    sigma: float
    worst: float         # largest in size, infinite for a part beyond the ramp
    worst_placed: float  # largest in size on the ramp
    beyond: int          # parts whose crossing lies beyond the ramp
    outside: dict        # band in dB: fraction of all parts outside it


def spread(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise SpreadError("no crossings to take a spread of")
    if np.any(np.isnan(errors)):
        raise SpreadError("a crossing is not a number")
    placed = errors[np.isfinite(errors)]
    if placed.size < 2:
        raise SpreadError(f"{placed.size} crossings on the ramp, two or more needed")
    worst = float(errors[np.argmax(np.abs(errors))])
    worst_placed = float(placed[np.argmax(np.abs(placed))])
    return Spread(count=int(errors.size), mean=float(np.mean(placed)), sigma=float(np.std(placed, ddof=1)),
                  worst=worst, worst_placed=worst_placed, beyond=int(errors.size - placed.size),
                  outside={band: float(np.mean(np.abs(errors) > band)) for band in BANDS_DB})


def spread_lines(label, result):
    worst = f"{result.worst:+.2f} dB" if np.isfinite(result.worst) else (
        "below the ramp" if result.worst < 0 else "above the ramp")
    lines = [f"{label}_parts = {result.count}",
             f"{label}_mean_db = {result.mean:+.3f}",
             f"{label}_sigma_db = {result.sigma:.3f}",
             f"{label}_worst = {worst}",
             f"{label}_worst_on_ramp_db = {result.worst_placed:+.2f}",
             f"{label}_beyond_ramp = {result.beyond}"]
    lines += [f"{label}_outside_{band:.1f}_db = {result.outside[band]:.3f}" for band in BANDS_DB]
    return lines


def plot(results, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges = np.arange(-6.0, 6.0 + 1e-9, 0.1)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for label, errors, colour in (("untrimmed", results["untrimmed"], "tab:red"),
                                  ("calibrated", results["calibrated"], "tab:blue")):
        clipped = np.clip(errors, edges[0] + 0.05, edges[-1] - 0.05)
        notes = [f"{count} {side} in the end bin" for count, side in
                 ((int(np.sum(errors < edges[0])), "below -6 dB"), (int(np.sum(errors > edges[-1])), "above +6 dB"))
                 if count]
        axes.hist(clipped, bins=edges, color=colour, alpha=0.6,
                  label=label + (f" ({', '.join(notes)})" if notes else ""))
    for band, style in zip(BANDS_DB, ("-", "--")):
        for sign in (-1, 1):
            axes.axvline(sign * band, color="0.4", linewidth=0.7, linestyle=style,
                         label=f"±{band:.1f} dB" if sign > 0 else None)
    axes.set_xlabel("threshold 1 crossing against -10 dBm (dB)")
    axes.set_ylabel("parts in 0.1 dB")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_spread.py")
    parser.add_argument("--params", type=Path, default=ROOT / "build" / "model" / "tt.params")
    parser.add_argument("--run", type=Path, default=None, help="sign-off run folder to take the sigmas from")
    parser.add_argument("--parts", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_spread")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "threshold1_spread.png")
    arguments = parser.parse_args(argv)
    try:
        nominal = read_parameters(arguments.params)
        sigmas = run_sigmas(arguments.run.resolve()) if arguments.run else Sigmas()
        print(f"sigmas ({sigmas.source}): zero {sigmas.zero_v * 1e3:.2f} mV, comparator "
              f"{sigmas.comparator_v * 1e3:.2f} mV, conversion {sigmas.conversion_db:.3f} dB, carry into "
              f"bit 5 {sigmas.carry_steps:.2f} step (assumed); trim step {nominal['trim_step_v'] * 1e3:.3f} mV")

        folder = arguments.out.resolve()
        parts_folder = folder / "parts"
        parts_folder.mkdir(parents=True, exist_ok=True)
        program = compile_bench(folder)
        parts = draw_parts(arguments.parts, arguments.seed, sigmas)
        paths = []
        for index in range(arguments.parts):
            path = parts_folder / f"part_{index + 1:04d}.params"
            write_part(path, part_parameters(nominal, parts, index),
                       f"part {index + 1} of seed {arguments.seed}, from {arguments.params}")
            paths.append(path)
        with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
            outcomes = list(pool.map(lambda path: run_part(program, path), paths))

        results = {"untrimmed": np.array([outcome.untrimmed_db for outcome in outcomes]),
                   "calibrated": np.array([outcome.calibrated_db for outcome in outcomes])}
        for label in LABELS:
            print("\n".join(spread_lines(label, spread(results[label]))))
        codes = np.array([outcome.code for outcome in outcomes])
        print(f"calibrated_codes = {codes.min():+d} to {codes.max():+d}")
        print(f"calibration_faults = {sum(outcome.fault for outcome in outcomes)}")
        plot(results, arguments.plot, f"Threshold 1 over {arguments.parts} model parts (seed {arguments.seed}, "
             f"{Path(arguments.params).name}), untrimmed and calibrated")
        print(f"plot = {arguments.plot}")
    except (SpreadError, OSError) as error:
        print(f"model_spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
