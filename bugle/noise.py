"""Output noise of the noise bench, split by frequency band and by block."""

import numpy as np

from bugle.waves import MeasureError, read_assignments, read_wrdata

BAND_EDGES = (10e3, 1e6)
BANDS = ("low", "mid", "high")
BLOCKS = ("bias", "csa", "shaper", "inject", "buffer", "detector")
TOTAL = "onoise_total"
SUM_TOLERANCE = 0.01


def _segment_power(f1, f2, s1, s2):
    """Integral of a power-law density through (f1, s1) and (f2, s2), as ngspice does it."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = np.log(s2 / s1) / np.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * np.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def _density_at(f, power, at):
    index = int(np.searchsorted(f, at)) - 1
    f1, f2 = f[index], f[index + 1]
    s1, s2 = power[index], power[index + 1]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (at - f1) / (f2 - f1)
    return s1 * (at / f1) ** (np.log(s2 / s1) / np.log(f2 / f1))


def band_power(f, density, low, high):
    """Integral of density squared (V^2) from low to high, clipped to the swept range."""
    f = np.asarray(f, float)
    density = np.asarray(density, float)
    if f.shape != density.shape or f.size < 2:
        raise MeasureError("a noise spectrum needs two points or more, one density each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise MeasureError("the noise spectrum holds values that are not numbers")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("the noise spectrum's frequencies must be positive and rising")
    if np.any(density < 0):
        raise MeasureError("the noise spectrum holds a negative density")
    power = density ** 2
    low, high = max(low, f[0]), min(high, f[-1])
    if high <= low:
        return 0.0
    inner = (f > low) & (f < high)
    points = np.concatenate(([low], f[inner], [high]))
    values = np.concatenate(([_density_at(f, power, low) if low > f[0] else power[0]],
                             power[inner],
                             [_density_at(f, power, high) if high < f[-1] else power[-1]]))
    return float(sum(_segment_power(points[k], points[k + 1], values[k], values[k + 1])
                     for k in range(len(points) - 1)))


def band_powers(f, density, edges=BAND_EDGES):
    """Noise power below, between and above the band edges."""
    bounds = (0.0,) + tuple(edges) + (np.inf,)
    return {name: band_power(f, density, bounds[k], bounds[k + 1])
            for k, name in enumerate(BANDS)}


def read_spectrum(path):
    wave = read_wrdata(path, ["onoise"])
    return wave["x"], wave["onoise"]


def read_parts(path):
    """onoise_total and, for every device, its integrated noise and the flicker part of it
    (V rms), from 'print all'."""
    values = {}
    for key, value, line in read_assignments(path, lambda key: key.startswith(TOTAL),
                                             "noise listing"):
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: '{line}' is not a noise voltage")
        values[key] = value
    if TOTAL not in values:
        raise MeasureError(f"{path}: no {TOTAL}")
    total = values.pop(TOTAL)
    devices = {}
    for key, value in values.items():
        # the thermal, flicker and resistance parts follow their device's own entry
        if key.rpartition(".")[0] in values:
            continue
        stem, _, part = key.rpartition("_")
        if part in ("thermal", "1overf") and stem in values:
            continue
        flicker = values.get(key + ".1overf", values.get(key + "_1overf", 0.0))
        devices[key[len(TOTAL) + 1:]] = (value, flicker)
    if not devices:
        raise MeasureError(f"{path}: no device entries beside {TOTAL}")
    return total, devices


def read_totals(path):
    """onoise_total and the integrated noise (V rms) of every device, from 'print all'."""
    total, devices = read_parts(path)
    return total, {device: rms for device, (rms, _) in devices.items()}


def instance_path(device):
    """Instances from the top of the bench: m.xdut.xcsa.xpair.msky130_fd_pr__pfet_01v8 gives
    xdut.xcsa.xpair. A device of the bench itself (rfs) is its own path."""
    parts = device.split(".")
    if len(parts) == 1:
        return tuple(parts)
    # type letter, instances, then the element inside the kit's subcircuit
    return tuple(parts[1:-1])


def block_of(path):
    if len(path) >= 2 and path[0] == "xdut" and path[1].startswith("x"):
        return path[1][1:]
    if path and path[0] == "xdetector":
        return "detector"
    if len(path) == 1 and not path[0].startswith("x"):
        return "bench"
    raise MeasureError(f"{'.'.join(path)} belongs to no block of the channel or the bench")


def instance_powers(devices):
    """Noise power of every instance, whose kit subcircuit may hold several noisy elements."""
    powers = {}
    for device, value in devices.items():
        path = instance_path(device)
        powers[path] = powers.get(path, 0.0) + value ** 2
    return powers


def block_powers(devices):
    powers = {}
    for path, power in instance_powers(devices).items():
        block = block_of(path)
        powers[block] = powers.get(block, 0.0) + power
    missing = [block for block in BLOCKS if block not in powers]
    if missing:
        raise MeasureError(f"no noise entries for {', '.join(missing)}")
    return powers


def check_sum(powers, total, what):
    """The powers must add up to total squared within SUM_TOLERANCE."""
    if total <= 0:
        raise MeasureError("the total output noise is not positive")
    ratio = sum(powers.values()) / total ** 2
    if abs(ratio - 1) > SUM_TOLERANCE:
        raise MeasureError(f"the {what} add up to {ratio:.4f} of the total noise power")


def largest(devices, count):
    """The count noisiest instances as (label, rms), largest first."""
    ranked = sorted(instance_powers(devices).items(), key=lambda item: item[1], reverse=True)
    return [(label(path), float(np.sqrt(power))) for path, power in ranked[:count]]


def label(path):
    """A figure name for an instance: xdut.xbias.xcoren1 gives bias_coren1."""
    if path[0] == "xdut":
        path = path[1:]
    words = [part[1:] if part.startswith("x") else part for part in path]
    return "_".join(word.lower() for word in words)
