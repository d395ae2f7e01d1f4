"""SNDR and SFDR tests"""

import math

import numpy as np
import pytest

from suiva_sar.spectrum import sfdr, sndr
from suiva_sar.weights import convert, ideal_code

LENGTH = 4096
CYCLES = 1901
PHASE = 2 * np.pi * np.arange(LENGTH) / LENGTH


def sine(amplitude=1.0, cycles=CYCLES):
    return amplitude * np.sin(cycles * PHASE + 0.3)


@pytest.mark.parametrize("quantiser", (ideal_code, lambda vid: convert(vid)[0]))
def test_ideal_ten_bit_sine(quantiser):
    codes = [quantiser(vid) for vid in sine(0.999)]
    result = sndr(codes)
    assert result.signal_bin == CYCLES
    assert 61.6 < result.sndr_db < 62.1
    assert result.enob == pytest.approx(10.0, abs=0.06)


def test_white_noise():
    generator = np.random.default_rng(21)
    sigma = 1e-3
    result = sndr(sine() + generator.normal(0.0, sigma, LENGTH))
    assert result.sndr_db == pytest.approx(10 * math.log10(0.5 / sigma**2), abs=0.2)
    assert result.enob == pytest.approx((result.sndr_db - 1.76) / 6.02)


def test_quantised_sine_with_noise():
    # one LSB rms of noise adds to the LSB^2/12 of quantisation
    generator = np.random.default_rng(22)
    amplitude = 511.0
    codes = np.floor(sine(amplitude) + generator.normal(0.0, 1.0, LENGTH)) + 512
    expected = 10 * math.log10(amplitude**2 / 2 / (1 + 1 / 12))
    assert sndr(codes).sndr_db == pytest.approx(expected, abs=0.2)


def test_dc_is_excluded():
    generator = np.random.default_rng(23)
    record = sine() + generator.normal(0.0, 1e-3, LENGTH)
    assert sndr(record + 300.0).sndr_db == pytest.approx(sndr(record).sndr_db, abs=1e-6)


def test_nyquist_bin_counts_once():
    error = 1e-3
    record = sine() + error * np.cos(np.pi * np.arange(LENGTH))
    assert sndr(record).sndr_db == pytest.approx(10 * math.log10(0.5 / error**2), abs=1e-6)


@pytest.mark.parametrize("larger, smaller", [(101, 403), (403, 101)])
def test_largest_tone_is_the_signal(larger, smaller):
    record = sine(1.0, larger) + sine(0.3, smaller)
    result = sndr(record)
    assert result.signal_bin == larger
    assert result.sndr_db == pytest.approx(20 * math.log10(1 / 0.3), abs=1e-6)
    assert sndr(record, cycles=smaller).sndr_db == pytest.approx(-20 * math.log10(1 / 0.3), abs=1e-6)


def test_leakage_bins():
    generator = np.random.default_rng(24)
    sigma = 1e-4
    sidebands = sine(0.01, CYCLES - 1) + sine(0.01, CYCLES + 1)
    record = sine() + sidebands + generator.normal(0.0, sigma, LENGTH)
    with_leakage = sndr(record, leakage_bins=1).sndr_db
    without = sndr(record, leakage_bins=0).sndr_db
    assert with_leakage == pytest.approx(10 * math.log10(0.5 / sigma**2), abs=0.2)
    assert without == pytest.approx(10 * math.log10(0.5 / (0.01**2 + sigma**2)), abs=0.05)


def test_rejects_bad_records():
    for record in ([], None, np.ones(LENGTH), sine()[:15], np.append(sine(), np.nan), sine().reshape(64, 64), ["a"] * 32):
        with pytest.raises(ValueError):
            sndr(record)
    for cycles in (0, LENGTH // 2, 3.5, -5):
        with pytest.raises(ValueError):
            sndr(sine(), cycles=cycles)
    for leakage in (-1, 0.5):
        with pytest.raises(ValueError):
            sndr(sine(), leakage_bins=leakage)
    with pytest.raises(ValueError):
        sndr(sine(cycles=1), cycles=1, leakage_bins=1)


def test_sfdr_of_one_spur():
    record = sine() + sine(1e-3, 403)
    result = sfdr(record)
    assert result.signal_bin == CYCLES
    assert result.spur_bin == 403
    assert result.sfdr_db == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("larger, smaller", [(101, 403), (403, 101)])
def test_sfdr_takes_the_larger_spur(larger, smaller):
    record = sine() + sine(0.02, larger) + sine(0.005, smaller)
    result = sfdr(record)
    assert result.spur_bin == larger
    assert result.sfdr_db == pytest.approx(20 * math.log10(1 / 0.02), abs=1e-6)


def test_sfdr_of_a_quantised_sine():
    # a -50 dBc third harmonic, aliased, stands above the spurs of 10-bit quantisation
    amplitude = 511.0
    phase = CYCLES * PHASE + 0.3
    codes = np.floor(amplitude * (np.sin(phase) + 10 ** (-50 / 20) * np.sin(3 * phase))) + 512
    result = sfdr(codes, cycles=CYCLES)
    assert result.spur_bin == 3 * CYCLES - LENGTH
    assert result.sfdr_db == pytest.approx(50.0, abs=0.3)


def test_sfdr_spur_at_nyquist_and_dc_excluded():
    record = 300.0 + sine() + 1e-3 * np.cos(np.pi * np.arange(LENGTH))
    result = sfdr(record)
    assert result.spur_bin == LENGTH // 2
    assert result.sfdr_db == pytest.approx(10 * math.log10(0.5 / 1e-3**2), abs=1e-6)


def test_sfdr_skips_leakage_bins():
    record = sine() + sine(0.01, CYCLES + 1) + sine(1e-3, 700)
    assert sfdr(record, leakage_bins=1).spur_bin == 700
    without = sfdr(record, leakage_bins=0)
    assert without.spur_bin == CYCLES + 1
    assert without.sfdr_db == pytest.approx(40.0, abs=1e-6)


def test_sfdr_of_the_named_signal():
    record = sine(1.0, 101) + sine(0.3, 403)
    result = sfdr(record, cycles=403)
    assert (result.signal_bin, result.spur_bin) == (403, 101)
    assert result.sfdr_db == pytest.approx(-20 * math.log10(1 / 0.3), abs=1e-6)


def test_sfdr_rejects_bad_records():
    for record in ([], None, np.ones(LENGTH), sine()[:15], np.append(sine(), np.inf), sine().reshape(64, 64),
                   ["a"] * 32):
        with pytest.raises(ValueError):
            sfdr(record)
    for cycles in (0, LENGTH // 2, 3.5, -5):
        with pytest.raises(ValueError):
            sfdr(sine(), cycles=cycles)
    for leakage in (-1, 0.5):
        with pytest.raises(ValueError):
            sfdr(sine(), leakage_bins=leakage)
