"""Code-density linearity"""

import functools
from dataclasses import dataclass

import numpy as np

from suiva_sar.arrays import finite_vector
from suiva_sar.weights import LSB_V, WEIGHTS, convert

CODES = sum(WEIGHTS) + 1


@dataclass(frozen=True)
class Linearity:
    """Code-density result, every array indexed by output code.

    transitions_v[k] is the input at which code k begins (NaN for code 0). lsb_v is the
    end-point code width, (T[1023] - T[1]) / 1022. dnl[k] is the width of code k in lsb_v
    minus 1, and the end codes, which take the overrange, are given 0. inl[k] is the
    end-point INL of transition k in lsb_v, the running sum of the DNL, so inl[0] = inl[1] =
    inl[1023] = 0 and a late transition is positive. missing_codes lists the inner codes
    that never occurred.
    """

    histogram: np.ndarray
    transitions_v: np.ndarray
    lsb_v: float
    dnl: np.ndarray
    inl: np.ndarray
    missing_codes: tuple

    @property
    def gain_error(self):
        return self.lsb_v / LSB_V - 1

    @property
    def worst_dnl(self):
        return float(self.dnl[np.argmax(np.abs(self.dnl))])

    @property
    def worst_inl(self):
        return float(self.inl[np.argmax(np.abs(self.inl))])


def histogram_of(codes):
    """Count a list of output codes into a histogram of every code."""
    values = finite_vector("codes", codes)
    if np.any(values != np.round(values)) or values.min() < 0 or values.max() >= CODES:
        raise ValueError(f"codes must be whole numbers from 0 to {CODES - 1}")
    return np.bincount(values.astype(int), minlength=CODES)


def code_density(start_v, stop_v, codes=None, histogram=None):
    """Analyse a linear ramp from start_v to stop_v, given as its codes or as their histogram.

    The ramp must be sampled at a uniform rate and must overrange both ends, so codes 0 and
    1023 both occur.
    """
    if (codes is None) == (histogram is None):
        raise ValueError("give either codes or histogram")
    if codes is not None:
        counts = histogram_of(codes)
    else:
        counts = finite_vector("histogram", histogram, size=CODES)
        if np.any(counts < 0) or np.any(counts != np.round(counts)):
            raise ValueError("histogram counts must be whole and not negative")
    try:
        start = float(start_v)
        stop = float(stop_v)
    except (TypeError, ValueError) as error:
        raise ValueError(f"ramp levels must be numbers, got {start_v} and {stop_v}") from error
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise ValueError(f"ramp must rise through finite levels, got {start_v} to {stop_v}")
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("ramp does not overrange both end codes")

    # place the transitions from the cumulative counts
    counts = np.asarray(counts, dtype=float)
    below = np.cumsum(counts)[:-1]
    transitions = np.full(CODES, np.nan)
    transitions[1:] = start + (stop - start) * below / counts.sum()

    # normalise to the end-point code width
    lsb = (transitions[-1] - transitions[1]) / (CODES - 2)
    dnl = np.zeros(CODES)
    dnl[1:-1] = np.diff(transitions[1:]) / lsb - 1
    inl = np.zeros(CODES)
    inl[1:] = (transitions[1:] - transitions[1]) / lsb - np.arange(CODES - 1)

    missing = tuple(int(code) for code in np.flatnonzero(counts[1:-1] == 0) + 1)
    return Linearity(
        histogram=counts.astype(int),
        transitions_v=transitions,
        lsb_v=float(lsb),
        dnl=dnl,
        inl=inl,
        missing_codes=missing,
    )


@functools.cache
def _ideal_decisions():
    return tuple(convert((code - CODES // 2 + 0.5) * LSB_V)[1] for code in range(CODES))


def deciding_step(code):
    """Return the decision (1 to 11) whose threshold the ideal converter crosses into this code."""
    if not 1 <= code < CODES:
        raise ValueError(f"code {code} has no lower transition")
    below, above = _ideal_decisions()[code - 1], _ideal_decisions()[code]
    return next(index + 1 for index, (old, new) in enumerate(zip(below, above)) if old != new)
