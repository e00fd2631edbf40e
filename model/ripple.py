"""Chance of a false trip under square ripple on the rail.

The comparator sees the rail through the divider and its filter (a first-order
lag tau), against VREF, which carries what the bandgap lets through of the
ripple. GOOD falls only when COK has stayed low for the deglitch time, so a
false trip needs the filtered rail under the part's threshold for one whole
deglitch window. Where the waveform alone does not do that, the noise at the
comparator, band-limited by the deglitch, must cover the margin that is left
in the window; each window of the period is one independent try.
"""

import math

import numpy as np

STEPS = 4000


def filtered_square(vmean, vpp, freq, tau, steps=STEPS):
    """One period of square ripple through a first-order lag, in steady state.

    Returns (time, level); the low half starts at time 0.
    """
    if vpp < 0 or freq <= 0 or tau <= 0:
        raise ValueError("amplitude must be non-negative, frequency and tau positive")
    period = 1 / freq
    half = period / 2
    amp = vpp / 2
    swing = amp * math.tanh(period / (4 * tau))
    time = np.linspace(0, period, steps, endpoint=False)
    low = time < half
    level = np.empty(steps)
    level[low] = (vmean - amp) + (amp + swing) * np.exp(-time[low] / tau)
    level[~low] = (vmean + amp) - (amp + swing) * np.exp(-(time[~low] - half) / tau)
    return time, level


def window_highs(time, level, window):
    """Highest level in each window of length `window` that starts on a
    multiple of `window` (the waveform is periodic); one window at least."""
    period = time[1] - time[0] + time[-1]
    step = period / len(time)
    span = max(1, int(round(window / step)))
    count = max(1, int(period // window))
    extended = np.concatenate([level] * (span // len(level) + 2))
    starts = (np.arange(count) * window / step).astype(int)
    return np.array([extended[s:s + span + 1].max() for s in starts])


def lowest_window_high(time, level, window):
    """Lowest of the window highs over every start: the waveform's best try."""
    period = time[1] - time[0] + time[-1]
    step = period / len(time)
    span = max(1, int(round(window / step)))
    extended = np.concatenate([level] * (span // len(level) + 2))
    highs = np.array([extended[s:s + span + 1].max() for s in range(len(level))])
    return float(highs.min())


def q_function(x):
    """Upper tail of the unit normal."""
    return np.vectorize(lambda v: 0.5 * math.erfc(v / math.sqrt(2)))(x)


def chance(trips, vmean, vpp, freq, tau, t_deglitch, sigma_noise, ref_share, t_obs=1.0):
    """Share of parts (model samples of the falling trip, rail volts) that trip
    falsely within t_obs seconds of ripple.

    sigma_noise is the noise at the comparator referred to the rail; ref_share
    is the share of the ripple that reaches VREF, which raises the threshold by
    ref_share * vpp / 2 referred to the rail during the low half.
    """
    trips = np.asarray(trips, dtype=float)
    if trips.size == 0:
        raise ValueError("no trips given")
    time, level = filtered_square(vmean, vpp, freq, tau)
    best = lowest_window_high(time, level, t_deglitch)
    highs = window_highs(time, level, t_deglitch)
    thresholds = trips + ref_share * vpp / 2
    result = np.where(best < thresholds, 1.0, 0.0)
    if sigma_noise > 0:
        for index in np.flatnonzero(result == 0):
            tries = q_function((highs - thresholds[index]) / sigma_noise)
            per_period = float(np.sum(np.log1p(-np.minimum(tries, 1 - 1e-16))))
            result[index] = -math.expm1(freq * t_obs * per_period)
    return float(np.mean(result))
