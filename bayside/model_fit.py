"""Fits of the real-number model's parameters to block records."""

import math

import numpy as np

from .eye import MeasureError, crossings

STEP = 0.25e-12
DIVIDE_SWING = 0.1
# A limiter that misses its sweep by more than this share of its swing, rms, fails the run.
FIT_RMS = 0.05
# A load that misses its step by more than this share of the step's peak to peak, rms, fails the
# run. The fits of the clean-clone CI run at fa0ca07 read 0.19 to 1.50%, and 0.15 to 1.52% with the
# output tail starved by the bias fault, where the output stage's step is 2.8 to 4.3 times its
# limiter swing, because the stage no longer limits.
LOAD_RMS = 0.025


class FitError(MeasureError):
    """A record gives no parameter: the run fails."""


class RetimeError(FitError):
    """The retimed data does not land within the half period after its M edge."""


def checked(time, *waves, least=2):
    """Float arrays of one length, finite, on a time that runs forward."""
    time = np.asarray(time, float)
    found = [np.asarray(wave, float) for wave in waves]
    if time.ndim != 1 or len(time) < least:
        raise FitError(f"a record needs at least {least} points")
    for wave in found:
        if wave.shape != time.shape:
            raise FitError("a wave and its time differ in length")
    if not all(np.all(np.isfinite(array)) for array in (time, *found)):
        raise FitError("a record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise FitError("the record's time does not run forward")
    return (time, *found)


def parse_table(text, names):
    """Columns of an ngspice wrdata table, by the header's names; the first column is the scale."""
    lines = [line for line in text.split("\n") if line.strip()]
    if len(lines) < 3:
        raise FitError("the table holds fewer than two rows")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"the table holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise FitError(f"the table has no {len(header)} columns on every row")
    if missing := [name for name in names if name not in header]:
        raise FitError(f"the table lacks the columns {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise FitError("the table holds a value that is not finite")
    return {"scale": data[:, 0]} | {name: data[:, header.index(name)] for name in names}


# Levels and edges

def window_crossings(time, wave, start, stop):
    times, signs = crossings(time, wave)
    keep = (times >= start) & (times <= stop)
    return times[keep], signs[keep]


def settled_moments(time, wave, start, stop):
    """Midpoints between successive zero crossings in the window, and the sign there."""
    times, signs = window_crossings(time, wave, start, stop)
    if len(times) < 3:
        raise FitError(f"fewer than three zero crossings from {start * 1e9:g} to {stop * 1e9:g} ns")
    return (times[:-1] + times[1:]) / 2, signs[:-1]


def levels(time, wave, start, stop):
    """High and low of a switching wave, read midway between its crossings."""
    time, wave = checked(time, wave)
    moments, signs = settled_moments(time, wave, start, stop)
    values = np.interp(moments, time, wave)
    if values[signs > 0].size == 0 or values[signs < 0].size == 0:
        raise FitError("the wave has no settled high or no settled low")
    return float(values[signs > 0].mean()), float(values[signs < 0].mean())


def single_ended(time, plus, minus, start, stop):
    """Each side's level while the differential is high and while it is low."""
    time, plus, minus = checked(time, plus, minus)
    moments, signs = settled_moments(time, plus - minus, start, stop)
    found = {}
    for name, wave in (("plus", plus), ("minus", minus)):
        values = np.interp(moments, time, wave)
        found[f"{name}_high"] = float(values[signs > 0].mean())
        found[f"{name}_low"] = float(values[signs < 0].mean())
    return found


def edge_time(time, wave, high, low, start, stop):
    """Mean 20 to 80% time over the edges that cross zero in the window, each between its neighbours."""
    time, wave = checked(time, wave)
    step = high - low
    if not step > 0:
        raise FitError("the high level is not above the low level")
    first, last = low + 0.2 * step, low + 0.8 * step
    times, signs = crossings(time, wave)
    bounds = np.concatenate([[time[0]], times, [time[-1]]])
    durations = []
    for index in np.nonzero((times >= start) & (times <= stop))[0]:
        moment, sign = times[index], signs[index]
        shape = wave if sign > 0 else -wave
        lower, upper = (first, last) if sign > 0 else (-last, -first)
        begin = np.searchsorted(time, bounds[index])
        centre = np.searchsorted(time, moment)
        end = np.searchsorted(time, bounds[index + 2], side="right")
        below = np.nonzero(shape[begin:centre] <= lower)[0]
        above = np.nonzero(shape[centre:end] >= upper)[0]
        if not len(below) or not len(above):
            raise FitError(f"the edge at {moment * 1e9:.4f} ns does not pass 20 and 80% between its neighbours")
        rise_from, rise_to = begin + below[-1], centre + above[0]
        t_lower = np.interp(lower, shape[rise_from:rise_from + 2], time[rise_from:rise_from + 2])
        t_upper = np.interp(upper, shape[rise_to - 1:rise_to + 1], time[rise_to - 1:rise_to + 1])
        durations.append(t_upper - t_lower)
    if not durations:
        raise FitError("no edge in the window")
    return float(np.mean(durations))


def swing_and_edge(time, wave, start, stop):
    """Differential amplitude (half the settled high less low) and mean 20 to 80% time."""
    high, low = levels(time, wave, start, stop)
    return (high - low) / 2, edge_time(time, wave, high, low, start, stop)


# Divider and retimed data

def divider(time, select, clock_edges, period, start, stop):
    """Whether M divides the clock over the window, and its swing, edge, delay and clock edge 0.

    M divides where it crosses zero once per clock period and swings over 100 mV peak to peak,
    the judgement of the div2 rate bench. clock_edges are the clock's rising zero crossings.
    """
    time, select = checked(time, select)
    clock_edges = np.asarray(clock_edges, float)
    if not period > 0 or not stop > start:
        raise FitError("the period or the window is not positive")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise FitError("the record does not cover the window")
    times, signs = window_crossings(time, select, start, stop)
    periods = (stop - start) / period
    peak = float(select[inside].max() - select[inside].min())
    if not (periods - 1 <= len(times) <= periods + 1 and peak > DIVIDE_SWING):
        return {"divides": 0}
    high, low = levels(time, select, start, stop)
    delays = []
    for moment in times:
        before = clock_edges[clock_edges < moment]
        if not len(before):
            raise FitError(f"no clock edge before M's crossing at {moment * 1e9:.4f} ns")
        delays.append((moment - before[-1]) % period)
    delays = np.array(delays)
    if delays.max() - delays.min() > period / 2:
        raise FitError("M's delays from the clock straddle a clock edge")
    first_rise = times[signs > 0][0]
    edge_zero = clock_edges[clock_edges < first_rise][-1]
    edge_zero -= 2 * period * math.floor((edge_zero - clock_edges[0]) / (2 * period) + 1e-6)
    return {
        "tck0": float(edge_zero),
        "divides": 1,
        "m_swing": (high - low) / 2,
        "m_edge": edge_time(time, select, high, low, start, stop),
        "m_delay": float(delays.mean()),
    }


def landing(time, select, data, period, start, stop, select_sign):
    """Mean time from the latest M edge of the given sign (+1 rise, -1 fall) to each data crossing."""
    time, select, data = checked(time, select, data)
    edges, signs = crossings(time, select)
    edges = edges[signs == select_sign]
    moments = window_crossings(time, data, start, stop)[0]

    # a retimed stream changes only on whole M periods
    intervals = np.diff(moments) / (2 * period)
    if np.any(np.abs(intervals - np.round(intervals)) > 0.25) or np.any(np.round(intervals) < 1):
        raise RetimeError(f"data crossings {np.round(np.diff(moments) * 1e12, 1).tolist()} ps apart are not whole M periods of {2 * period * 1e12:g} ps")

    positions = []
    for moment in moments:
        before = edges[edges < moment]
        if len(before):
            positions.append(moment - before[-1])
    if not positions:
        raise FitError("no data crossing follows an M edge in the window")
    found = float(np.mean(positions))
    if not 0 < min(positions) <= max(positions) < period:
        raise RetimeError(f"data lands {min(positions) * 1e12:.1f} to {max(positions) * 1e12:.1f} ps after M, "
                       f"outside the {period * 1e12:g} ps after it")
    return found


def landings(time, select, data0, data1, period, start, stop):
    """D0' after M's rises and D1' after M's falls."""
    return (landing(time, select, data0, period, start, stop, 1),
            landing(time, select, data1, period, start, stop, -1))


# Limiter

def limiter(x, gain, swing):
    return swing * np.tanh(gain * np.asarray(x, float) / swing)


def refine(residual, start, scale, iterations=200):
    """Levenberg-Marquardt on a residual function, with forward-difference Jacobians."""
    point = np.array(start, float)
    error = residual(point)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(point)))
        for index in range(len(point)):
            moved = point.copy()
            moved[index] += scale[index]
            jacobian[:, index] = (residual(moved) - error) / scale[index]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            try:
                change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = point + change
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = cost - trial_cost > 1e-12 * cost
                point, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 10, 1e-9)
                break
            damping *= 10
        if not improved:
            break
    return point, cost


def limiter_fit(x, y):
    """Small-signal gain and saturated swing of y = y0 + swing tanh(gain (x - x0) / swing).

    The offsets y0 and x0 are fitted too and returned apart. For each (gain/swing, x0), y0 and
    swing are solved linearly. The sign of the gain is the stage's.
    """
    x, y = checked(x, y, least=8)
    order = np.argsort(x)
    x, y = x[order], y[order]
    span = x[-1] - x[0]
    if not span > 0:
        raise FitError("the sweep has no span")

    def linear(point):
        shape = np.tanh(math.exp(point[0]) * (x - point[1]))
        basis = np.column_stack([np.ones_like(x), shape])
        coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
        return coefficients, basis @ coefficients - y

    best = None
    for centre in np.linspace(x[0] + 0.25 * span, x[-1] - 0.25 * span, 9):
        for sharpness in np.linspace(math.log(1 / span), math.log(200 / span), 16):
            error = linear((sharpness, centre))[1]
            cost = float(error @ error)
            if best is None or cost < best[1]:
                best = ((sharpness, centre), cost)
    point, _ = refine(lambda point: linear(point)[1], best[0], [1e-6, 1e-6 * span])
    (offset, amplitude), error = linear(point)
    if not abs(amplitude) > 0:
        raise FitError("the transfer curve is flat")
    rms = float(np.sqrt(np.mean(error ** 2)))
    if rms > FIT_RMS * abs(amplitude):
        raise FitError(f"the transfer curve is no limiter: {rms * 1e3:.2f} mV rms off a {abs(amplitude) * 1e3:.1f} mV swing")
    return {"gain": float(amplitude * math.exp(point[0])), "swing": float(abs(amplitude)),
            "x0": float(point[1]), "y0": float(offset), "rms": rms}


def select_gain(select, output):
    """k of s = (1 - tanh(k M)) / 2 from the selector's output swept over M, with A at one and B at zero."""
    found = limiter_fit(select, output)
    gain = -found["gain"] / found["swing"]
    if not gain > 0:
        raise FitError("the selector takes input A while M is positive")
    return gain


def select_weight(gain, select):
    """s, the share of input A at a held M."""
    return (1 - math.tanh(gain * select)) / 2


def unmixed(x, y, weight, other):
    """Input A's own transfer from one swept with B held at other, where A has the share weight.

    With A at other too the output is that limiter's value at other, whatever the select does.
    """
    x, y = checked(x, y)
    if not 0.5 < weight <= 1:
        raise FitError(f"input A has a share of {weight:.3f}, so it is not selected")
    order = np.argsort(x)
    if not x[order[0]] <= other <= x[order[-1]]:
        raise FitError("the held input lies outside the sweep")
    return (y - (1 - weight) * np.interp(other, x[order], y[order])) / weight


# Peaked load

def biquad(drive, tz, rc, lc, step=STEP):
    """(1 + s tz) / (1 + s rc + s^2 lc) by the bilinear transform, at rest at the first input."""
    k = 2 / step
    a0 = 1 + rc * k + lc * k * k
    a1 = (2 - 2 * lc * k * k) / a0
    a2 = (1 - rc * k + lc * k * k) / a0
    b0 = (1 + tz * k) / a0
    b1 = 2 / a0
    b2 = (1 - tz * k) / a0
    values = np.asarray(drive, float).tolist()
    rest = values[0]
    state2 = (b2 - a2) * rest
    state1 = (b1 - a1) * rest + state2
    out = []
    for value in values:
        result = b0 * value + state1
        state1 = b1 * value - a1 * result + state2
        state2 = b2 * value - a2 * result
        out.append(result)
    return np.array(out)


def stage(drive, gain, swing, tz, rc, lc, step=STEP):
    """A stage's limiter then its load, on a drive sampled at the model's step."""
    return biquad(limiter(drive, gain, swing), tz, rc, lc, step)


def load_fit(time, stage_input, stage_output, gain, swing, start, stop, weight=1.0, other=0.0, step=STEP):
    """tz, rc and lc of a stage's load by least squares on its step, with a constant output offset.

    The measured input is interpolated onto the model's grid, passed through the stage's limiter
    and biquad, and compared with the measured output there. The window must open at rest. For
    the selector, weight is input A's share and other the level held on B.
    """
    time, stage_input, stage_output = checked(time, stage_input, stage_output)
    if not (time[0] <= start < stop <= time[-1]):
        raise FitError("the fit window lies outside the record")
    grid = np.arange(start, stop, step)
    drive = weight * limiter(np.interp(grid, time, stage_input), gain, swing) + (1 - weight) * limiter(other, gain, swing)
    target = np.interp(grid, time, stage_output)
    if np.ptp(target) < 0.2 * swing:
        raise FitError("the stage's output does not step")

    def residual(point):
        tz, rc, lc = np.exp(point)
        error = biquad(drive, tz, rc, lc, step) - target
        return error - error.mean()

    best = None
    for rc in np.geomspace(1e-12, 60e-12, 8):
        for ratio in (0.05, 0.2, 0.4, 0.7):
            for quality in (0.5, 1.0, 2.0):
                point = np.log([ratio * rc, rc, quality * ratio * rc * rc])
                error = residual(point)
                cost = float(error @ error)
                if best is None or cost < best[1]:
                    best = (point, cost)
    point, cost = refine(residual, best[0], [1e-5] * 3)
    tz, rc, lc = np.exp(point)
    offset = float(np.mean(target - biquad(drive, tz, rc, lc, step)))
    rms = math.sqrt(cost / len(grid))
    if rms > LOAD_RMS * np.ptp(target):
        raise FitError(f"the stage's step is no peaked load: {rms * 1e3:.2f} mV rms off a {np.ptp(target) * 1e3:.1f} mV step")
    return {"tz": float(tz), "rc": float(rc), "lc": float(lc), "offset": offset, "rms": rms}
