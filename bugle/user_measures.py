"""Figures of the datasheet runs that no row covers."""
import numpy as np

from bugle import measure
from bugle.waves import MeasureError


def _trace(t, v, what):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError(f"{what}: needs three or more samples with one value each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{what}: values that are not numbers")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: time runs backwards")
    return t, v


def difference(t, v, t_other, other):
    """v minus other, on the time points of v."""
    t, v = _trace(t, v, "trace")
    t_other, other = _trace(t_other, other, "reference trace")
    if t_other[0] > t[0] or t_other[-1] < t[-1]:
        raise MeasureError("the reference run does not span the run it is taken from")
    return v - np.interp(t, t_other, other)


def baseline_recovery(t, large, t_quiet, quiet, t_hit, limit):
    """Time from t_hit until the run with the hit stays within limit of the quiet run.

    Returns None when it is still off at the end of the run."""
    offset = difference(t, large, t_quiet, quiet)
    if t_hit <= t[0] or t_hit >= t[-1]:
        raise MeasureError(f"the hit at {t_hit:g} s is outside the run")
    return measure.baseline_settle(t, offset, 0.0, t_hit, limit)


def offset_at(t, large, t_quiet, quiet, times, span):
    """Mean of the run with the hit against the quiet run over span before each time."""
    offset = difference(t, large, t_quiet, quiet)
    values = []
    for time in times:
        before = (np.asarray(t) >= time - span) & (np.asarray(t) < time)
        if not np.any(before):
            raise MeasureError(f"no sample in the {span:g} s before {time:g} s")
        values.append(float(np.mean(offset[before])))
    return values


def probe_heights(t, run, t_base, base, times, window, span):
    """Heights of the probes in run, with the run without probes taken off first."""
    alone = difference(t, run, t_base, base)
    return [measure.pulse(t, alone, time, window, baseline_span=span)[0] for time in times]


def probe_recovery(times, ratios, t_hit, limit):
    """Delay from t_hit of the earliest probe from which every later one is within limit."""
    times = np.asarray(times, float)
    ratios = np.asarray(ratios, float)
    if times.shape != ratios.shape or times.size == 0:
        raise MeasureError("one ratio a probe is needed")
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise MeasureError("a probe ratio that is not a positive number")
    if np.any(times <= t_hit):
        raise MeasureError("a probe comes before the hit")
    return measure.gain_settle(times, ratios, t_hit, limit)


def linear_range(charges, heights, limit_percent):
    """Largest charge up to which the peaks keep within limit_percent of a straight line.

    For each charge of the sweep a least-squares line is fitted through every point from
    the smallest charge up to it, and its largest residue is taken in % of the largest
    height of those points (the INL of that range). The range ends before the first
    charge whose INL exceeds the limit. Returns the charge and the INL at every charge
    from the third on, in order of charge."""
    charges = np.asarray(charges, float)
    heights = np.asarray(heights, float)
    if charges.ndim != 1 or charges.shape != heights.shape or charges.size < 3:
        raise MeasureError("the range needs three or more charges with one height each")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(heights))):
        raise MeasureError("a charge or height that is not a number")
    if np.any(charges <= 0) or np.any(heights <= 0):
        raise MeasureError("charges and heights must be positive")
    order = np.argsort(charges)
    charges, heights = charges[order], heights[order]
    if np.any(np.diff(charges) == 0):
        raise MeasureError("a charge appears twice")
    inl = [(float(charges[k - 1]), measure.inl_percent(charges[:k], heights[:k]))
           for k in range(3, charges.size + 1)]
    top = None
    for charge, value in inl:
        if value > limit_percent:
            break
        top = charge
    if top is None:
        raise MeasureError(f"the three smallest charges are already off a line by more than "
                           f"{limit_percent:g}%")
    return top, inl


def gain_db(f, response, frequencies):
    """|response| in dB at each of the frequencies, which must be points of the sweep."""
    f = np.asarray(f, float)
    response = np.asarray(response, complex)
    if f.ndim != 1 or f.shape != response.shape or f.size < 2:
        raise MeasureError("the sweep needs two or more points with one value each")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("a response that is zero or not a number")
    values = []
    for frequency in frequencies:
        index = int(np.argmin(np.abs(f - frequency)))
        if abs(f[index] / frequency - 1) > 1e-6:
            raise MeasureError(f"{frequency:g} Hz is not a point of the sweep")
        values.append(float(20 * np.log10(np.abs(response[index]))))
    return values


def check_operating_point(op, settled, limit):
    """The operating point must sit where the transient settled."""
    if not (np.isfinite(op) and np.isfinite(settled)):
        raise MeasureError("an operating point or level that is not a number")
    if abs(op - settled) > limit:
        raise MeasureError(f"the operating point {op:g} V is {abs(op - settled) * 1e3:.3g} mV "
                           f"from the settled transient at {settled:g} V")
    return op - settled


def mean_current(t, current, start, stop):
    """Time average of current between start and stop."""
    t, current = _trace(t, current, "supply current")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {stop:g} s")
    span = t[inside][-1] - t[inside][0]
    return float(np.trapezoid(current[inside], t[inside]) / span)


def settled_current(t, current, start, stop, tolerance):
    """Mean of the second half of start to stop, which must be within tolerance of the first."""
    middle = (start + stop) / 2
    first = mean_current(t, current, start, middle)
    second = mean_current(t, current, middle, stop)
    if second <= 0:
        raise MeasureError("the supply does not deliver current")
    if abs(first / second - 1) > tolerance:
        raise MeasureError(f"the current still moves: {first:.4g} A then {second:.4g} A")
    return second
