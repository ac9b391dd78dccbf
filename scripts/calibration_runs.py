#!/usr/bin/env python3
"""Zero-calibration runs on the mismatch sample with the largest untrimmed error.

    python3 scripts/calibration_runs.py ramp  [--run FOLDER] [--out FOLDER]
    python3 scripts/calibration_runs.py drift [--run FOLDER] [--out FOLDER]

FOLDER holds a sign-off run with the zero_cal samples at tt (by default
build/signoff/witlev). ramp runs ramp_cal.sp without and with the calibration
request and prints threshold 1's crossing; drift holds the code that the
calibration found at 27 C and reads the zero error at -20, 27 and 85 C. Both
run with nominal devices and on that sample. signoff draws sample k with
MC_MM_SWITCH = 1 and ngspice's seed k, so a sample's deck is the nominal deck
with those two settings changed.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/witlev.toml"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class RunError(Exception):
    pass


def figures(text, source):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    if not found:
        raise RunError(f"{source}: no figures")
    return found


def need(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{source}: no {', '.join(missing)}")
    return [values[name] for name in names]


def worst_sample(run):
    """Sample number, untrimmed error and calibrated code of the worst zero_cal sample at tt."""
    logs = sorted((run / "spec" / "zero_cal").glob("tt_sample_*/run.log"))
    if not logs:
        raise RunError(f"no zero_cal samples at tt in {run}")
    table = []
    for log in logs:
        untrimmed, code = need(figures(log.read_text(), str(log)), ["untrimmed_mv", "trim_code"], str(log))
        table.append((untrimmed, int(log.parent.name.rsplit("_", 1)[1]), int(code)))
    untrimmed, sample, code = max(table)
    return sample, untrimmed, code


def nominal_code(run):
    log = run / "spec" / "zero_cal" / "tt" / "run.log"
    if not log.is_file():
        raise RunError(f"no nominal zero_cal run at tt in {run}")
    return int(need(figures(log.read_text(), str(log)), ["trim_code"], str(log))[0])


def signoff_sim(bench, out, settings):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "--out", str(out), "-j", "2"]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode not in (0, 1):
        raise RunError(f"{' '.join(command)} failed:\n{result.stderr}")
    runs = sorted(path for path in (out / "spec" / bench).iterdir() if (path / "run.sp").is_file())
    if not runs:
        raise RunError(f"{bench}: signoff left no run in {out}")
    return runs


def as_sample(nominal, sample, folder):
    """A copy of a nominal run folder whose deck draws mismatch sample k."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # the deck, its netlists and the logic's image that signoff copied beside it
    for path in nominal.iterdir():
        if path.is_file() and path.suffix not in (".log", ".raw", ".cmd"):
            shutil.copy(path, folder / path.name)
    if not (folder / "run.sp").is_file():
        raise RunError(f"{nominal} holds no run.sp")
    deck = (folder / "run.sp").read_text()
    deck, switches = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", deck, flags=re.MULTILINE)
    deck, seeds = re.subn(r"^\.option seed=\d+\s*$", f".option seed={sample}", deck, flags=re.MULTILINE)
    if switches == 0 or seeds != 1:
        raise RunError(f"{nominal}/run.sp: no mismatch switch or seed line to set")
    (folder / "run.sp").write_text(deck)
    return folder


def ngspice(folder, spice_home):
    environment = dict(os.environ, HOME=str(spice_home))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RunError(f"ngspice failed in {folder}, see run.log")
    return (folder / "run.log").read_text()


def ramp_figures(folder):
    result = subprocess.run([sys.executable, "-m", "measure", "ramp", str(folder / "ramp.raw"), "--from-ns", "759"],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    values = figures(result.stdout, str(folder / "post.log"))
    return values, result.stderr.strip()


def ramp(run, out):
    sample, untrimmed, code = worst_sample(run)
    print(f"sample {sample}: untrimmed {untrimmed:.2f} mV, calibrated code {code}")
    nominal = signoff_sim("ramp_cal", out / "nominal", ["cal_request=0,1"])
    samples = [as_sample(path, sample, out / f"sample_{sample}" / path.name) for path in nominal]
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda folder: ngspice(folder, out / "nominal" / "spice"), samples))
    print("| Devices | CAL | T1 crossing (dBm) | threshold 1 error (dB) | largest threshold error, magnitude (dB) | misses |")
    print("|---|---|---|---|---|---|")
    for label, folders in (("nominal", nominal), (f"sample {sample}", samples)):
        for folder in folders:
            values, complaint = ramp_figures(folder)
            request = "raised" if folder.name.endswith("_1.0") else "low"
            cross, error, misses = need(values, ["cross1_dbm", "err1_db", "misses"], str(folder))
            worst = values.get("threshold_error_db")
            worst = f"{worst:.2f}" if worst is not None else f"not measured ({complaint})"
            print(f"| {label} | {request} | {cross:.2f} | {error:+.2f} | {worst} | {int(misses)} |")


def drift(run, out):
    sample, untrimmed, code = worst_sample(run)
    cases = [("nominal", nominal_code(run), None), (f"sample {sample}", code, sample)]
    print("| Devices | code held | OUT - VREFL at -20 C (mV) | at 27 C (mV) | at 85 C (mV) |")
    print("|---|---|---|---|---|")
    for label, held, draw in cases:
        settings = ["temp=-20,27,85", f"trim_sign={int(held < 0)}", f"trim_magnitude={abs(held)}"]
        folder = out / label.replace(" ", "_")
        runs = signoff_sim("zero", folder, settings)
        if draw is not None:
            runs = [as_sample(path, draw, folder / "sample" / path.name) for path in runs]
            with ThreadPoolExecutor(2) as pool:
                list(pool.map(lambda path: ngspice(path, folder / "spice"), runs))
        readings = {}
        for path in runs:
            temperature = float(re.search(r"temp_(-?[0-9.]+)", path.name).group(1))
            log = path / "run.log"
            readings[temperature] = need(figures(log.read_text(), str(log)), ["signed_error_mv"], str(log))[0]
        if sorted(readings) != [-20.0, 27.0, 85.0]:
            raise RunError(f"{label}: runs at {sorted(readings)} C, not -20, 27 and 85 C")
        print(f"| {label} | {held:+d} | {readings[-20.0]:+.2f} | {readings[27.0]:+.2f} | {readings[85.0]:+.2f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="calibration_runs.py")
    parser.add_argument("what", choices=["ramp", "drift"])
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "witlev")
    parser.add_argument("--out", type=Path, default=None)
    arguments = parser.parse_args(argv)
    out = (arguments.out or ROOT / "build" / "calibration" / arguments.what).resolve()
    try:
        (ramp if arguments.what == "ramp" else drift)(arguments.run.resolve(), out)
    except (RunError, OSError) as error:
        print(f"calibration_runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
