"""Trip points from the block figures, and their spread over mismatch."""

from dataclasses import dataclass

import numpy as np


def falling_trip(vref, vos, k_f):
    """Rail at which COK falls: VTRIP_fall = (VREF + Vos) / k_f."""
    return (np.asarray(vref) + np.asarray(vos)) / np.asarray(k_f)


def rising_trip(vref, vos, k_r):
    """Rail at which COK rises, on the hysteresis ratio: (VREF + Vos) / k_r."""
    return (np.asarray(vref) + np.asarray(vos)) / np.asarray(k_r)


def sweep_trip(vref, vos_ramp, k_f, rate, t_deglitch):
    """Rail at which RESET_N asserts on a falling sweep of rate (V/s).

    vos_ramp is the comparator's input at its decision on that ramp; the rail
    falls on for the deglitch time before GOOD takes VCAP down.
    """
    return falling_trip(vref, vos_ramp, k_f) - rate * t_deglitch


@dataclass
class Spread:
    """One-sigma mismatch of the three terms of the trip."""
    vref_v: float
    vos_v: float
    k_f_rel: float

    def trip_sigma(self, vref, vos, k_f):
        """First-order sigma of the falling trip (V)."""
        trip = float(falling_trip(vref, vos, k_f))
        return float(np.hypot(np.hypot(self.vref_v, self.vos_v) / k_f, trip * self.k_f_rel))


def sigma(values):
    """Sample standard deviation; at least three values, all finite."""
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise ValueError(f"{values.size} values are too few for a sigma")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    return float(np.std(values, ddof=1))


def draw(vref, vos, k_f, spread, count, seed):
    """count model samples of the falling trip, independent normal terms."""
    rng = np.random.default_rng(seed)
    vref_s = vref + spread.vref_v * rng.standard_normal(count)
    vos_s = vos + spread.vos_v * rng.standard_normal(count)
    k_f_s = k_f * (1 + spread.k_f_rel * rng.standard_normal(count))
    return falling_trip(vref_s, vos_s, k_f_s)


def three_sigma_pct(trips):
    """Three sigma of the trips about their mean, as a share of the mean (%)."""
    trips = np.asarray(trips, dtype=float)
    return 300 * sigma(trips) / float(np.mean(trips))


def window_3sigma(trips):
    """Mean less and plus three sigma (V)."""
    mean, spread = float(np.mean(trips)), 3 * sigma(trips)
    return mean - spread, mean + spread
