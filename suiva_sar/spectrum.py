"""Sine-record SNDR and SFDR"""

import math
from typing import NamedTuple

import numpy as np

from suiva_sar.arrays import finite_vector


class Sndr(NamedTuple):
    sndr_db: float
    enob: float
    signal_bin: int


class Sfdr(NamedTuple):
    sfdr_db: float
    signal_bin: int
    spur_bin: int


def _one_sided(record, cycles, leakage_bins):
    """Check a record, and return its one-sided power per bin, its signal bin and the leakage bins."""
    samples = finite_vector("record", record, minimum=16)
    if np.ptp(samples) == 0:
        raise ValueError("record is constant")
    if int(leakage_bins) != leakage_bins or leakage_bins < 0:
        raise ValueError(f"leakage_bins must be a whole number, got {leakage_bins}")
    leakage_bins = int(leakage_bins)

    # weight each one-sided bin by its share of the power
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:] *= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    nyquist = power.size - 1 if samples.size % 2 == 0 else power.size

    # find the signal
    if cycles is None:
        signal = int(np.argmax(power[1:nyquist])) + 1
    else:
        if int(cycles) != cycles:
            raise ValueError(f"cycles must be a whole number, got {cycles}")
        signal = int(cycles)
    if signal - leakage_bins < 1 or signal + leakage_bins >= nyquist:
        raise ValueError(f"signal bin {signal} with {leakage_bins} leakage bins must lie between DC and Nyquist")
    return power, signal, leakage_bins


def sndr(record, cycles=None, leakage_bins=1):
    """Return the SNDR and ENOB of a coherently sampled sine record.

    The record is taken with a rectangular window, so it must hold a whole number of input
    cycles. The signal is the bin at cycles, or the largest bin between DC and Nyquist when
    cycles is None. The signal power takes that bin and leakage_bins on each side. DC is
    excluded, and every other bin up to Nyquist counts as noise and distortion.
    """
    power, signal, leakage_bins = _one_sided(record, cycles, leakage_bins)

    # split signal from noise and distortion
    signal_power = power[signal - leakage_bins : signal + leakage_bins + 1].sum()
    noise_power = power[1:].sum() - signal_power
    if noise_power <= 0:
        return Sndr(sndr_db=math.inf, enob=math.inf, signal_bin=signal)
    ratio_db = 10 * math.log10(signal_power / noise_power)
    return Sndr(sndr_db=ratio_db, enob=(ratio_db - 1.76) / 6.02, signal_bin=signal)


def sfdr(record, cycles=None, leakage_bins=1):
    """Return the SFDR of a coherently sampled sine record, in dB below the signal.

    The signal is found and its power taken as in sndr. The spur is the largest single bin
    from bin 1 up to and including Nyquist, outside the signal and its leakage bins.
    """
    power, signal, leakage_bins = _one_sided(record, cycles, leakage_bins)

    # mask the signal and DC, then take the largest bin left
    signal_power = power[signal - leakage_bins : signal + leakage_bins + 1].sum()
    spurs = power.copy()
    spurs[0] = 0.0
    spurs[signal - leakage_bins : signal + leakage_bins + 1] = 0.0
    spur = int(np.argmax(spurs))
    if spurs[spur] <= 0:
        return Sfdr(sfdr_db=math.inf, signal_bin=signal, spur_bin=None)
    return Sfdr(sfdr_db=10 * math.log10(signal_power / spurs[spur]), signal_bin=signal, spur_bin=spur)
