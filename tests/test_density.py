"""Code-density linearity tests"""

import numpy as np
import pytest

from suiva_sar.density import CODES, code_density, deciding_step, histogram_of
from suiva_sar.weights import CAPACITORS_CU, LSB_V, WEIGHTS, convert

SAMPLES_PER_LSB = 100
SPAN_LSB = 520
START_V = -SPAN_LSB * LSB_V
STOP_V = SPAN_LSB * LSB_V


def model_codes(vid_lsb, capacitor_errors=None):
    """Monotonic conversion with the design's weights and capacitors scaled by 1 + error."""
    errors = np.zeros(len(CAPACITORS_CU)) if capacitor_errors is None else np.asarray(capacitor_errors)
    capacitors = np.asarray(CAPACITORS_CU, dtype=float) * (1 + errors)
    residue = np.array(vid_lsb, dtype=float)
    codes = np.zeros(residue.shape, dtype=int)
    for index, weight in enumerate(WEIGHTS):
        decision = residue >= 0
        codes += decision * weight
        if index < len(capacitors):
            residue += np.where(decision, -capacitors[index], capacitors[index])
    return codes


def ramp(capacitor_errors=None):
    """Codes of a slow ramp from START_V to STOP_V, one sample at the centre of each 1/100 LSB."""
    positions = (np.arange(-SPAN_LSB * SAMPLES_PER_LSB, SPAN_LSB * SAMPLES_PER_LSB) + 0.5) / SAMPLES_PER_LSB
    return model_codes(positions, capacitor_errors)


def capacitor_one(error):
    errors = np.zeros(len(CAPACITORS_CU))
    errors[0] = error
    return errors


QUANTUM = 1.5 / SAMPLES_PER_LSB


def test_model_matches_convert():
    generator = np.random.default_rng(5)
    vid_lsb = generator.uniform(-515, 515, 300)
    expected = [convert(value * LSB_V)[0] for value in vid_lsb]
    assert list(model_codes(vid_lsb)) == expected


def test_ideal_converter():
    result = code_density(START_V, STOP_V, codes=ramp())
    assert result.missing_codes == ()
    assert np.max(np.abs(result.dnl)) < QUANTUM
    assert np.max(np.abs(result.inl)) < QUANTUM
    assert result.gain_error == pytest.approx(0, abs=QUANTUM / 1000)
    expected = (np.arange(1, CODES) - 512) * LSB_V
    assert np.max(np.abs(result.transitions_v[1:] - expected)) < QUANTUM * LSB_V
    assert np.isnan(result.transitions_v[0])
    assert result.histogram.sum() == 2 * SPAN_LSB * SAMPLES_PER_LSB


def test_histogram_input_matches_codes():
    codes = ramp(capacitor_one(0.01))
    from_codes = code_density(START_V, STOP_V, codes=codes)
    from_histogram = code_density(START_V, STOP_V, histogram=histogram_of(codes))
    assert np.array_equal(from_codes.dnl, from_histogram.dnl)
    assert np.array_equal(from_codes.inl, from_histogram.inl)


def test_only_code_512_is_decided_by_decision_one():
    assert [code for code in range(1, CODES) if deciding_step(code) == 1] == [512]
    assert deciding_step(596) == 3
    with pytest.raises(ValueError):
        deciding_step(0)
    with pytest.raises(ValueError):
        deciding_step(CODES)


def test_large_capacitor_one():
    # Decision 1 moves the residue by 218 * 1.01 LSB while its weight counts 218, so
    # the code is floor(Vid - 2.18) + 512 above zero and floor(Vid + 2.18) + 512 below.
    # Codes 510 to 513 then occur on both sides (2 LSB each), codes 509 and 514 take
    # 1 + 0.18 LSB, and the end transitions move out by 2.18 LSB each.
    shift = 0.01 * 218
    lsb = (1022 + 2 * shift) / 1022
    result = code_density(START_V, STOP_V, codes=ramp(capacitor_one(0.01)))

    assert result.missing_codes == ()
    assert result.gain_error == pytest.approx(2 * shift / 1022, abs=1e-5)
    assert result.transitions_v[1] == pytest.approx((-511 - shift) * LSB_V, abs=QUANTUM * LSB_V)
    assert result.transitions_v[1023] == pytest.approx((511 + shift) * LSB_V, abs=QUANTUM * LSB_V)
    for code in range(510, 514):
        assert result.dnl[code] == pytest.approx(2 / lsb - 1, abs=QUANTUM)
    for code in (509, 514):
        assert result.dnl[code] == pytest.approx((shift - 1) / lsb - 1, abs=QUANTUM)
    for code in (1, 300, 508, 515, 1022):
        assert result.dnl[code] == pytest.approx(1 / lsb - 1, abs=QUANTUM)

    # sum the DNL up to the fold and through it
    assert result.inl[509] == pytest.approx(508 * (1 / lsb - 1), abs=QUANTUM)
    assert result.inl[514] == pytest.approx((515 + shift) / lsb - 513, abs=QUANTUM)
    assert result.worst_dnl == pytest.approx(2 / lsb - 1, abs=QUANTUM)
    assert result.worst_inl == pytest.approx(508 * (1 / lsb - 1), abs=QUANTUM)


def test_small_capacitor_one():
    # A capacitor 1 that is 1% small opens a 4.36 LSB gap, so codes 510 to 513 never occur.
    shift = 0.01 * 218
    lsb = (1022 - 2 * shift) / 1022
    result = code_density(START_V, STOP_V, codes=ramp(capacitor_one(-0.01)))

    assert result.missing_codes == (510, 511, 512, 513)
    assert result.gain_error == pytest.approx(-2 * shift / 1022, abs=1e-5)
    for code in range(510, 514):
        assert result.dnl[code] == -1
    for code in (509, 514):
        assert result.dnl[code] == pytest.approx((3 - shift) / lsb - 1, abs=QUANTUM)
    assert result.inl[509] == pytest.approx(508 * (1 / lsb - 1), abs=QUANTUM)
    assert result.worst_dnl == -1
    assert result.worst_inl == pytest.approx(508 * (1 / lsb - 1), abs=QUANTUM)
    assert result.worst_inl > 0


def test_rejects_garbled_input():
    codes = ramp()
    bad_cases = [
        dict(codes=[]),
        dict(codes=None),
        dict(codes=np.append(codes, CODES)),
        dict(codes=np.append(codes, -1)),
        dict(codes=np.append(codes, 3.5)),
        dict(codes=np.append(codes, np.nan)),
        dict(codes=codes.reshape(2, -1)),
        dict(codes=["512", "x"]),
        dict(codes=codes, histogram=histogram_of(codes)),
        dict(histogram=histogram_of(codes)[:-1]),
        dict(histogram=-histogram_of(codes)),
        dict(histogram=histogram_of(codes) + 0.5),
        dict(codes=codes[(codes > 0) & (codes < CODES - 1)]),
        dict(codes=codes[codes < CODES - 1]),
    ]
    for case in bad_cases:
        with pytest.raises(ValueError):
            code_density(START_V, STOP_V, **case)
    for start, stop in ((STOP_V, START_V), (START_V, START_V), (np.nan, STOP_V), (START_V, np.inf), (None, STOP_V)):
        with pytest.raises(ValueError):
            code_density(start, stop, codes=codes)
