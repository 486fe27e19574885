from collections import namedtuple

import numpy as np
from scipy import interpolate, optimize

from .responses import log_magnitude

MIN_SWEEP_POINTS = 101
MIN_POINTS_PER_DECADE = 20
DROP_DB = 3.0


class MeasureError(ValueError):
    pass


SupplyStep = namedtuple("SupplyStep", "vdd law_error_pct nonlinearity_pct sourced", defaults=(True,))


# CHECKS

def _finite(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError(f"{name}: empty sweep")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: not a finite number at point {int(np.argmin(np.isfinite(values)))}")
    return values


def _same_length(**arrays):
    lengths = {name: len(values) for name, values in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"sweeps of unequal length: {lengths}")


def _positive(name, value):
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number, not {value}")


def check_sweep(signal, full_scale, min_points=MIN_SWEEP_POINTS):
    """Raise unless the sweep is monotonic and runs from -full_scale to +full_scale."""
    signal = _finite("IIN", signal)
    if signal.size < min_points:
        raise MeasureError(f"IIN sweep has {signal.size} points, fewer than {min_points}")
    if not np.all(np.diff(signal) > 0):
        raise MeasureError("IIN sweep does not rise monotonically")
    ends = np.array([signal[0], signal[-1]])
    if not np.allclose(ends, [-full_scale, full_scale], rtol=1e-3, atol=0):
        raise MeasureError(f"IIN sweep runs {ends[0]:.4g}..{ends[1]:.4g}, not -{full_scale:.4g}..{full_scale:.4g}")


# GEOMETRIC-MEAN LAW

def law_ratio(upper, lower, bias, ratio):
    _positive("I_BIAS", bias)
    _positive("k", ratio)
    upper = _finite("I(IUO)", upper)
    lower = _finite("I(ILO)", lower)
    _same_length(upper=upper, lower=lower)
    return upper * lower / (ratio * bias) ** 2


def law_error_pct(upper, lower, bias, ratio):
    """Worst |I(IUO)*I(ILO)/(k*I_BIAS)^2 - 1| over the sweep, in percent."""
    return 100.0 * float(np.max(np.abs(law_ratio(upper, lower, bias, ratio) - 1.0)))


# NONLINEARITY

def nonlinearity_pct(signal, upper, lower, full_scale):
    """Worst distance of I(IUO)-I(ILO) from its least-squares line, in percent of Io."""
    _positive("Io", full_scale)
    signal = _finite("IIN", signal)
    upper = _finite("I(IUO)", upper)
    lower = _finite("I(ILO)", lower)
    _same_length(signal=signal, upper=upper, lower=lower)
    if signal.size < 3:
        raise MeasureError(f"{signal.size} points are too few for a straight line")

    x = signal / full_scale
    y = (upper - lower) / full_scale
    design = np.column_stack([np.ones_like(x), x])
    coefficients, *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = y - design @ coefficients
    return 100.0 * float(np.max(np.abs(residual)))


# OUTPUT POLARITY

def sourced(signal, upper, lower):
    """True when both outputs are sourced (positive) and I(IUO) - I(ILO) rises with IIN.

    The law and nonlinearity figures do not change when both outputs flip sign,
    so a reversed bench or cell would pass them unnoticed.
    """
    signal = _finite("IIN", signal)
    upper = _finite("I(IUO)", upper)
    lower = _finite("I(ILO)", lower)
    _same_length(signal=signal, upper=upper, lower=lower)
    slope = np.polyfit(signal / np.max(np.abs(signal)), upper - lower, 1)[0]
    return bool(np.all(upper > 0) and np.all(lower > 0) and slope > 0)


# LOWEST SUPPLY

def supply_steps(supply, signal, upper, lower, bias, ratio, full_scale):
    """Law error at both sweep ends and nonlinearity at each supply, highest supply first."""
    supply = _finite("VDD", supply)
    signal = _finite("IIN", signal)
    upper = _finite("I(IUO)", upper)
    lower = _finite("I(ILO)", lower)
    _same_length(supply=supply, signal=signal, upper=upper, lower=lower)

    levels = np.unique(np.round(supply, 6))[::-1]
    steps = []
    grid = None
    for level in levels:
        rows = np.flatnonzero(np.abs(supply - level) < 5e-7)
        order = rows[np.argsort(signal[rows])]
        check_sweep(signal[order], full_scale)
        if grid is None:
            grid = signal[order]
        elif grid.shape != order.shape or not np.allclose(grid, signal[order], rtol=0, atol=1e-6 * full_scale):
            raise MeasureError(f"IIN sweep at VDD = {level:.4g} differs from the one at the top supply")

        ends = order[[0, -1]]
        law = law_error_pct(upper[ends], lower[ends], bias, ratio)
        linearity = nonlinearity_pct(signal[order], upper[order], lower[order], full_scale)
        steps.append(SupplyStep(float(level), law, linearity, sourced(signal[order], upper[order], lower[order])))
    return steps


def check_supply_levels(levels, top, bottom, step):
    """Raise unless the levels are the supply steps from top down to bottom, each exactly once."""
    _positive("VDD step", step)
    if not np.isfinite(top) or not np.isfinite(bottom) or top < bottom:
        raise MeasureError(f"supply sweep from {top} V down to {bottom} V is empty")
    count = int(np.floor((top - bottom) / step + 1e-6)) + 1
    expected = top - step * np.arange(count)
    levels = _finite("VDD", np.asarray(levels, dtype=float))

    missing = [level for level in expected if not np.any(np.abs(levels - level) < 5e-7)]
    extra = [level for level in levels if not np.any(np.abs(expected - level) < 5e-7)]
    if missing or extra or levels.size != count:
        message = f"{levels.size} supply steps from {top:g} V down to {bottom:g} V in {step:g} V, expected {count}"
        details = [f"missing {level:.4g} V" for level in missing[:3]] + [f"off the steps {level:.4g} V" for level in extra[:3]]
        raise MeasureError(message + (": " + ", ".join(details) if details else ""))


def lowest_vdd(steps, law_limit_pct, nonlinearity_limit_pct):
    """Lowest supply at which it and every supply above it meet both limits.

    Returns the figure and a note for stderr. When the top supply fails, the
    figure is the top supply plus 1 V, so that a maximum on it fails too.
    """
    if not steps:
        raise MeasureError("no supply steps")
    steps = sorted((SupplyStep(*step) for step in steps), key=lambda step: -step.vdd)

    lowest = None
    for level, law, linearity, polarity in steps:
        reasons = []
        if not polarity:
            reasons.append("outputs not sourced or I(IUO) - I(ILO) falling with IIN")
        if not law <= law_limit_pct:
            reasons.append(f"law error {law:.4g} % over {law_limit_pct:g} %")
        if not linearity <= nonlinearity_limit_pct:
            reasons.append(f"nonlinearity {linearity:.4g} % over {nonlinearity_limit_pct:g} %")
        if reasons:
            why = f"at VDD = {level:.4g} V " + " and ".join(reasons)
            if lowest is None:
                return steps[0].vdd + 1.0, f"fails at the top supply: {why}"
            return lowest, f"limited {why}"
        lowest = level
    return lowest, f"meets both limits down to the sweep's bottom, {lowest:.4g} V"


# SMALL-SIGNAL RESPONSE

def check_frequencies(frequency, min_points_per_decade=MIN_POINTS_PER_DECADE):
    frequency = _finite("frequency", frequency)
    if frequency.size < 2:
        raise MeasureError(f"{frequency.size} frequency points are too few")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequencies are not positive and rising")
    decades = np.log10(frequency[-1] / frequency[0])
    density = (frequency.size - 1) / decades
    if density < min_points_per_decade * (1 - 1e-6):
        raise MeasureError(f"{density:.3g} points a decade, fewer than {min_points_per_decade}")


def magnitude_db(response):
    response = _finite("response", response)
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("response is zero at some frequency")
    return 20.0 * np.log10(magnitude)


def log_crossing(frequency, values, level, index):
    """Frequency where values cross level between points index - 1 and index, linear in log frequency."""
    fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    return float(10.0 ** (low + fraction * (high - low)))


def bandwidth_hz(frequency, response):
    """First frequency where the magnitude falls 3 dB below the first point's.

    Interpolated linearly in dB against log frequency. Returns the frequency and
    whether the drop was found; if not, the sweep's top frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    check_frequencies(frequency)
    level = magnitude_db(response)
    _same_length(frequency=frequency, response=level)

    target = level[0] - DROP_DB
    below = np.flatnonzero(level <= target)
    if below.size == 0:
        return float(frequency[-1]), False

    return log_crossing(frequency, level, target, below[0]), True


def peaking_db(frequency, response):
    """Largest magnitude over the first point's, in dB; 0 when nothing rises above it."""
    frequency = np.asarray(frequency, dtype=float)
    check_frequencies(frequency)
    level = magnitude_db(response)
    _same_length(frequency=frequency, response=level)
    return max(0.0, float(np.max(level) - level[0]))


# STEP RESPONSE

def settling_pct(time, response, step, t_step, t_settle, tail_fraction=0.1):
    """Largest deviation from the final value, t_settle after the step, in % of the step.

    The final value is the mean of the last tail_fraction of the run. The response
    must have moved by at least half the step, in the step's direction.
    """
    _positive("step", step)
    _positive("t_settle", t_settle)
    time = _finite("time", time)
    response = _finite("response", response)
    _same_length(time=time, response=response)
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time does not rise monotonically")

    before = response[time < t_step]
    after = time >= t_step + t_settle
    tail = time >= time[-1] - tail_fraction * (time[-1] - t_step)
    if before.size < 10 or np.count_nonzero(after) < 10 or np.count_nonzero(tail) < 10:
        raise MeasureError("too few points before the step, after settling or in the tail")
    if time[-1] - t_step < 4 * t_settle:
        raise MeasureError(f"run ends {time[-1] - t_step:.3g} s after the step, shorter than 4 * t_settle")

    final = float(np.mean(response[tail]))
    moved = final - float(np.mean(before[-10:]))
    if moved < 0.5 * step:
        raise MeasureError(f"output moved by {moved:.3g} for a step of {step:.3g}: check the bench's polarity")
    return 100.0 * float(np.max(np.abs(response[after] - final))) / step


# PHASE CROSSING

def phase_crossing_hz(frequency, response, level_deg=-90.0, min_points_per_decade=MIN_POINTS_PER_DECADE):
    """First frequency where the unwrapped phase falls to level_deg.

    Interpolated linearly in phase against log frequency. Returns the frequency and
    whether the crossing was found; if not, the sweep's bottom when the phase starts
    at or below the level, else the sweep's top.
    """
    frequency = np.asarray(frequency, dtype=float)
    check_frequencies(frequency, min_points_per_decade)
    response = _finite("response", response)
    _same_length(frequency=frequency, response=response)
    if np.any(response == 0):
        raise MeasureError("response is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(response)))
    if phase[0] <= level_deg:
        return float(frequency[0]), False
    below = np.flatnonzero(phase <= level_deg)
    if below.size == 0:
        return float(frequency[-1]), False

    return log_crossing(frequency, phase, level_deg, below[0]), True


# RESPONSE PEAK

def response_peak(frequency, response, min_points_per_decade=MIN_POINTS_PER_DECADE):
    """Greatest magnitude of the response and its frequency.

    A peak inside the sweep is refined by a parabola through the three points around
    it, in dB against log frequency. Returns the frequency, the linear magnitude and
    whether the peak lies inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    check_frequencies(frequency, min_points_per_decade)
    level = magnitude_db(response)
    _same_length(frequency=frequency, response=level)

    i = int(np.argmax(level))
    if i == 0 or i == level.size - 1:
        return float(frequency[i]), float(10.0 ** (level[i] / 20.0)), False

    x = np.log10(frequency[i - 1:i + 2])
    y = level[i - 1:i + 2]
    curvature, slope, offset = np.polyfit(x - x[1], y, 2)
    if curvature >= 0:
        return float(frequency[i]), float(10.0 ** (level[i] / 20.0)), True
    shift = -slope / (2.0 * curvature)
    top = offset - slope**2 / (4.0 * curvature)
    return float(10.0 ** (x[1] + shift)), float(10.0 ** (top / 20.0)), True


# 2-POLE 1-ZERO PEAK AND ITS Q

Q_PEAK_AT_DC = 1.0 / np.sqrt(1.0 + np.sqrt(2.0))  # below this Q the 2p1z peak sits at DC
Q_SEARCH_TOP = 1e4


def peak_2p1z(q):
    """Peak of w0*(s + w0/Q)/(s^2 + s*w0/Q + w0^2): frequency over f0 and linear gain.

    |H|^2 is stationary where (f/f0)^2 = sqrt(1 + 2/Q^2) - 1/Q^2, which lies at DC
    for Q below 1/sqrt(1 + sqrt(2)).
    """
    _positive("Q", q)
    a = 1.0 / q**2
    squared = np.sqrt(1.0 + 2.0 * a) - a
    x = float(np.sqrt(squared)) if squared > 0 else 0.0
    return x, float(np.exp(log_magnitude("2p1z", 1, q, x)))


def least_2p1z_peak():
    """Q at which the 2p1z peak is least, and that peak."""
    found = optimize.minimize_scalar(lambda q: peak_2p1z(q)[1], bounds=(Q_PEAK_AT_DC, 2.0), method="bounded",
                                     options={"xatol": 1e-10})
    return float(found.x), float(found.fun)


def q_from_peak(gain):
    """The Q at or above the least-peak Q whose exact 2p1z peak equals gain (linear)."""
    _positive("peak gain", gain)
    q_least, least = least_2p1z_peak()
    if gain < least:
        raise MeasureError(f"peak gain {gain:.4g} is below {least:.4g}, the least peak of any 2-pole 1-zero "
                           f"response (at Q = {q_least:.3g})")
    if gain == least:
        return q_least
    top = max(2.0 * gain, 2.0)
    if top > Q_SEARCH_TOP:
        raise MeasureError(f"peak gain {gain:.4g} needs a Q above {Q_SEARCH_TOP:g}")
    return float(optimize.brentq(lambda q: peak_2p1z(q)[1] - gain, q_least, top, xtol=1e-12, rtol=1e-12))


# BIQUAD WITH AN EXTRA REAL POLE

FIT_BAND = (0.5, 2.0)      # fitted band around the -90 deg crossing, times its frequency
MIN_FIT_POINTS = 20

BiquadFit = namedtuple("BiquadFit", "f0_hz q gain pole_hz rms_pct")


def biquad_pole_response(frequency, f0_hz, q, gain, pole_hz):
    """K*w0^2/((s^2 + s*w0/Q + w0^2)*(1 + s/wp)); an infinite pole_hz gives the plain biquad."""
    x = 1j * np.asarray(frequency, dtype=float) / f0_hz
    return gain / (x * x + x / q + 1.0) / (1.0 + x * f0_hz / pole_hz)


def _fit_start(x, response):
    """w0, Q and the pole's time constant, all in units of the reference frequency, from a linear fit.

    1/H is a cubic in s, so a least-squares fit of 1/H weighted by H (Levy's method) gives
    its coefficients and their roots: one real root for the pole and a complex pair.
    """
    s = 1j * x
    design = np.column_stack([s**k for k in range(4)]) * response[:, None]
    coefficients, *_ = np.linalg.lstsq(np.vstack([design.real, design.imag]),
                                       np.concatenate([np.ones_like(x), np.zeros_like(x)]), rcond=None)
    roots = np.roots(coefficients[::-1])
    pair = roots[np.argmax(np.abs(roots.imag))]
    if pair.imag == 0 or pair.real >= 0:
        raise MeasureError("the response has no stable complex pole pair in the fitted band")
    real = roots[np.argmin(np.abs(roots.imag))]
    tau = -1.0 / real.real if real.real < 0 else 0.0
    return abs(pair), abs(pair) / (-2.0 * pair.real), tau


def fit_biquad_pole(frequency, response, centre_hz, band=FIT_BAND, min_points=MIN_FIT_POINTS):
    """Least-squares fit of K*w0^2/((s^2 + s*w0/Q + w0^2)*(1 + s/wp)) over band around centre_hz.

    The residual is the relative complex error model/response - 1 at each point, and rms_pct
    is its rms in percent. A fit that finds no lag (a time constant of zero or a lead) gives
    pole_hz = inf.
    """
    frequency = np.asarray(frequency, dtype=float)
    check_frequencies(frequency)
    response = _finite("response", response)
    _same_length(frequency=frequency, response=response)
    _positive("centre frequency", centre_hz)
    if np.any(response == 0):
        raise MeasureError("response is zero at some frequency")
    inside = (frequency >= band[0] * centre_hz * (1 - 1e-9)) & (frequency <= band[1] * centre_hz * (1 + 1e-9))
    if np.count_nonzero(inside) < min_points:
        raise MeasureError(f"{np.count_nonzero(inside)} points from {band[0] * centre_hz:.4g} Hz to "
                           f"{band[1] * centre_hz:.4g} Hz, fewer than the {min_points} the fit needs")
    x = frequency[inside] / centre_hz
    measured = response[inside]

    def model(p):
        s = 1j * x
        w0, q = np.exp(p[0]), np.exp(p[1])
        return p[2] * w0 * w0 / (s * s + s * w0 / q + w0 * w0) / (1.0 + s * p[3])

    def residual(p):
        error = model(p) / measured - 1.0
        return np.concatenate([error.real, error.imag])

    w0, q, tau = _fit_start(x, measured)
    s = 1j * x
    gain = float(np.mean((measured * (s * s + s * w0 / q + w0 * w0) * (1.0 + s * tau)).real) / (w0 * w0))
    best = None
    for start_tau in (tau, 0.0):
        found = optimize.least_squares(residual, [np.log(w0), np.log(q), gain, start_tau],
                                       xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
        if best is None or found.cost < best.cost:
            best = found
    if not best.success or not np.all(np.isfinite(best.x)):
        raise MeasureError(f"the biquad fit did not converge: {best.message}")
    error = residual(best.x)
    rms = 100.0 * float(np.sqrt(2.0 * np.mean(error**2)))
    log_w0, log_q, gain, tau = (float(value) for value in best.x)
    pole_hz = centre_hz / tau if tau > 0 else float("inf")
    return BiquadFit(float(np.exp(log_w0) * centre_hz), float(np.exp(log_q)), gain, float(pole_hz), rms)


# STEP SETTLING AND RINGING

RINGING_FLOOR = 0.01  # lobes under 1 % of the step are not counted as ringing peaks


def _step_waveform(time, response, t_step, period):
    _positive("period", period)
    time = _finite("time", time)
    response = _finite("response", response)
    _same_length(time=time, response=response)
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time does not rise monotonically")
    if np.count_nonzero(time < t_step) < 10:
        raise MeasureError("too few points before the step")
    if time[-1] - t_step < 2 * period:
        raise MeasureError(f"run ends {time[-1] - t_step:.3g} s after the step, shorter than two periods")
    return time, response


def window_mean(time, values, inside):
    """Time-weighted mean over the points marked inside; the transient's points are not evenly spaced."""
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"{np.count_nonzero(inside)} points in a window that needs at least 10")
    t, v = time[inside], values[inside]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / (2.0 * (t[-1] - t[0])))


def final_value(time, response, period):
    """Mean over the last period of the run."""
    return window_mean(time, response, time >= time[-1] - period)


def step_moved(time, response, step, t_step, period):
    """Final value after the step, and its rise over the value before the step; raises unless it rose by half the step."""
    before = window_mean(time, response, (time >= t_step - period) & (time < t_step))
    final = final_value(time, response, period)
    moved = final - before
    if moved < 0.5 * step:
        raise MeasureError(f"output moved by {moved:.4g} for a step of {step:.4g}: check the bench's polarity")
    return final, moved


def settle_pct(time, response, step, t_step, t_settle, period):
    """Largest |response - final| from t_settle to the end, in % of the step.

    The final value is the mean over the last period. t_settle must leave at least one
    period before that window starts.
    """
    _positive("step", step)
    time, response = _step_waveform(time, response, t_step, period)
    if not t_step < t_settle <= time[-1] - period:
        raise MeasureError(f"settling time {t_settle:.4g} s lies outside {t_step:.4g}..{time[-1] - period:.4g} s")
    final, _ = step_moved(time, response, step, t_step, period)
    after = time >= t_settle
    if np.count_nonzero(after) < 10:
        raise MeasureError("too few points after the settling time")
    return 100.0 * float(np.max(np.abs(response[after] - final))) / step


def ringing_peaks(time, deviation):
    """Largest |deviation| of each lobe that starts and ends on a sign change: (time, amplitude) pairs."""
    sign = np.where(deviation >= 0, 1, -1)
    changes = np.flatnonzero(sign[1:] * sign[:-1] < 0) + 1
    peaks = []
    for start, stop in zip(changes[:-1], changes[1:]):
        i = start + int(np.argmax(np.abs(deviation[start:stop])))
        peaks.append((float(time[i]), float(abs(deviation[i]))))
    return peaks


def decay_ratio(time, response, step, t_step, period, floor=RINGING_FLOOR):
    """Amplitude of the last ringing peak over the first, and the peaks counted.

    Lobes are cut where the response crosses its final value, the mean over the last
    period, and only whole lobes of at least floor * step count. Raises when fewer
    than two are found.
    """
    _positive("step", step)
    time, response = _step_waveform(time, response, t_step, period)
    final, _ = step_moved(time, response, step, t_step, period)
    after = time >= t_step
    peaks = [peak for peak in ringing_peaks(time[after], response[after] - final) if peak[1] >= floor * step]
    if len(peaks) < 2:
        raise MeasureError(f"{len(peaks)} ringing peaks of at least {100 * floor:g} % of the step; two are needed")
    return peaks[-1][1] / peaks[0][1], peaks


# HARMONIC DISTORTION

GRID_PER_PERIOD = 1024
MIN_POINTS_PER_HARMONIC = 20  # record points in one period of the highest harmonic


def last_whole_periods(time, period, count):
    """Start and end of the last count whole periods of the record, counted from time zero.

    The end is the last multiple of the period inside the record, so a record cut off in
    mid-period loses its broken period. A last point within 1e-6 of a period short of a
    multiple counts as reaching it.
    """
    _positive("period", period)
    if count < 1 or count != int(count):
        raise MeasureError(f"{count} periods: a whole number of at least one is needed")
    time = _finite("time", time)
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time does not rise monotonically")
    end = np.floor(time[-1] / period + 1e-6) * period
    start = end - count * period
    if start < time[0] - 1e-6 * period:
        raise MeasureError(f"record of {time[0]:.4g} s to {time[-1]:.4g} s holds fewer than {count} whole periods "
                           f"of {period:.4g} s")
    return max(start, float(time[0])), min(end, float(time[-1]))


def _record(time, values):
    time = _finite("time", time)
    values = _finite("waveform", values)
    _same_length(time=time, waveform=values)
    if time.size < 4:
        raise MeasureError(f"{time.size} points are too few for a waveform")
    return time, values


def harmonic_amplitudes(time, values, frequency, periods, harmonics=9):
    """Zero-to-peak amplitudes of harmonics 1 to harmonics over the last whole periods.

    The record is taken through a cubic spline onto a uniform grid of GRID_PER_PERIOD
    points a period, and each harmonic is read from the DFT bin at an exact multiple of
    the frequency. The record's largest step across the window must leave at least
    MIN_POINTS_PER_HARMONIC points in a period of the highest harmonic.
    """
    _positive("frequency", frequency)
    if harmonics < 2 or harmonics != int(harmonics):
        raise MeasureError(f"{harmonics} harmonics: a whole number of at least 2 is needed")
    harmonics = int(harmonics)
    time, values = _record(time, values)
    period = 1.0 / frequency
    start, end = last_whole_periods(time, period, periods)

    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, end, side="left")), time.size - 1)
    largest = float(np.max(np.diff(time[first:last + 1])))
    if largest > period / (MIN_POINTS_PER_HARMONIC * harmonics) * (1 + 1e-3):
        raise MeasureError(f"largest step {largest:.4g} s leaves fewer than {MIN_POINTS_PER_HARMONIC} points in a "
                           f"period of harmonic {harmonics}")

    count = int(periods) * GRID_PER_PERIOD
    grid = start + (end - start) * np.arange(count) / count
    spectrum = np.fft.rfft(interpolate.CubicSpline(time, values)(grid)) * 2.0 / count
    return np.abs(spectrum[int(periods) * np.arange(1, harmonics + 1)])


def thd_pct(amplitudes):
    """Root sum square of harmonics 2 and up over the fundamental, in percent."""
    amplitudes = _finite("harmonic amplitudes", amplitudes)
    if amplitudes.size < 2:
        raise MeasureError("THD needs the fundamental and at least one harmonic")
    if not amplitudes[0] > 0:
        raise MeasureError("the fundamental is zero")
    return 100.0 * float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def drift_pct(time, values, frequency, fundamental):
    """Largest change of the waveform over one period, in the last whole period, in % of the fundamental."""
    _positive("frequency", frequency)
    _positive("fundamental", fundamental)
    time, values = _record(time, values)
    period = 1.0 / frequency
    start, end = last_whole_periods(time, period, 2)
    grid = start + period + period * np.arange(GRID_PER_PERIOD) / GRID_PER_PERIOD
    spline = interpolate.CubicSpline(time, values)
    return 100.0 * float(np.max(np.abs(spline(grid) - spline(grid - period)))) / fundamental


# TRIM DAC

DAC_CODES = 32
DAC_CHECKED_CODES = (0, 15, 16, 31)
CODE_TOLERANCE = 1e-6


def _dac_units(unit, fixed):
    _positive("iu", unit)
    if not np.isfinite(fixed) or fixed <= 0 or not float(fixed).is_integer():
        raise MeasureError(f"b must be a positive whole number, not {fixed}")


def _dac_sweep(codes, currents, name):
    """Currents in code order, after checking that the codes are 0..31 each exactly once."""
    codes = _finite("code", np.asarray(codes, dtype=float))
    currents = _finite(name, np.asarray(currents, dtype=float))
    _same_length(code=codes, **{name: currents})
    whole = np.round(codes)
    off = np.flatnonzero(np.abs(codes - whole) > CODE_TOLERANCE)
    if off.size:
        raise MeasureError(f"code {codes[off[0]]:.9g} at point {off[0]} is not a whole number")
    present = whole.astype(int)
    expected = np.arange(DAC_CODES)
    missing = np.setdiff1d(expected, present)
    counts = np.bincount(present[(present >= 0) & (present < DAC_CODES)], minlength=DAC_CODES)
    repeated = np.flatnonzero(counts > 1)
    outside = present[(present < 0) | (present >= DAC_CODES)]
    if missing.size or repeated.size or outside.size:
        details = ([f"missing {code}" for code in missing[:3]] + [f"repeated {code}" for code in repeated[:3]] +
                   [f"outside 0..{DAC_CODES - 1}: {code}" for code in outside[:3]])
        raise MeasureError(f"{codes.size} codes, expected 0..{DAC_CODES - 1} each once: " + ", ".join(details))
    order = np.argsort(present)
    currents = currents[order]
    low = np.flatnonzero(currents <= 0)
    if low.size:
        raise MeasureError(f"{name} is {currents[low[0]]:.4g} A at code {low[0]}, not positive: "
                           f"check the bench's polarity")
    return currents


def dac_code_errors_pct(codes, currents, unit, fixed):
    """Error of I(code) against iu*(b + code) in percent, at each of DAC_CHECKED_CODES."""
    _dac_units(unit, fixed)
    currents = _dac_sweep(codes, currents, "output")
    return {code: 100.0 * float(currents[code] / (unit * (fixed + code)) - 1.0) for code in DAC_CHECKED_CODES}


def dac_code_error_pct(codes, currents, unit, fixed):
    """Signed error of largest magnitude at the checked codes, and its code."""
    errors = dac_code_errors_pct(codes, currents, unit, fixed)
    worst = max(errors, key=lambda code: abs(errors[code]))
    return errors[worst], worst


def dac_half_step_pct(codes, currents, unit, fixed):
    """Largest 50*(I(c+1) - I(c))/I(c) over neighbouring codes, and the lower code of that step."""
    _dac_units(unit, fixed)
    currents = _dac_sweep(codes, currents, "output")
    half = 50.0 * np.diff(currents) / currents[:-1]
    worst = int(np.argmax(half))
    return float(half[worst]), worst


def dac_monotonic(codes, currents, unit, fixed):
    """1.0 when I(c+1) > I(c) at every code, else 0.0; also the first c where it fails, or None."""
    _dac_units(unit, fixed)
    currents = _dac_sweep(codes, currents, "output")
    failing = np.flatnonzero(np.diff(currents) <= 0)
    if failing.size:
        return 0.0, int(failing[0])
    return 1.0, None


def dac_idd_ua(codes, supply):
    """Supply current at the top code, in uA."""
    return 1e6 * float(_dac_sweep(codes, supply, "supply")[DAC_CODES - 1])


# TRIM SEARCH

TRIM_CODES = 32
TRIM_UNTRIMMED, TRIM_PREDICTED, TRIM_STEP, TRIM_FINAL, TRIM_CHECK = 0, 1, 2, 3, 4
TRIM_CHECKS = 4              # codes one step away in Io or IQ, simulated in each round of the last check

TrimRun = namedtuple("TrimRun", "tag io_code iq_code f0_hz peak_db score")


def _whole(value):
    return abs(value - round(value)) <= CODE_TOLERANCE


def trim_runs(rows):
    """Lines of a trim search as TrimRun, after checking the tag, both codes and f0 of each."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(TrimRun._fields):
        raise MeasureError(f"trim lines of shape {rows.shape}, expected {len(TrimRun._fields)} columns")
    if rows.shape[0] == 0:
        raise MeasureError("no trim runs")
    runs = []
    for number, row in enumerate(rows, 1):
        if not np.all(np.isfinite(row)):
            raise MeasureError(f"run {number}: not finite: {row.tolist()}")
        tag, io_code, iq_code, f0, peak, score = (float(value) for value in row)
        if not _whole(tag) or round(tag) not in (TRIM_UNTRIMMED, TRIM_PREDICTED, TRIM_STEP, TRIM_FINAL, TRIM_CHECK):
            raise MeasureError(f"run {number}: tag {tag:.9g} is not 0, 1, 2, 3 or 4")
        for name, code in (("Io code", io_code), ("IQ code", iq_code)):
            if not _whole(code) or not 0 <= round(code) < TRIM_CODES:
                raise MeasureError(f"run {number}: {name} {code:.9g} is not a whole number in 0..{TRIM_CODES - 1}")
        if f0 < 0:
            raise MeasureError(f"run {number}: f0 = {f0:.6g} Hz is negative")
        runs.append(TrimRun(round(tag), round(io_code), round(iq_code), f0, peak, score))
    return runs


def _same_run(first, second):
    return (first.io_code, first.iq_code) == (second.io_code, second.iq_code) and all(
        np.isclose(a, b, rtol=1e-9, atol=0) for a, b in zip(first[3:], second[3:]))


def trim_ends(runs, trim_steps, steps):
    """Untrimmed and final runs of a search, after checking its order and its counts of runs.

    The runs must be tagged 0, 1, any number of 2 (the model's steps), any number of 4 (the simulated check
    of the codes one step away) and 3, in that order. There are at most trim_steps runs tagged 2 and
    TRIM_CHECKS*trim_steps tagged 4. The final run must repeat a simulated run and have an f0.
    """
    for name, value in (("trim_steps", trim_steps), ("steps", steps)):
        if not np.isfinite(value) or value < 0 or not float(value).is_integer():
            raise MeasureError(f"{name} must be a whole number of at least 0, not {value}")
    tags = [run.tag for run in runs]
    middle = tags[2:-1]
    ordered = middle == sorted(middle) and all(tag in (TRIM_STEP, TRIM_CHECK) for tag in middle)
    if len(tags) < 3 or tags[:2] != [TRIM_UNTRIMMED, TRIM_PREDICTED] or tags[-1] != TRIM_FINAL or not ordered:
        raise MeasureError(f"tags {' '.join(map(str, tags))} are not 0, 1, any 2, any 4 and 3, in that order")
    model_steps, checks = middle.count(TRIM_STEP), middle.count(TRIM_CHECK)
    if model_steps > trim_steps or checks > TRIM_CHECKS * trim_steps:
        raise MeasureError(f"{model_steps} step runs and {checks} check runs, of {trim_steps:g} and "
                           f"{TRIM_CHECKS * trim_steps:g} at most")

    untrimmed, final = runs[0], runs[-1]
    if not any(_same_run(run, final) for run in runs[:-1]):
        raise MeasureError(f"final codes ({final.io_code}, {final.iq_code}) with f0 {final.f0_hz:.6g} Hz, peak "
                           f"{final.peak_db:.6g} dB and score {final.score:.6g} repeat no simulated run")
    if final.f0_hz == 0:
        raise MeasureError(f"the LP phase does not cross -90 deg inside the sweep at the final codes "
                           f"({final.io_code}, {final.iq_code})")
    return untrimmed, final


def trim_f0_error_pct(f0_hz, target_hz):
    _positive("f0", f0_hz)
    _positive("target f0", target_hz)
    return 100.0 * (f0_hz / target_hz - 1.0)


def trim_inside(f0_hz, peak_db, target_hz, target_db, f0_window, gain_window_db):
    """1.0 when f0 lies within f0_window (a fraction) of target_hz and the peak within gain_window_db, else 0.0."""
    _positive("f0 window", f0_window)
    _positive("gain window", gain_window_db)
    if not np.isfinite(peak_db) or not np.isfinite(target_db):
        raise MeasureError(f"peak {peak_db} dB or target {target_db} dB is not finite")
    f0_error = abs(trim_f0_error_pct(f0_hz, target_hz)) / 100.0
    return float(f0_error <= f0_window and abs(peak_db - target_db) <= gain_window_db)


# IO CODE OF THE BLOCK AT Q = 1
# Lines of the THD bench's search: tag, Io code, f0. Tags as in the trim search: 0 the middle code, 1 the predicted
# code, 2 a step of one code, 3 the code kept.
CodeRun = namedtuple("CodeRun", "tag io_code f0_hz")


def q1_code_search(rows, target_hz, f0_window, trim_steps):
    """Io code kept by the Q = 1 search and its f0, after checking the order of the runs and the choice.

    The kept code must repeat a simulated run with an f0, be the simulated code whose f0 lies nearest the
    target, and put f0 within f0_window (a fraction) of it.
    """
    _positive("target f0", target_hz)
    _positive("f0 window", f0_window)
    if not np.isfinite(trim_steps) or trim_steps < 0 or not float(trim_steps).is_integer():
        raise MeasureError(f"trim_steps must be a whole number of at least 0, not {trim_steps}")
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(CodeRun._fields) or rows.shape[0] == 0:
        raise MeasureError(f"Io code search lines of shape {rows.shape}, expected {len(CodeRun._fields)} columns")
    runs = []
    for number, (tag, code, f0) in enumerate(rows, 1):
        if not np.all(np.isfinite((tag, code, f0))):
            raise MeasureError(f"run {number}: not finite")
        if not _whole(tag) or round(tag) not in (TRIM_UNTRIMMED, TRIM_PREDICTED, TRIM_STEP, TRIM_FINAL):
            raise MeasureError(f"run {number}: tag {tag:.9g} is not 0, 1, 2 or 3")
        if not _whole(code) or not 0 <= round(code) < TRIM_CODES:
            raise MeasureError(f"run {number}: Io code {code:.9g} is not a whole number in 0..{TRIM_CODES - 1}")
        if f0 < 0:
            raise MeasureError(f"run {number}: f0 = {f0:.6g} Hz is negative")
        runs.append(CodeRun(round(tag), round(code), float(f0)))
    # the predicted code has no line of its own when it is the middle code, which was simulated first
    tags = [run.tag for run in runs]
    middle = tags[1:-1]
    if middle[:1] == [TRIM_PREDICTED]:
        middle = middle[1:]
    if len(tags) < 2 or tags[0] != TRIM_UNTRIMMED or tags[-1] != TRIM_FINAL or any(tag != TRIM_STEP for tag in middle):
        raise MeasureError(f"tags {' '.join(map(str, tags))} are not 0, 1, any 2 and 3, in that order")
    if tags.count(TRIM_STEP) > trim_steps:
        raise MeasureError(f"{tags.count(TRIM_STEP)} step runs, of {trim_steps:g} at most")
    simulated, final = runs[:-1], runs[-1]
    if not any(run.io_code == final.io_code and np.isclose(run.f0_hz, final.f0_hz, rtol=1e-9, atol=0)
               for run in simulated):
        raise MeasureError(f"kept Io code {final.io_code} with f0 {final.f0_hz:.6g} Hz repeats no simulated run")
    if final.f0_hz == 0:
        raise MeasureError(f"the LP phase does not cross -90 deg inside the sweep at the kept Io code {final.io_code}")
    measured = [run for run in simulated if run.f0_hz > 0]
    nearest = min(measured, key=lambda run: abs(run.f0_hz / target_hz - 1))
    if abs(nearest.f0_hz / target_hz - 1) < abs(final.f0_hz / target_hz - 1) * (1 - 1e-9):
        raise MeasureError(f"kept Io code {final.io_code} (f0 {final.f0_hz:.6g} Hz), but code {nearest.io_code} "
                           f"put f0 nearer {target_hz:.6g} Hz ({nearest.f0_hz:.6g} Hz)")
    # f0 rises with the code, so the search must have tried the code towards the target unless it ran out
    toward = final.io_code + (1 if final.f0_hz < target_hz else -1)
    if (final.f0_hz != target_hz and 0 <= toward < TRIM_CODES and tags.count(TRIM_STEP) < trim_steps
            and not any(run.io_code == toward for run in simulated)):
        raise MeasureError(f"kept Io code {final.io_code} (f0 {final.f0_hz:.6g} Hz) without trying code {toward}, "
                           f"towards {target_hz:.6g} Hz")
    if not abs(final.f0_hz / target_hz - 1) <= f0_window:
        raise MeasureError(f"at the kept Io code {final.io_code}, f0 is {final.f0_hz:.6g} Hz, not within "
                           f"{100 * f0_window:g} % of {target_hz:.6g} Hz")
    return final, len(simulated)
