"""Parameters of the real-number model from block simulations, and its crossings."""

import re
from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .clocking import crossings as clock_crossings
from .function import COMPARATORS, power_mw
from .ramp import crossing
from .settle import CARRIER_HZ, find_steps

PARAMETERS = (["vrefl", "det_zero_v", "det_slope_v_mw", "det_curve_per_mw",
               "dda_offset_v", "dda_gain", "dda_curve_per_v", "knee_v", "limit_v", "trim_step_v",
               "tau1_ns", "tau2_ns"]
              + [f"tap{i}_v" for i in range(1, COMPARATORS + 1)]
              + [f"offset{i}_v" for i in range(0, COMPARATORS + 1)])

DETECTOR_READ = 8 / CARRIER_HZ  # mean over whole carrier periods
READ_GAP = 0.1e-9               # reads end this long before a step or a rising edge
DETECTOR_LEVELS = 9             # powers above zero
DETECTOR_FIT_DB = 0.2           # worst misfit of the detector at its own powers
EDGE_READ = 2.4e-9              # DDA output read over this span before a rising edge
DDA_LEVELS = 9                  # zero, seven up to past tap 7 and the limit drive
KNEE_STEPS = 400                # knee positions tried between zero and the top level
DDA_JUMP = 2e-3                 # a change of INP - INN this large starts a new level
DDA_FIT_V = 2e-3                # worst misfit of the DDA's transfer
TRIM_CODE = 32                  # the tail holds +32, then -32
TRIM_FULL = 63                  # largest magnitude
TRIM_SETTLE_READS = 4           # reads over which a held trim must have settled
TRIM_DRIFT_V = 0.5e-3           # under 0.2% of the 64 steps between the two codes
TRIM_DRIVE_V = 1e-3             # INP - INN in the tail, against zero
STEP_WINDOW = 95e-9             # fitted span after the step
STEP_GRID = 0.05e-9
STEP_RESIDUAL = 0.10            # rms misfit, of the step's size
TAU_RANGE = (0.05e-9, 200e-9)
RAMP_RESET_NS = 122.1           # reset release in ramp.sp


# detector

@dataclass
class DetectorLevels:
    power: np.ndarray       # mW, zero first, rising
    difference: np.ndarray  # REP - DET, V
    replica: np.ndarray     # REP, V


def read_detector(record):
    """REP - DET and REP over the last whole carrier periods of each envelope level."""
    time = record.time
    env = record.vector("v(env)")
    replica = record.vector("v(rep)")
    difference = replica - record.vector("v(det)")
    steps = find_steps(time, env)
    ends = [step.time for step in steps] + [time[-1]]
    reads = []
    for end in ends:
        stop = end - READ_GAP
        inside = (time >= stop - DETECTOR_READ) & (time <= stop)
        if stop - DETECTOR_READ < time[0] or np.sum(inside) < 16:
            raise MeasureError(f"level ending at {end * 1e9:.1f} ns is too short to read")
        reads.append([float(np.mean(column[inside])) for column in (env, difference, replica)])
    reads = np.array(reads)
    return DetectorLevels(power=power_mw(reads[:, 0]), difference=reads[:, 1], replica=reads[:, 2])


def fit_conversion(power, rise):
    """Slope and curvature of rise = slope * P * (1 + curve * P), weighted for dB.

    Dividing by P makes it a straight line in P whose misfit is the relative
    error, which is what moves a crossing.
    """
    power = np.asarray(power, dtype=float)
    rise = np.asarray(rise, dtype=float)
    if power.size < 3 or np.any(power <= 0):
        raise MeasureError("the conversion needs three or more levels above zero power")
    if np.any(rise <= 0):
        raise MeasureError("REP - DET does not rise above its zero-signal level at every power")
    slope, product = np.polynomial.polynomial.polyfit(power, rise / power, 1)
    if not slope > 0:
        raise MeasureError(f"conversion slope {slope * 1e3:.1f} mV/mW is not positive")
    curve = product / slope
    if np.any(1 + 2 * curve * power < 0):
        raise MeasureError(f"fitted conversion (curvature {curve:.3f}/mW) turns down inside the range")
    error_db = 10 * np.log10(slope * power * (1 + curve * power) / rise)
    return float(slope), float(curve), error_db


def detector_parameters(levels):
    """Zero, slope and curvature of REP - DET, and the levels the DDA bench needs.

    The top level (+2 dBm) lies beyond the DDA's limit, so it sets the DDA's
    largest drive and stays out of the fit.
    """
    count = DETECTOR_LEVELS + 1
    if levels.power.size != count:
        raise MeasureError(f"{levels.power.size} detector levels found, {count} expected")
    if levels.power[0] > 1e-9:
        raise MeasureError(f"first detector level is {levels.power[0]:.3g} mW, not zero")
    if np.any(np.diff(levels.power) <= 0):
        raise MeasureError("detector levels do not rise")
    if np.any(np.diff(levels.difference) <= 0):
        worst = int(np.argmin(np.diff(levels.difference)))
        raise MeasureError(f"detector is not monotonic: REP - DET falls after {levels.power[worst]:.3f} mW")
    zero = float(levels.difference[0])
    fitted = slice(1, count - 1)
    slope, curve, error_db = fit_conversion(levels.power[fitted], levels.difference[fitted] - zero)
    worst = float(np.max(np.abs(error_db)))
    if worst > DETECTOR_FIT_DB:
        raise MeasureError(f"detector fit misses one of its powers by {worst:.3f} dB")
    parameters = {"det_zero_v": zero, "det_slope_v_mw": slope, "det_curve_per_mw": curve}
    drive = {"common": float(levels.replica[0]), "drive": float(levels.difference[-1])}
    return parameters, drive, worst


# difference amplifier

@dataclass
class AmplifierLevels:
    difference: np.ndarray  # INP - INN, V, rising
    out: np.ndarray         # OUT - VREFL, V
    vrefl: float


@dataclass
class EdgeReads:
    difference: np.ndarray  # INP - INN, V
    out: np.ndarray         # OUT, V
    vrefl: np.ndarray       # V
    trimmed: np.ndarray     # TRIM5 high: the tail
    lowered: np.ndarray     # TRIM6 high: the trim's sign lowers OUT


def read_edges(record):
    """INP - INN, OUT, VREFL and the trim's sign and bit 5 before every rising edge."""
    time = record.time
    supply = float(np.median(record.vector("v(vdd)")))
    rises, _ = clock_crossings(time, record.vector("v(clk)"), supply)
    columns = [record.vector("v(inp)") - record.vector("v(inn)"), record.vector("v(out)"),
               record.vector("v(vrefl)"), record.vector("v(trim5)"), record.vector("v(trim6)")]
    reads = []
    for edge in rises:
        inside = (time >= edge - READ_GAP - EDGE_READ) & (time <= edge - READ_GAP)
        if np.sum(inside) < 3:
            raise MeasureError(f"too few points before the edge at {edge * 1e9:.2f} ns")
        reads.append([float(np.mean(column[inside])) for column in columns])
    if len(reads) < 2:
        raise MeasureError(f"{len(reads)} rising clock edges in the DDA record")
    reads = np.array(reads)
    return EdgeReads(difference=reads[:, 0], out=reads[:, 1], vrefl=reads[:, 2],
                     trimmed=reads[:, 3] > supply / 2, lowered=reads[:, 4] > supply / 2)


def read_amplifier(record):
    """INP - INN and OUT - VREFL before the last rising edge of each held drive, at trim 0."""
    edges = read_edges(record)
    if np.any(edges.lowered & ~edges.trimmed):
        raise MeasureError("TRIM6 is high while TRIM5 is low in the DDA record")
    if edges.trimmed[0] or np.any(edges.trimmed[:-1] & ~edges.trimmed[1:]):
        raise MeasureError("the trim tail of the DDA record does not follow every drive level")
    untrimmed = ~edges.trimmed
    reads = np.column_stack([edges.difference, edges.out, edges.vrefl])[untrimmed]
    if len(reads) < 2:
        raise MeasureError(f"{len(reads)} rising clock edges at trim 0 in the DDA record")

    # a level is a run of reads at one drive; its last read is the settled one
    last = np.r_[np.abs(np.diff(reads[:, 0])) > DDA_JUMP, True]
    first = np.r_[True, last[:-1]]
    if np.any(first & last):
        index = int(np.nonzero(first & last)[0][0])
        raise MeasureError(f"the drive near {reads[index, 0] * 1e3:.1f} mV is held for one clock only")
    settled = reads[last]
    return AmplifierLevels(difference=settled[:, 0], out=settled[:, 1] - settled[:, 2],
                           vrefl=float(settled[0, 2]))


def soft_limit(out, knee, limit):
    """OUT as the output stage runs out of headroom: unchanged up to the knee,
    then bending into the limit with a continuous slope; hard with no knee."""
    out = np.asarray(out, dtype=float)
    if knee >= limit:
        return np.minimum(out, limit)
    width = limit - knee
    return np.where(out <= knee, out, knee + width * np.tanh((out - knee) / width))


def unlimited(out, knee, limit):
    """The inverse of soft_limit below the limit."""
    out = np.array(out, dtype=float)
    if knee >= limit:
        return out
    width = limit - knee
    above = out > knee
    out[above] = knee + width * np.arctanh((out[above] - knee) / width)
    return out


def fit_amplifier(difference, out, limit):
    """Offset, gain, curvature and knee of out = soft_limit(offset + gain d (1 + curve d)).

    For each knee tried, the levels are carried back through the soft limit and
    the rest is a linear least-squares fit. A hard limit is tried first, and a
    knee is kept only where it leaves less rms misfit.
    """
    best = None
    top = np.max(out)
    for knee in np.r_[limit, np.linspace(0, top, KNEE_STEPS + 1)[1:]]:
        # a level this deep in the bend has no finite way back
        if knee < limit and top >= knee + 0.999 * (limit - knee):
            continue
        offset, gain, square = np.polynomial.polynomial.polyfit(difference, unlimited(out, knee, limit), 2)
        model = soft_limit(offset + gain * difference + square * difference ** 2, knee, limit)
        misfit = model - out
        rms = float(np.sqrt(np.mean(misfit ** 2)))
        if best is None or rms < best[0] - 1e-7:
            best = (rms, knee, offset, gain, square, float(np.max(np.abs(misfit))))
    _, knee, offset, gain, square, worst = best
    return float(offset), float(gain), float(square / gain), float(knee), worst


def amplifier_parameters(levels):
    """Offset, gain, curvature, knee and limit of OUT - VREFL against INP - INN.

    The top level is the detector's drive at +2 dBm, where OUT sits at its limit.
    """
    if levels.difference.size != DDA_LEVELS:
        raise MeasureError(f"{levels.difference.size} DDA levels found, {DDA_LEVELS} expected")
    if abs(levels.difference[0]) > 1e-3:
        raise MeasureError(f"first DDA level has {levels.difference[0] * 1e3:.2f} mV of drive, not zero")
    if np.any(np.diff(levels.difference) <= 0):
        raise MeasureError("DDA drive levels do not rise")
    if np.any(np.diff(levels.out) <= 0):
        worst = int(np.argmax(np.diff(levels.out) <= 0))
        raise MeasureError(f"DDA is not monotonic: OUT falls after {levels.difference[worst] * 1e3:.1f} mV")
    fitted = slice(0, DDA_LEVELS - 1)
    limit = float(levels.out[-1])
    offset, gain, curve, knee, worst = fit_amplifier(levels.difference[fitted], levels.out[fitted], limit)
    if not gain > 0:
        raise MeasureError(f"DDA gain {gain:.3f} is not positive")
    if worst > DDA_FIT_V:
        raise MeasureError(f"DDA fit misses one of its levels by {worst * 1e3:.2f} mV")
    parameters = {"vrefl": levels.vrefl, "dda_offset_v": offset, "dda_gain": gain,
                  "dda_curve_per_v": curve, "knee_v": levels.vrefl + knee,
                  "limit_v": levels.vrefl + limit}
    notes = {"dda_top_v": float(levels.vrefl + levels.out[fitted][-1])}
    return parameters, notes, worst


# trim DAC

@dataclass
class TrimLevels:
    plus: float   # OUT - VREFL at +32, V
    minus: float  # at -32
    drift: float  # largest move over the last reads of either code, V


def read_trim(record):
    """OUT - VREFL on the last edge of the +32 hold and of the -32 hold, drive at zero."""
    edges = read_edges(record)
    out = edges.out - edges.vrefl
    holds = {}
    for name, sign in (("plus", False), ("minus", True)):
        chosen = np.nonzero(edges.trimmed & (edges.lowered == sign))[0]
        if chosen.size < TRIM_SETTLE_READS + 1:
            raise MeasureError(f"the {'-' if sign else '+'}{TRIM_CODE} hold has {chosen.size} "
                               f"rising edges, {TRIM_SETTLE_READS + 1} or more needed")
        if np.any(np.diff(chosen) != 1):
            raise MeasureError(f"the {'-' if sign else '+'}{TRIM_CODE} hold is not one stretch")
        last = chosen[-TRIM_SETTLE_READS - 1:]
        if np.any(np.abs(edges.difference[last]) > TRIM_DRIVE_V):
            raise MeasureError(f"INP - INN is not back at zero during the {'-' if sign else '+'}"
                               f"{TRIM_CODE} hold")
        holds[name] = (float(out[last[-1]]), float(np.ptp(out[last])), int(chosen[0]))
    if holds["plus"][2] > holds["minus"][2]:
        raise MeasureError(f"-{TRIM_CODE} is held before +{TRIM_CODE}")
    return TrimLevels(plus=holds["plus"][0], minus=holds["minus"][0],
                      drift=max(holds["plus"][1], holds["minus"][1]))


def trim_parameters(levels, zero):
    """The DAC's step from +32 and -32, with OUT - VREFL at zero drive and trim 0 (zero)."""
    if levels.drift > TRIM_DRIFT_V:
        raise MeasureError(f"OUT still moves {levels.drift * 1e3:.2f} mV over the last "
                           f"{TRIM_SETTLE_READS} clocks of a trim hold")
    if not levels.plus > zero:
        raise MeasureError(f"+{TRIM_CODE} does not raise OUT ({(levels.plus - zero) * 1e3:+.2f} mV)")
    if not levels.minus < zero:
        raise MeasureError(f"-{TRIM_CODE} does not lower OUT ({(levels.minus - zero) * 1e3:+.2f} mV)")
    return {"trim_step_v": (levels.plus - levels.minus) / (2 * TRIM_CODE)}


# flash

FLASH_LINE = re.compile(r"^\s*((?:tap[1-7]|offset[0-7])_v)\s*=\s*(\S+)\s*$")


def read_flash(text):
    """Taps and trip offsets printed by the flash deck, one "name = value" a line;
    offset0_v is comparator 0's against VREFL."""
    values = {}
    for line in text.splitlines():
        match = FLASH_LINE.match(line)
        if not match:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise MeasureError(f"flash line does not parse: {line.strip()!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"flash figure {name} is not finite")
        if name in values and values[name] != value:
            raise MeasureError(f"flash figure {name} printed twice with different values")
        values[name] = value
    names = ([f"tap{i}_v" for i in range(1, COMPARATORS + 1)]
             + [f"offset{i}_v" for i in range(0, COMPARATORS + 1)])
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("flash figures missing: " + " ".join(missing))
    taps = np.array([values[f"tap{i}_v"] for i in range(1, COMPARATORS + 1)])
    if np.any(np.diff(taps) <= 0):
        raise MeasureError("taps do not rise from tap 1 to tap 7")
    return {name: values[name] for name in names}


# the composed path

def detector_difference(parameters, power):
    power = np.asarray(power, dtype=float)
    return parameters["det_zero_v"] + parameters["det_slope_v_mw"] * power * (
        1 + parameters["det_curve_per_mw"] * power)


def amplifier_out(parameters, difference):
    difference = np.asarray(difference, dtype=float)
    out = parameters["vrefl"] + parameters["dda_offset_v"] + parameters["dda_gain"] * difference * (
        1 + parameters["dda_curve_per_v"] * difference)
    return soft_limit(out, parameters["knee_v"], parameters["limit_v"])


def path_out(parameters, power):
    """OUT of the composed blocks at a steady power in mW."""
    return amplifier_out(parameters, detector_difference(parameters, power))


def check_composition(parameters, amplifier_top):
    """The blocks must join: the limit and the DDA's fit reach past tap 7, OUT rises up to it,
    and the trim reaches comparator 0's trip from OUT at zero signal."""
    trip1 = parameters["tap1_v"] + parameters["offset1_v"]
    trip7 = parameters["tap7_v"] + parameters["offset7_v"]
    if parameters["limit_v"] <= trip7:
        raise MeasureError(f"OUT's limit {parameters['limit_v']:.3f} V does not reach tap 7's trip "
                           f"at {trip7:.3f} V")
    if amplifier_top <= trip7:
        raise MeasureError(f"the DDA's fitted range ends at {amplifier_top:.3f} V, below tap 7's trip "
                           f"at {trip7:.3f} V")
    power = np.linspace(0, 2.0, 401)
    out = path_out(parameters, power)
    if out[0] >= trip1:
        raise MeasureError(f"OUT at zero signal, {out[0]:.4f} V, lies above tap 1's trip")
    trip0 = parameters["vrefl"] + parameters["offset0_v"]
    reach = TRIM_FULL * parameters["trim_step_v"]
    if abs(out[0] - trip0) > reach:
        raise MeasureError(f"comparator 0's trip lies {(trip0 - out[0]) * 1e3:+.1f} mV from OUT at zero "
                           f"signal, beyond the trim's {reach * 1e3:.1f} mV")
    above = np.nonzero(out > trip7)[0]
    if above.size == 0:
        raise MeasureError("the composed OUT does not reach tap 7's trip below 2 mW")
    if np.any(np.diff(out[:above[0] + 1]) <= 0):
        raise MeasureError("the composed OUT is not monotonic below tap 7's trip")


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
