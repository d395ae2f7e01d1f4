"""Offset and noise estimate tests"""

import math

import numpy as np
import pytest

from suiva_sar.noise import fit_decisions, window_sigma

LEVELS_V = np.linspace(-2e-3, 2e-3, 41)


def swept_decisions(offset_v, sigma_v, per_level=200, seed=3):
    """Decisions of a comparator with a Gaussian input-referred noise, per_level at each level."""
    generator = np.random.default_rng(seed)
    inputs = np.repeat(LEVELS_V, per_level)
    decisions = (inputs + offset_v + generator.normal(0.0, sigma_v, inputs.size) > 0).astype(int)
    return inputs, decisions


@pytest.mark.parametrize("offset_v, sigma_v", [(0.7e-3, 0.4e-3), (-0.7e-3, 0.4e-3), (0.2e-3, 0.15e-3), (-1.1e-3, 0.25e-3)])
def test_fit_recovers_offset_and_sigma(offset_v, sigma_v):
    fit = fit_decisions(*swept_decisions(offset_v, sigma_v))
    assert fit.offset_v == pytest.approx(offset_v, abs=0.05e-3)
    assert fit.sigma_v == pytest.approx(sigma_v, rel=0.1)


def test_fit_accepts_unsorted_single_decisions():
    generator = np.random.default_rng(11)
    inputs = generator.uniform(-2e-3, 2e-3, 8000)
    decisions = (inputs - 0.4e-3 + generator.normal(0.0, 0.3e-3, inputs.size) > 0).astype(int)
    fit = fit_decisions(inputs, decisions)
    assert fit.offset_v == pytest.approx(-0.4e-3, abs=0.03e-3)
    assert fit.sigma_v == pytest.approx(0.3e-3, rel=0.1)


def test_fit_rejects_bad_decisions():
    inputs, decisions = swept_decisions(0.1e-3, 0.3e-3)
    with pytest.raises(ValueError):
        fit_decisions(inputs, decisions[:-1])
    with pytest.raises(ValueError):
        fit_decisions([], [])
    with pytest.raises(ValueError):
        fit_decisions(None, decisions)
    with pytest.raises(ValueError):
        fit_decisions(inputs, np.where(decisions == 1, 2, 0))
    with pytest.raises(ValueError):
        fit_decisions(np.where(inputs > 1e-3, np.nan, inputs), decisions)
    with pytest.raises(ValueError):
        fit_decisions(inputs.reshape(41, -1), decisions.reshape(41, -1))


def test_fit_rejects_unresolved_or_falling_decisions():
    inputs = np.repeat(LEVELS_V, 50)
    with pytest.raises(ValueError):
        fit_decisions(inputs, (inputs + 0.3e-3 > 0).astype(int))
    falling_inputs, decisions = swept_decisions(0.2e-3, 0.4e-3)
    with pytest.raises(ValueError):
        fit_decisions(-falling_inputs, decisions)


FREQUENCY_HZ = np.logspace(0, 11, 221)


@pytest.mark.parametrize("window_s", (1e-6, 100e-9, 30e-9))
def test_white_density(window_s):
    # 0.3 mV over the window needs S = 2 T sigma^2
    amplitude = math.sqrt(2 * window_s * (0.3e-3) ** 2)
    sigma = window_sigma(FREQUENCY_HZ, np.full(FREQUENCY_HZ.size, amplitude), window_s)
    assert sigma == pytest.approx(0.3e-3, rel=2e-3)


def test_sigma_scales_with_window():
    density = np.full(FREQUENCY_HZ.size, 50e-9)
    short = window_sigma(FREQUENCY_HZ, density, 25e-9)
    long = window_sigma(FREQUENCY_HZ, density, 100e-9)
    assert short / long == pytest.approx(2.0, rel=2e-3)
    assert long == pytest.approx(50e-9 / math.sqrt(2 * 100e-9), rel=2e-3)


def band(low_hz, high_hz, amplitude):
    """A density of amplitude between low_hz and high_hz and practically nothing elsewhere."""
    edges = [low_hz * (1 - 1e-9), low_hz, high_hz, high_hz * (1 + 1e-9)]
    frequency = np.union1d(FREQUENCY_HZ, edges)
    density = np.where((frequency >= low_hz) & (frequency <= high_hz), amplitude, 1e-18)
    return frequency, density


def test_low_band_passes_whole():
    # a band far below 1/T is integrated with unit weight
    window = 100e-9
    frequency, density = band(1.0, 1e4, 200e-9)
    assert window_sigma(frequency, density, window) == pytest.approx(200e-9 * math.sqrt(1e4), rel=5e-3)


def test_window_response_shape():
    # sinc^2 is (2/pi)^2 at f = 1/(2T) and zero at f = 1/T
    window = 100e-9
    width = 1e4
    frequency, density = band(5e6 - width / 2, 5e6 + width / 2, 1e-6)
    expected = 1e-6 * math.sqrt(width) * 2 / math.pi
    assert window_sigma(frequency, density, window) == pytest.approx(expected, rel=5e-3)
    frequency, density = band(1e7 - width / 2, 1e7 + width / 2, 1e-6)
    assert window_sigma(frequency, density, window) < 0.02 * expected


def test_density_rejects_bad_input():
    density = np.full(FREQUENCY_HZ.size, 50e-9)
    with pytest.raises(ValueError):
        window_sigma(FREQUENCY_HZ, density[:-1], 100e-9)
    with pytest.raises(ValueError):
        window_sigma([], [], 100e-9)
    with pytest.raises(ValueError):
        window_sigma(FREQUENCY_HZ[::-1], density, 100e-9)
    with pytest.raises(ValueError):
        window_sigma(FREQUENCY_HZ, np.where(FREQUENCY_HZ > 1e6, np.inf, 50e-9), 100e-9)
    with pytest.raises(ValueError):
        window_sigma(FREQUENCY_HZ, -density, 100e-9)
    for window in (0.0, -1e-7, math.nan, None):
        with pytest.raises(ValueError):
            window_sigma(FREQUENCY_HZ, density, window)
    with pytest.raises(ValueError):
        window_sigma(FREQUENCY_HZ[FREQUENCY_HZ < 1e7], density[FREQUENCY_HZ < 1e7], 100e-9)
    with pytest.raises(ValueError):
        window_sigma(FREQUENCY_HZ[FREQUENCY_HZ > 1e6], density[FREQUENCY_HZ > 1e6], 100e-9)
