"""Figures of the benches, computed from the waveforms that the decks write."""
import numpy as np

from bugle.waves import MeasureError

ELECTRON = 1.602176634e-19
MIP_ELECTRONS = 24000
MIP = MIP_ELECTRONS * ELECTRON


def _window(t, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {stop:g} s")
    return inside


def pulse(t, v, t_hit, window, baseline_span=200e-9):
    """Height and peaking time of a pulse that goes down from the level before t_hit."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    before = (t >= t_hit - baseline_span) & (t < t_hit)
    if not np.any(before):
        raise MeasureError(f"no sample in the {baseline_span:g} s before the hit at {t_hit:g} s")
    base = float(np.mean(v[before]))
    inside = _window(t, t_hit, t_hit + window)
    times, values = t[inside], v[inside]
    index = int(np.argmin(values))
    low, t_low = float(values[index]), float(times[index])
    if 0 < index < len(values) - 1:
        # vertex of the parabola through the lowest sample and its neighbours
        x = times[index - 1:index + 2]
        y = values[index - 1:index + 2]
        a, b, c = np.polyfit(x - x[1], y, 2)
        if a > 0:
            shift = -b / (2 * a)
            if abs(shift) <= max(x[2] - x[1], x[1] - x[0]):
                t_low = float(x[1] + shift)
                low = float(c - b * b / (4 * a))
    height = base - low
    if height <= 0:
        raise MeasureError(f"no downward pulse after {t_hit:g} s")
    if index == len(values) - 1:
        raise MeasureError(f"the pulse after {t_hit:g} s has not peaked within {window:g} s")
    return height, t_low - t_hit


def gain_mv_fc(height, charge):
    if charge <= 0:
        raise MeasureError("charge must be positive")
    return height / charge * 1e-12


def inl_percent(charges, heights):
    """Largest distance from the least-squares line, in % of the largest height."""
    charges = np.asarray(charges, float)
    heights = np.asarray(heights, float)
    if charges.shape != heights.shape or charges.size < 3:
        raise MeasureError("INL needs three or more charges with one height each")
    slope, offset = np.polyfit(charges, heights, 1)
    residue = heights - (slope * charges + offset)
    return float(np.max(np.abs(residue)) / np.max(np.abs(heights)) * 100)


def enc_electrons(noise_rms, height, charge):
    """Output noise over the peak per electron of a known charge."""
    if height <= 0 or charge <= 0 or noise_rms < 0:
        raise MeasureError("ENC needs a positive height and charge and a real noise")
    return noise_rms / (height / (charge / ELECTRON))


def settle_time(t, y, t_start, band, final=None):
    """Time from t_start until y stays within band (a fraction) of its final value."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    target = y[-1] if final is None else final
    if target == 0:
        raise MeasureError("the final value is zero, so a relative band has no meaning")
    outside = np.abs(y - target) > band * abs(target)
    outside &= t >= t_start
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(t) - 1:
        raise MeasureError("the signal is still outside its band at the end of the run")
    return float(t[last + 1] - t_start)


def baseline_settle(t, v, final, t_start, limit):
    """Time from t_start until v stays within limit (in volts) of final.

    Returns None when the baseline is still off at the end of the run."""
    t = np.asarray(t, float)
    outside = (np.abs(np.asarray(v, float) - final) > limit) & (t >= t_start)
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(t) - 1:
        return None
    return float(t[last + 1] - t_start)


def gain_settle(hit_times, ratios, t_start, limit):
    """Earliest hit time from which every later hit is within limit of steady state.

    Returns None when the last hit is still off."""
    order = np.argsort(hit_times)
    hit_times = np.asarray(hit_times, float)[order]
    ratios = np.asarray(ratios, float)[order]
    good = np.abs(ratios - 1) <= limit
    if not good[-1]:
        return None
    first = len(good) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return float(hit_times[first] - t_start)


def _crossing(f, gain):
    """Frequency where |gain| falls through 1, by log interpolation."""
    magnitude = np.abs(gain)
    above = magnitude >= 1
    for index in range(len(f) - 1):
        if above[index] and not above[index + 1]:
            x0, x1 = np.log(f[index]), np.log(f[index + 1])
            y0, y1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
            return float(np.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0))), index
    raise MeasureError("the loop gain never falls through unity in the swept band")


def phase_margin(f, closed, ideal, f_start):
    """Phase margin of T, where the closed loop is ideal T / (1 + T)."""
    f = np.asarray(f, float)
    ratio = np.asarray(closed, complex) / np.asarray(ideal, complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = ratio / (1 - ratio)
    # the fit point itself reads as an infinite loop gain
    keep = (f > f_start) & np.isfinite(loop)
    f, loop = f[keep], loop[keep]
    crossing, index = _crossing(f, loop)
    phase = np.unwrap(np.angle(loop))
    # fold the start into (-pi, pi] so a loop that starts at 0 degrees reads so
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    x0, x1 = np.log(f[index]), np.log(f[index + 1])
    at = phase[index] + (np.log(crossing) - x0) * (phase[index + 1] - phase[index]) / (x1 - x0)
    return crossing, float(180 + np.degrees(at))


def ideal_transimpedance(f, closed, f_fit):
    """-1/(G + jwC) of the feedback pair, read off the closed loop at f_fit."""
    f = np.asarray(f, float)
    closed = np.asarray(closed, complex)
    index = int(np.argmin(np.abs(f - f_fit)))
    admittance = -1 / closed[index]
    conductance = admittance.real
    capacitance = admittance.imag / (2 * np.pi * f[index])
    if capacitance <= 0:
        raise MeasureError("the closed loop does not look like a capacitive feedback at f_fit")
    return -1 / (conductance + 2j * np.pi * f * capacitance)


def ideal_shaper(f, closed, f_low, f_high):
    """-s a / ((1 + s t1)(1 + s t2)), whose inverse -(1/(s a) + b + c s) is read at two frequencies."""
    f = np.asarray(f, float)
    closed = np.asarray(closed, complex)
    picks = [int(np.argmin(np.abs(f - value))) for value in (f_low, f_high)]
    omega = 2 * np.pi * f[picks]
    inverse = -1 / closed[picks]
    # imaginary part: -1/(w a) + c w at each of the two frequencies
    matrix = np.array([[-1 / omega[0], omega[0]], [-1 / omega[1], omega[1]]])
    reciprocal_a, c = np.linalg.solve(matrix, inverse.imag)
    b = float(np.mean(inverse.real))
    if reciprocal_a <= 0 or c <= 0:
        raise MeasureError("the closed loop does not look like a CR-RC shaper at the fit frequencies")
    s = 2j * np.pi * f
    return -1 / (reciprocal_a / s + b + c * s)
