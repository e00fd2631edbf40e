"""Noise at the comparator's input, integrated from .noise densities.

ngspice has no periodic noise analysis and its devices are silent in
transient, so this is an estimate from small-signal .noise runs at the trip.
"""

import numpy as np


def deglitch_band(t_deglitch):
    """Noise bandwidth that a deglitch of t_deglitch lets through: 1/(2 t)."""
    if t_deglitch <= 0:
        raise ValueError("the deglitch time must be positive")
    return 1 / (2 * t_deglitch)


def rms(freq, density, f_low, f_high, points=2000):
    """sqrt of the integral of density^2 from f_low to f_high (density in V/sqrt(Hz)).

    The density is interpolated on log axes; the band must lie inside freq.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise ValueError("frequency and density must be equal arrays of two or more points")
    if np.any(np.diff(freq) <= 0) or np.any(freq <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("a density is negative or not finite")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise ValueError(f"band {f_low:g}-{f_high:g} Hz is outside {freq[0]:g}-{freq[-1]:g} Hz")
    grid = np.geomspace(f_low, f_high, points)
    floor = 1e-30
    level = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density + floor)))
    power = level ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))


def total(*parts):
    """Uncorrelated sources add in power."""
    return float(np.sqrt(np.sum(np.square(parts))))
