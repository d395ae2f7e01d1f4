"""Comparator offset and noise estimates"""

import math
from typing import NamedTuple

import numpy as np

from suiva_sar.arrays import finite_vector, positive_scalar

_erfc = np.vectorize(math.erfc, otypes=[float])


class OffsetNoise(NamedTuple):
    offset_v: float
    sigma_v: float


def _lower_tail(z):
    return 0.5 * _erfc(-z / math.sqrt(2))


def _upper_tail(z):
    return 0.5 * _erfc(z / math.sqrt(2))


def _density(z):
    return np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)


def _quantile(probability):
    low = np.full(probability.shape, -40.0)
    high = np.full(probability.shape, 40.0)
    for _ in range(80):
        middle = 0.5 * (low + high)
        below = _lower_tail(middle) < probability
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return 0.5 * (low + high)


def _log_likelihood(intercept, slope, x, ones, trials):
    eta = intercept + slope * x
    lower = np.maximum(_lower_tail(eta), 1e-300)
    upper = np.maximum(_upper_tail(eta), 1e-300)
    return float(np.sum(ones * np.log(lower) + (trials - ones) * np.log(upper)))


def fit_decisions(inputs_v, decisions):
    """Fit the cumulative Gaussian P(1) = Phi((Vid + Vos) / sigma) to comparator decisions.

    inputs_v holds the differential input of every decision and decisions the 0/1 results,
    so a sweep of n decisions per level repeats each level n times. The offset has the sign
    used by trim.search_trim: the comparator decides 1 when Vid + Vos > 0, so half of the
    decisions are 1 at Vid = -Vos. Returns OffsetNoise(offset_v, sigma_v), found by maximum
    likelihood.
    """
    inputs = finite_vector("inputs_v", inputs_v)
    bits = finite_vector("decisions", decisions, size=inputs.size)
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("decisions must be 0 or 1")

    # group decisions by input level
    levels, index = np.unique(inputs, return_inverse=True)
    trials = np.bincount(index).astype(float)
    ones = np.bincount(index, weights=bits)
    zeros = trials - ones
    if not np.any(ones) or not np.any(zeros) or levels[zeros > 0].max() <= levels[ones > 0].min():
        raise ValueError("no decision of 0 lies above a decision of 1, so the noise is not resolved")

    # normalise the input axis
    center = float(np.mean(levels))
    scale = float(np.ptp(levels))
    x = (levels - center) / scale

    # start from a line through the probits of every level
    probits = _quantile((ones + 0.5) / (trials + 1))
    slope, intercept = np.polyfit(x, probits, 1, w=np.sqrt(trials))
    if slope <= 0:
        raise ValueError("decisions do not rise with the input; check the input sign")

    # refine by Fisher scoring with step halving
    likelihood = _log_likelihood(intercept, slope, x, ones, trials)
    for _ in range(200):
        eta = intercept + slope * x
        lower = np.maximum(_lower_tail(eta), 1e-300)
        upper = np.maximum(_upper_tail(eta), 1e-300)
        density = _density(eta)
        residual = (ones - trials * lower) * density / (lower * upper)
        weight = trials * density**2 / (lower * upper)
        score = np.array([residual.sum(), (residual * x).sum()])
        fisher = np.array([[weight.sum(), (weight * x).sum()], [(weight * x).sum(), (weight * x * x).sum()]])
        try:
            step = np.linalg.solve(fisher, score)
        except np.linalg.LinAlgError as error:
            raise ValueError("probit fit lost its curvature") from error
        for _ in range(60):
            trial_intercept, trial_slope = intercept + step[0], slope + step[1]
            trial_likelihood = _log_likelihood(trial_intercept, trial_slope, x, ones, trials)
            if trial_likelihood >= likelihood - 1e-12:
                break
            step = step / 2
        else:
            raise ValueError("probit fit failed to improve")
        intercept, slope, likelihood = trial_intercept, trial_slope, trial_likelihood
        if abs(step[0]) < 1e-10 and abs(step[1]) < 1e-10 * abs(slope):
            break
    else:
        raise ValueError("probit fit did not converge")
    if slope <= 0:
        raise ValueError("decisions fall with the input; check the input sign")

    sigma = scale / slope
    return OffsetNoise(offset_v=float(intercept * sigma - center), sigma_v=float(sigma))


def window_sigma(frequency_hz, vin_density, window_s):
    """Return the noise estimate sigma = sqrt(S_vin / (2 T_int)) for an integration window T_int.

    vin_density is the input-referred amplitude density in V/sqrt(Hz) at each frequency, as
    .noise writes inoise_spectrum. S_vin is the power density weighted by the window's own
    response sinc^2(pi f T_int), normalised to unit area, so a white density S gives exactly
    sqrt(S / (2 T_int)) and a flicker corner is counted as far as the window passes it.
    The sweep must reach below 0.01 / T_int and above 10 / T_int. The density is held flat
    beyond both ends of the sweep.
    """
    frequency = finite_vector("frequency_hz", frequency_hz, minimum=2)
    amplitude = finite_vector("vin_density", vin_density, size=frequency.size)
    window = positive_scalar("window_s", window_s)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency_hz must be positive and increasing")
    if np.any(amplitude < 0):
        raise ValueError("vin_density must not be negative")
    if frequency[0] > 0.01 / window or frequency[-1] < 10 / window:
        raise ValueError(
            f"sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
            f"{0.01 / window:.3g} to {10 / window:.3g} Hz for a {window:.3g} s window"
        )
    power = amplitude**2

    # resolve the sinc lobes on a uniform grid, then use their mean beyond the cutoff
    cutoff = 64 / window
    uniform = np.arange(1, 64 * 32 + 1) / (32 * window)
    grid = np.union1d(np.concatenate(([0.0], uniform[uniform < frequency[-1]])), frequency)
    log_power = np.log(np.maximum(power, 1e-300))
    inside = np.exp(np.interp(np.log(np.maximum(grid, frequency[0])), np.log(frequency), log_power))
    envelope = 0.5 / (math.pi * np.maximum(grid, cutoff) * window) ** 2
    response = np.where(grid <= cutoff, np.sinc(grid * window) ** 2, envelope)
    weighted = inside * response
    variance = np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(grid))

    # add the tail above the sweep
    variance += power[-1] / (2 * math.pi**2 * window**2 * frequency[-1])
    return math.sqrt(float(variance))
