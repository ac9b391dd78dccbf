"""Parameters of the real-number model from block simulations, and its crossings."""

from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .clocking import crossings
from .function import COMPARATORS, power_mw
from .ramp import crossing
from .settle import CARRIER_HZ, find_steps

PARAMETERS = (["vrefl", "zero_v", "slope_v_mw", "curve_per_mw", "tau1_ns", "tau2_ns", "limit_v"]
              + [f"tap{i}_v" for i in range(1, COMPARATORS + 1)]
              + [f"offset{i}_v" for i in range(1, COMPARATORS + 1)])

READ_GAP = 0.1e-9             # levels are read this long before a rising edge
READ_LENGTH = 2 / CARRIER_HZ  # over two carrier periods
CONVERSION_LIMIT_DB = 0.5     # worst fit error at a threshold power
STEP_WINDOW = 95e-9           # fitted span after the step
STEP_GRID = 0.05e-9
STEP_RESIDUAL = 0.10          # rms misfit, of the step's size
TAU_RANGE = (0.05e-9, 200e-9)
RAMP_RESET_NS = 122.1         # reset release in ramp.sp


# levels

@dataclass
class Levels:
    power: np.ndarray   # mW, one a level, rising
    out: np.ndarray     # V
    vrefl: np.ndarray
    taps: np.ndarray    # level x comparator


def read_levels(record):
    """OUT, VREFL and the taps just before the last rising edge of each envelope level."""
    time = record.time
    env = record.vector("v(env)")
    supply = float(np.median(record.vector("v(vdd)")))
    rises, _ = crossings(time, record.vector("v(clk)"), supply)
    steps = find_steps(time, env)
    starts = [time[0]] + [step.time for step in steps]
    ends = [step.time for step in steps] + [time[-1]]

    names = ["v(env)", "v(xcore.out)", "v(vrefl)"] + [
        f"v(xcore.xflash.tap{i})" for i in range(1, COMPARATORS + 1)]
    columns = [record.vector(name) for name in names]
    reads = []
    for start, end in zip(starts, ends):
        edges = rises[(rises > start + READ_LENGTH + READ_GAP) & (rises < end)]
        if edges.size == 0:
            raise MeasureError(
                f"level from {start * 1e9:.1f} to {end * 1e9:.1f} ns has no rising clock edge")
        stop = edges[-1] - READ_GAP
        inside = (time >= stop - READ_LENGTH) & (time <= stop)
        if np.sum(inside) < 4:
            raise MeasureError(f"too few points before the edge at {edges[-1] * 1e9:.2f} ns")
        reads.append([float(np.mean(column[inside])) for column in columns])
    reads = np.array(reads)
    return Levels(power=power_mw(reads[:, 0]), out=reads[:, 1], vrefl=reads[:, 2], taps=reads[:, 3:])


def fit_conversion(power, out_above_zero):
    """Slope and curvature of out_above_zero = slope * P * (1 + curve * P), weighted for dB.

    Dividing by P makes it a straight line in P whose misfit is the relative
    error, which is what moves a crossing.
    """
    power = np.asarray(power, dtype=float)
    rise = np.asarray(out_above_zero, dtype=float)
    if power.size < 3 or np.any(power <= 0):
        raise MeasureError("the conversion needs three or more levels above zero power")
    slope, product = np.polynomial.polynomial.polyfit(power, rise / power, 1)
    if not slope > 0:
        raise MeasureError(f"conversion slope {slope * 1e3:.1f} mV/mW is not positive")
    curve = product / slope
    if np.any(1 + 2 * curve * power < 0):
        raise MeasureError(f"fitted conversion (curvature {curve:.3f}/mW) turns down inside the range")
    model = slope * power * (1 + curve * power)
    if np.any(rise <= 0):
        raise MeasureError("OUT at a threshold power is not above its zero-signal level")
    error_db = 10 * np.log10(model / rise)
    return slope, curve, error_db


def conversion_parameters(levels):
    """Every parameter but the time constants and offsets, from the levels of one run.

    The lowest level is zero power, the next seven are the threshold powers and
    the highest sets the output limit.
    """
    count = COMPARATORS + 2
    if levels.power.size != count:
        raise MeasureError(f"{levels.power.size} envelope levels found, {count} expected")
    if levels.power[0] > 1e-9:
        raise MeasureError(f"first level is {levels.power[0]:.3g} mW, not zero")
    if np.any(np.diff(levels.power) <= 0):
        raise MeasureError("envelope levels do not rise")
    if np.any(np.diff(levels.out) <= 0):
        worst = int(np.argmin(np.diff(levels.out)))
        raise MeasureError(f"conversion is not monotonic: OUT falls from {levels.out[worst]:.4f} V "
                           f"at {levels.power[worst]:.3f} mW to {levels.out[worst + 1]:.4f} V")
    vrefl = float(levels.vrefl[0])
    zero = float(levels.out[0] - vrefl)
    thresholds = slice(1, COMPARATORS + 1)
    slope, curve, error_db = fit_conversion(levels.power[thresholds], levels.out[thresholds] - vrefl - zero)
    worst = float(np.max(np.abs(error_db)))
    if worst > CONVERSION_LIMIT_DB:
        raise MeasureError(f"conversion fit misses a threshold power by {worst:.2f} dB")

    taps = np.array([levels.taps[comparator + 1, comparator] for comparator in range(COMPARATORS)])
    if np.any(np.diff(taps) <= 0):
        raise MeasureError("taps do not rise from tap 1 to tap 7")
    limit = float(levels.out[-1])
    if limit <= taps[-1]:
        raise MeasureError(f"highest OUT {limit:.3f} V does not reach tap 7 at {taps[-1]:.3f} V")

    parameters = {"vrefl": vrefl, "zero_v": zero, "slope_v_mw": float(slope),
                  "curve_per_mw": float(curve), "limit_v": limit}
    for comparator in range(COMPARATORS):
        parameters[f"tap{comparator + 1}_v"] = float(taps[comparator])
    return parameters, worst


# time constants

def two_pole_step(time, tau1, tau2):
    """Unit step response of two real poles, time from the step."""
    time = np.maximum(np.asarray(time, dtype=float), 0)
    if abs(tau1 - tau2) <= 1e-6 * max(tau1, tau2):
        tau = (tau1 + tau2) / 2
        return 1 - (1 + time / tau) * np.exp(-time / tau)
    return 1 - (tau1 * np.exp(-time / tau1) - tau2 * np.exp(-time / tau2)) / (tau1 - tau2)


def fit_two_poles(time, response):
    """Least-squares time constants, slower first, and the rms misfit."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)

    def misfit(tau1, tau2):
        return float(np.sqrt(np.mean((two_pole_step(time, tau1, tau2) - response) ** 2)))

    # coarse grid in the slower pole and the ratio, then finer grids around the best
    low, high = np.log(TAU_RANGE[0]), np.log(TAU_RANGE[1])
    centre = None
    span_tau, span_ratio = (high - low) / 2, np.log(1e3) / 2
    for _ in range(12):
        if centre is None:
            log_taus = np.linspace(low, high, 90)
            log_ratios = np.linspace(-np.log(1e3), 0, 40)
        else:
            log_taus = np.clip(np.linspace(centre[0] - span_tau, centre[0] + span_tau, 21), low, high)
            log_ratios = np.clip(np.linspace(centre[1] - span_ratio, centre[1] + span_ratio, 21),
                                 -np.log(1e3), 0)
            span_tau, span_ratio = span_tau / 3, span_ratio / 3
        best = None
        for log_tau in log_taus:
            for log_ratio in log_ratios:
                value = misfit(np.exp(log_tau), np.exp(log_tau + log_ratio))
                if best is None or value < best[0]:
                    best = (value, log_tau, log_ratio)
        if centre is None:
            span_tau, span_ratio = (log_taus[1] - log_taus[0]), (log_ratios[1] - log_ratios[0])
        centre = best[1:]
    tau1 = float(np.exp(centre[0]))
    tau2 = float(np.exp(centre[0] + centre[1]))
    for tau in (tau1, tau2):
        if not TAU_RANGE[0] * 1.01 < tau < TAU_RANGE[1] * 0.99:
            raise MeasureError(f"fitted time constant {tau * 1e9:.3g} ns lies at the end of the "
                               f"searched range")
    return tau1, tau2, best[0]


def step_response(record):
    """Time from the one 6 dB step and OUT's move there, as a fraction of the whole move."""
    time = record.time
    env = record.vector("v(env)")
    out = record.vector("v(xcore.out)")
    steps = find_steps(time, env)
    if len(steps) != 1:
        raise MeasureError(f"{len(steps)} envelope steps found, one expected")
    step = steps[0]
    size = step.power_db
    if size is None or not 5.5 <= abs(size) <= 6.5:
        raise MeasureError("the envelope step is not 6 dB")
    if time[-1] < step.time + STEP_WINDOW:
        raise MeasureError(f"record ends {(time[-1] - step.time) * 1e9:.1f} ns after the step, "
                           f"{STEP_WINDOW * 1e9:.0f} ns needed")

    period = 1 / CARRIER_HZ
    before = (time >= step.time - period / 2 - 5e-9) & (time <= step.time - period / 2)
    after = time >= step.time + STEP_WINDOW - 5e-9
    if np.sum(before) < 4 or np.sum(after) < 4:
        raise MeasureError("too few points to read OUT before and after the step")
    initial, final = float(np.mean(out[before])), float(np.mean(out[after]))
    move = final - initial
    if abs(move) < 1e-3 or np.sign(move) != np.sign(size):
        raise MeasureError(f"OUT moves {move * 1e3:.2f} mV for a {size:+.1f} dB step")
    grid = np.arange(0, STEP_WINDOW, STEP_GRID)
    response = (np.interp(step.time + grid, time, out) - initial) / move
    return grid, response, move


def time_constants(record):
    grid, response, move = step_response(record)
    tau1, tau2, misfit = fit_two_poles(grid, response)
    if misfit > STEP_RESIDUAL:
        raise MeasureError(f"two poles miss the step by {misfit * 100:.1f}% rms")
    return tau1, tau2, misfit, move


def settling_time(tau1, tau2, fraction=0.9):
    """Time for two real poles to reach fraction of a step."""
    if not (tau1 > 0 and tau2 > 0):
        raise MeasureError(f"time constants {tau1!r} and {tau2!r} are not both positive")
    low, high = 0.0, 50 * (tau1 + tau2)
    for _ in range(200):
        middle = (low + high) / 2
        if two_pole_step(middle, tau1, tau2) < fraction:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# parameter file

def format_parameters(parameters, header):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError("parameters missing: " + " ".join(missing))
    lines = [f"# {line}" for line in header]
    for name in PARAMETERS:
        value = parameters[name]
        if not np.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.9g}")
    return "\n".join(lines) + "\n"


# crossings

@dataclass
class ModelClocks:
    number: np.ndarray
    power: np.ndarray            # mW at the sampling edge
    power_previous: np.ndarray
    therm: np.ndarray            # clock x comparator


def read_model_edges(text):
    """Judged clocks of the model ramp: every rising edge after reset but the first and the last."""
    edges = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "edge":
            continue
        if len(fields) != 6 or len(fields[4]) != COMPARATORS or set(fields[4]) - {"0", "1"}:
            raise MeasureError(f"model ramp line does not parse: {line.strip()!r}")
        try:
            edges.append((int(fields[1]), float(fields[2]), float(fields[3]),
                          [fields[4][COMPARATORS - 1 - i] == "1" for i in range(COMPARATORS)]))
        except ValueError:
            raise MeasureError(f"model ramp line does not parse: {line.strip()!r}") from None
    after = [edge for edge in edges if edge[1] > RAMP_RESET_NS]
    if len(after) < 4:
        raise MeasureError(f"model ramp has {len(after)} rising edges after reset, four or more needed")
    times = np.array([edge[1] for edge in after])
    if np.any(np.diff(times) <= 0):
        raise MeasureError("model ramp edges are not in time order")
    power = power_mw_from_dbm([edge[2] for edge in after])
    therm = np.array([edge[3] for edge in after], dtype=bool)
    return ModelClocks(number=np.arange(2, len(after)), power=power[1:-1],
                       power_previous=power[:-2], therm=therm[1:-1])


def power_mw_from_dbm(values):
    return 10 ** (np.asarray(values, dtype=float) / 10)


def crossings_dbm(clocks):
    """Crossing power of every comparator, read as the ramp bench reads it."""
    result = []
    for comparator in range(COMPARATORS):
        value, failure = crossing(clocks, comparator)
        if failure:
            raise MeasureError(failure)
        result.append(value[0])
    return np.array(result)


def agreement(model, transistor):
    """Worst absolute difference of two sets of crossings, and its comparator (0 based)."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != (COMPARATORS,) or transistor.shape != (COMPARATORS,):
        raise MeasureError(f"{COMPARATORS} crossings are needed on each side")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise MeasureError("a crossing is not a number")
    difference = np.abs(model - transistor)
    worst = int(np.argmax(difference))
    return float(difference[worst]), worst

