"""Small-signal model of the channel: CSA, CR-RC shaper and buffer, and its noise as ENC."""
from dataclasses import dataclass, replace

import numpy as np
from scipy import signal

from bugle.measure import ELECTRON
from bugle.waves import MeasureError



@dataclass(frozen=True)
class Channel:
    """Parameters of the channel, each as the transistors and the netlist set it."""
    cf: float  # CSA feedback capacitance, F
    c_input: float  # capacitance at IN besides the strip, F
    rf_conductance: float  # small-signal conductance of Rf, S
    a0: float  # CSA open-loop gain seen from IN below its pole, loaded by the shaper
    csa_unity: float  # the CSA's open-loop unity-gain frequency, Hz
    r_series: float  # drive to C1: the CSA output resistor and R1, Ohm
    c1: float  # F
    r2: float  # demagnified feedback resistor, Ohm
    c2: float  # F
    ota_gain: float  # shaper OTA, X to SHOUT, at low frequency
    ota_unity: float  # its unity-gain frequency, Hz
    x_conductance: float = 0.0  # at X to ground, besides R2, S
    x_capacitance: float = 0.0  # at X to ground, F
    buffer_gain: float = 1.0
    buffer_lag: float = 0.0  # s

    @property
    def tau1(self):
        return self.r_series * self.c1

    @property
    def tau2(self):
        return self.r2 * self.c2


def _poly(*factors):
    result = np.array([1.0])
    for factor in factors:
        result = np.polymul(result, np.asarray(factor, float))
    return result


def beta(channel, cd):
    return channel.cf / (cd + channel.c_input + channel.cf)


def charge_kept(channel, cd):
    """Fraction of the charge left on the strip, 1/(A0 beta); negative when IN moves against
    the charge, as it does when the reference side of the input pair follows the output."""
    return 1 / (channel.a0 * beta(channel, cd))


def transimpedance(channel, cd):
    """Charge-current to drive, V/A, as numerator and denominator in s (sign dropped).

    Z = 1 / ((s Cf + G)(1 + 1/(A0 beta) + s/(beta w_u))).
    """
    loop_unity = 2 * np.pi * channel.csa_unity * beta(channel, cd)
    numerator = np.array([1.0])
    denominator = _poly([channel.cf, channel.rf_conductance],
                        [1 / loop_unity, 1 + charge_kept(channel, cd)])
    return numerator, denominator


def shaper(channel):
    """Inverting CR-RC around the OTA, as numerator and denominator in s (sign dropped).

    H = Y1 / (Y2 + (Y1 + Y2 + Yx) / A), with Y1 = s C1 / (1 + s t1), Y2 = (1 + s t2) / R2,
    Yx = Gx + s Cx at X and 1/A = 1/A0 + s/w_u; a perfect OTA leaves s C1 R2 / ((1 + s t1)(1 + s t2)).
    """
    ideal_den = _poly([channel.tau1, 1], [channel.tau2, 1])
    loading = np.polyadd(np.polyadd([channel.c1 * channel.r2, 0], ideal_den),
                         _poly([channel.x_capacitance * channel.r2, channel.x_conductance * channel.r2],
                               [channel.tau1, 1]))
    reciprocal_gain = [1 / (2 * np.pi * channel.ota_unity), 1 / channel.ota_gain]
    numerator = np.array([channel.c1 * channel.r2, 0.0])
    denominator = np.polyadd(ideal_den, np.polymul(loading, reciprocal_gain))
    return numerator, denominator


def chain(channel, cd, output="shout"):
    """Charge-current at IN to the pulse height at SHOUT or BUF, as (numerator, denominator).

    SHOUT pulses down; heights are given as positive numbers.
    """
    z_num, z_den = transimpedance(channel, cd)
    s_num, s_den = shaper(channel)
    numerator, denominator = np.polymul(z_num, s_num), np.polymul(z_den, s_den)
    if output == "buf":
        numerator = numerator * channel.buffer_gain
        denominator = np.polymul(denominator, [channel.buffer_lag, 1])
    elif output != "shout":
        raise ValueError(f"no output {output}")
    return _reduced(numerator, denominator)


def _reduced(numerator, denominator):
    """Drops leading zero terms (a lag of zero) and a factor s common to both."""
    numerator = np.trim_zeros(np.asarray(numerator, float), "f")
    denominator = np.trim_zeros(np.asarray(denominator, float), "f")
    while numerator.size > 1 and denominator.size > 1 and numerator[-1] == 0 and denominator[-1] == 0:
        numerator, denominator = numerator[:-1], denominator[:-1]
    return numerator, denominator


def pulse(channel, cd, charge, t, output="shout"):
    """Pulse of a charge arriving at t = 0."""
    numerator, denominator = chain(channel, cd, output)
    scale = denominator[0]
    system = signal.lti(numerator / scale, denominator / scale)
    _, response = signal.impulse(system, T=np.asarray(t, float))
    return charge * response


def peak(t, v):
    """Height and time of the largest sample, refined by the parabola through its neighbours."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 3 or not np.all(np.isfinite(v)):
        raise MeasureError("a pulse needs three finite samples or more")
    index = int(np.argmax(v))
    if index in (0, t.size - 1):
        raise MeasureError("the pulse peaks at the end of its time span")
    y0, y1, y2 = v[index - 1:index + 2]
    curvature = y0 - 2 * y1 + y2
    shift = 0.5 * (y0 - y2) / curvature if curvature < 0 else 0.0
    step = t[index + 1] - t[index]
    return float(y1 - 0.25 * (y0 - y2) * shift), float(t[index] + shift * step)


def pulse_peak(channel, cd, charge, output="shout", span=20e-6, points=20001):
    """Peak height (V) and peaking time (s) of the model's pulse."""
    t = np.linspace(0, span, points)
    return peak(t, pulse(channel, cd, charge, t, output))


# NOISE

def frequencies(low=1.0, high=100e6, per_decade=200):
    return np.logspace(np.log10(low), np.log10(high), int(per_decade * np.log10(high / low)) + 1)


def response(numerator, denominator, f):
    s = 2j * np.pi * np.asarray(f, float)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def weights(channel, cd, f=None):
    """Output noise power at SHOUT per unit density of each input term, V^2 per unit.

    series_white: per V^2/Hz at the CSA input; series_flicker: per V^2 of A_f/f; parallel:
    per A^2/Hz into IN. A series source e acts as a current s (C_t + Cf) e into IN.
    """
    f = frequencies() if f is None else np.asarray(f, float)
    gain = np.abs(response(*chain(channel, cd), f)) ** 2
    c_total = cd + channel.c_input + channel.cf
    series = gain * (2 * np.pi * f * c_total) ** 2
    return {"series_white": np.trapezoid(series, f),
            "series_flicker": np.trapezoid(series / f, f),
            "parallel": np.trapezoid(gain, f)}


@dataclass(frozen=True)
class Noise:
    """Noise terms of the channel: densities at the CSA input and the rest at SHOUT."""
    series_white: float  # V^2/Hz
    series_flicker: float  # A_f in V^2, density A_f / f
    parallel: float  # A^2/Hz
    fixed: float  # V^2 at SHOUT that does not depend on the strip: shaper, bias, buffer


def output_power(channel, noise, cd):
    w = weights(channel, cd)
    return (noise.series_white * w["series_white"] + noise.series_flicker * w["series_flicker"]
            + noise.parallel * w["parallel"] + noise.fixed)


def enc(channel, noise, cd):
    """ENC in electrons: the rms output over the peak of one electron."""
    height, _ = pulse_peak(channel, cd, ELECTRON)
    return float(np.sqrt(output_power(channel, noise, cd)) / height)


def densities(channel, cd, powers):
    """Noise terms whose output powers at strip cd are the given ones (V^2 at SHOUT)."""
    w = weights(channel, cd)
    for name in ("series_white", "series_flicker", "parallel", "fixed"):
        if name not in powers or not np.isfinite(powers[name]) or powers[name] < 0:
            raise MeasureError(f"no usable output noise power for {name}")
    return Noise(powers["series_white"] / w["series_white"],
                 powers["series_flicker"] / w["series_flicker"],
                 powers["parallel"] / w["parallel"], powers["fixed"])


def fit_line(cd, values):
    """Least-squares a and b of values = a + b cd, with cd in pF."""
    cd = np.asarray(cd, float)
    values = np.asarray(values, float)
    if cd.shape != values.shape or cd.size < 2 or np.unique(cd).size < 2:
        raise MeasureError("a line needs two distinct strip values or more, one value each")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values that are not numbers")
    slope, offset = np.polyfit(cd, values, 1)
    return float(offset), float(slope)


def with_ts(channel, c1_extra, c2_extra):
    """The channel with the TS parts of C1 and C2 switched in."""
    return replace(channel, c1=channel.c1 + c1_extra, c2=channel.c2 + c2_extra)


# LARGE SIGNAL

def static_heights(channel, cd, charges, current, shout):
    """Peaks with R2's large-signal curve: at the peak no current flows in C2, so SHOUT sits
    on the DC curve of SHOUT against the current into X, at the current that the linear
    peak would draw through the small-signal R2."""
    current = np.asarray(current, float)
    shout = np.asarray(shout, float)
    if current.shape != shout.shape or current.size < 3 or np.any(np.diff(current) <= 0):
        raise MeasureError("the R2 curve needs three or more rising currents, one level each")
    unit, _ = pulse_peak(channel, cd, 1.0)
    drawn = unit * np.asarray(charges, float) / channel.r2
    if np.any(drawn > current[-1]):
        raise MeasureError("a charge draws more current into X than the R2 curve covers")
    grid = np.linspace(0, min(drawn.max() * 1.05, current[-1]), 65)
    if np.any(np.diff(np.interp(grid, current, shout)) >= 0):
        raise MeasureError("SHOUT does not fall all the way along the R2 curve")
    return shout[0] - np.interp(drawn, current, shout)
