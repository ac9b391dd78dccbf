"""Command benches of the real-number model: block simulations, fit, Icarus run and transistor ramp."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .function import COMPARATORS, read_clocks
from .model_fit import (agreement, amplifier_parameters, check_composition, crossings_dbm,
                        detector_parameters, format_parameters, read_amplifier, read_detector,
                        read_flash, read_model_edges, read_trim, settling_time, time_constants,
                        trim_parameters)
from .rawfile import read_raw

DETECTOR_DECK = "benches/model_detector.sp"
AMPLIFIER_DECK = "benches/model_dda.sp"
FLASH_DECK = "benches/model_flash.sp"
STEP_DECK = "benches/model_step.sp"
RAMP_DECK = "benches/ramp.sp"
MODEL_SOURCES = ["rtl/witlev_model.sv", "benches/model_ramp.sv"]
MODE_BLOCK = "build/witlev_mode.vvp"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match:
        raise MeasureError(f"cannot read {text!r} as a number")
    scale = SUFFIXES.get(match.group(2)[:1], 1.0) if match.group(2) else 1.0
    return float(match.group(1)) * scale


class Bench:
    """Paths and corner that signoff hands to a command bench."""

    def __init__(self):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(" and ".join(missing) + " not set; this runs under signoff")
        self.root = Path.cwd()
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} not found")

    def compose(self, deck, parameters=None):
        """The deck with its includes written out, after signoff's header, netlist and any parameters."""
        path = self.root / deck
        if not path.is_file():
            raise MeasureError(f"{deck} not found")
        lines = path.read_text().splitlines()
        body = self._inline(lines[1:], set())
        settings = [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
        return "\n".join([lines[0], f".include {self.header}", f".include {self.netlist}"]
                         + settings + body) + "\n"

    def _inline(self, lines, seen):
        result = []
        for line in lines:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if not match:
                result.append(line.replace("$ROOT", str(self.root)))
                continue
            name = match.group(1).strip("\"'")
            path = self.root / name
            if not path.is_file():
                raise MeasureError(f"included file {name} not found")
            if path in seen:
                raise MeasureError(f"{name} includes itself")
            result.append(f"* {name}")
            result.extend(self._inline(path.read_text().splitlines(), seen | {path}))
        return result


class Simulation:
    """One ngspice run in its own folder, started at once.

    A run that writes a raw file holds one tran, and its record must reach
    the tran's stop time. A run without one prints its figures to its log.
    """

    def __init__(self, bench, deck, raw=None, parameters=None):
        self.name = Path(deck).stem
        self.folder = bench.folder / self.name
        self.folder.mkdir(parents=True, exist_ok=True)
        text = bench.compose(deck, parameters)
        self.stop = None
        self.raw = None
        if raw is not None:
            stops = re.findall(r"^\s*tran\s+\S+\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
            if len(stops) != 1:
                raise MeasureError(f"{deck} must hold one tran")
            self.stop = spice_number(stops[0])
            self.raw = self.folder / raw
            if self.raw.exists():
                self.raw.unlink()
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "run.sp").write_text(text)
        self.log_path = self.folder / "run.log"
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)

    def finish(self):
        """The record, or the log's text for a run without one."""
        code = self.process.wait()
        self.log.close()
        where = f"{self.name} (see {self.log_path})"
        if code != 0:
            raise MeasureError(f"ngspice exited with {code} in {where}")
        if self.raw is None:
            return self.log_path.read_text(errors="replace")
        record = read_raw(self.raw)
        if record.time[-1] < self.stop * (1 - 1e-6):
            raise MeasureError(f"{where} stopped at {record.time[-1] * 1e9:.2f} ns "
                               f"of {self.stop * 1e9:.2f} ns")
        return record

    def stop_now(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()


def finish_run(simulation):
    try:
        return simulation.finish()
    finally:
        simulation.stop_now()


def run_deck(bench, deck, raw=None, parameters=None):
    return finish_run(Simulation(bench, deck, raw, parameters))


def fit_parameters(bench, side_by_side):
    """Runs the block decks and the step, and fits every parameter of the model.

    The DDA's deck needs the detector's levels, so those two run in turn.
    With side_by_side the flash and the step run beside them.
    """
    started = []
    try:
        if side_by_side:
            flash_run = Simulation(bench, FLASH_DECK)
            started.append(flash_run)
        detector, drive, detector_misfit = detector_parameters(
            read_detector(run_deck(bench, DETECTOR_DECK, "model_detector.raw")))
        amplifier_record = run_deck(bench, AMPLIFIER_DECK, "model_dda.raw", drive)
        amplifier_levels = read_amplifier(amplifier_record)
        amplifier, amplifier_notes, amplifier_misfit = amplifier_parameters(amplifier_levels)
        trim_levels = read_trim(amplifier_record)
        trim = trim_parameters(trim_levels, float(amplifier_levels.out[0]))
        if side_by_side:
            step_run = Simulation(bench, STEP_DECK, "model_step.raw")
            started.append(step_run)
            flash = read_flash(finish_run(flash_run))
            step_record = finish_run(step_run)
        else:
            flash = read_flash(run_deck(bench, FLASH_DECK))
            step_record = run_deck(bench, STEP_DECK, "model_step.raw")
        tau1, tau2, misfit, move = time_constants(step_record)
    finally:
        for simulation in started:
            simulation.stop_now()

    parameters = {**detector, **amplifier, **trim, **flash, "tau1_ns": tau1 * 1e9, "tau2_ns": tau2 * 1e9}
    check_composition(parameters, amplifier_notes["dda_top_v"])
    notes = {"detector_fit_db": detector_misfit, "dda_fit_mv": 1e3 * amplifier_misfit,
             "dda_common_v": drive["common"], "dda_drive_mv": 1e3 * drive["drive"],
             "dda_top_v": amplifier_notes["dda_top_v"],
             "trim_plus32_mv": 1e3 * trim_levels.plus, "trim_minus32_mv": 1e3 * trim_levels.minus,
             "trim_drift_mv": 1e3 * trim_levels.drift,
             "step_misfit_pct": 100 * misfit, "step_move_mv": 1e3 * move}
    return parameters, notes


def write_parameters(bench, parameters):
    header = [
        f"Generated by python3 -m measure model at corner {bench.corner}; do not edit",
        f"from {DETECTOR_DECK}, {AMPLIFIER_DECK}, {FLASH_DECK} and {STEP_DECK}",
        "with the bench's header and netlist, nominal devices",
    ]
    path = bench.folder / "model.params"
    path.write_text(format_parameters(parameters, header))
    return path


def run_model(bench, parameters_path):
    folder = bench.folder / "model_ramp"
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model_ramp.vvp"
    sources = [str(bench.root / source) for source in MODEL_SOURCES]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + sources,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise MeasureError("iverilog failed: " + compile_run.stderr.strip())
    model_run = subprocess.run(["vvp", "-n", str(program), f"+params={parameters_path}"],
                               cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(model_run.stdout + model_run.stderr)
    if model_run.returncode != 0 or "FATAL" in model_run.stdout + model_run.stderr:
        raise MeasureError(f"model run failed (see {folder / 'run.log'})")
    return read_model_edges(model_run.stdout)


def show(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        print(f"{name} = {text}")
    sys.stdout.flush()


def model(arguments):
    bench = Bench()
    fit_only = arguments == ["--fit-only"]
    if arguments and not fit_only:
        raise MeasureError(f"unknown arguments {' '.join(arguments)}")

    ramp_run = None
    if not fit_only:
        if not (bench.root / MODE_BLOCK).is_file():
            raise MeasureError(f"{MODE_BLOCK} is missing; make builds it")
        ramp_run = Simulation(bench, RAMP_DECK, "ramp.raw")
    try:
        parameters, notes = fit_parameters(bench, side_by_side=ramp_run is None)
        path = write_parameters(bench, parameters)
        show({f"fit_{name}": parameters[name] for name in parameters})
        show(notes)
        if fit_only:
            return
        model_crossings = crossings_dbm(run_model(bench, path))
        transistor_crossings = crossings_dbm(read_clocks(ramp_run.finish()))
    finally:
        if ramp_run is not None:
            ramp_run.stop_now()

    worst, comparator = agreement(model_crossings, transistor_crossings)
    figures = {}
    for index in range(COMPARATORS):
        figures[f"model_cross{index + 1}_dbm"] = model_crossings[index]
        figures[f"transistor_cross{index + 1}_dbm"] = transistor_crossings[index]
    figures["worst_tap"] = comparator + 1
    figures["agreement_db"] = worst
    show(figures)


def model_step(arguments):
    if arguments:
        raise MeasureError(f"unknown arguments {' '.join(arguments)}")
    bench = Bench()
    tau1, tau2, misfit, move = time_constants(run_deck(bench, STEP_DECK, "model_step.raw"))
    show({"tau1_ns": tau1 * 1e9, "tau2_ns": tau2 * 1e9, "step_misfit_pct": 100 * misfit,
          "step_move_mv": 1e3 * move, "settle_ns": settling_time(tau1, tau2) * 1e9})


COMMANDS = {"model": model, "model_step": model_step}
