"""Trim table and trim search tests"""

import math

import numpy as np
import pytest

from suiva_sar.trim import ARRAY_BITS, PIN_CODES, TABLE, array_word, majority, search_trim, settled_votes

REACH_V = 33e-3
TOP_WORD = 2**ARRAY_BITS - 1


def linear_offset(untrimmed_v):
    """Offset against pin code for an array that moves the offset in equal steps per word unit."""
    per_unit = REACH_V / (TOP_WORD / 2)
    return lambda code: untrimmed_v - per_unit * (TABLE[code] - TOP_WORD / 2)


def log_offset(untrimmed_v):
    """Offset against pin code for a weak-inversion pair, n UT ln(C_P / C_N), reaching 33 mV at the ends."""
    base = TOP_WORD / (2.7 - 1)
    slope = REACH_V / math.log((base + TOP_WORD) / base)
    return lambda code: untrimmed_v - slope * math.log((base + TABLE[code]) / (base + TOP_WORD - TABLE[code]))


def comparator(offset, sigma_v=0.0, seed=0, calls=None):
    """Decisions at zero input: 1 when Vos plus noise is above zero."""
    generator = np.random.default_rng(seed)

    def decide(code, votes):
        if calls is not None:
            calls.append((code, votes))
        noise = generator.normal(0.0, sigma_v, votes) if sigma_v else np.zeros(votes)
        return [int(offset(code) + value > 0) for value in noise]

    return decide


def noiseless_code(offset):
    return next((code for code in range(PIN_CODES) if offset(code) <= 0), PIN_CODES - 1)


def step_around(offset, code):
    steps = [offset(code - 1) - offset(code)] if code > 0 else []
    steps += [offset(code) - offset(code + 1)] if code < PIN_CODES - 1 else []
    return max(steps)


UNTRIMMED_V = np.linspace(-30e-3, 30e-3, 241) + 13e-6


def test_table_properties():
    assert len(TABLE) == PIN_CODES == 32
    assert all(0 <= word <= TOP_WORD for word in TABLE)
    assert all(low < high for low, high in zip(TABLE, TABLE[1:]))
    assert abs((TABLE[15] + TABLE[16]) / 2 - 63.5) <= 1
    assert all(TABLE[code] + TABLE[PIN_CODES - 1 - code] == TOP_WORD for code in range(PIN_CODES))


@pytest.mark.parametrize("code", (-1, 32, 100))
def test_array_word_rejects_codes_outside_pins(code):
    with pytest.raises(ValueError):
        array_word(code)


@pytest.mark.parametrize(
    "bits, result",
    [([1], 1), ([0], 0), ([1, 1, 0], 1), ([0, 1, 0], 0), ([0, 1, 1, 0, 1], 1), ([1, 0, 0, 1, 0], 0), ([1] * 7, 1)],
)
def test_majority(bits, result):
    assert majority(bits) == result
    assert majority(reversed(bits)) == result


@pytest.mark.parametrize("bits", [[], [1, 0], [1, 0, 2], [1, 0, -1], [0.5, 1, 1], ["1", "0", "1"], [1, 1, 0, 0]])
def test_majority_rejects_garbled_decisions(bits):
    with pytest.raises(ValueError):
        majority(bits)


@pytest.mark.parametrize("model", (linear_offset, log_offset))
def test_search_leaves_residual_within_one_step(model):
    for untrimmed in UNTRIMMED_V:
        offset = model(untrimmed)
        calls = []
        code = search_trim(comparator(offset, calls=calls))
        assert code == noiseless_code(offset), untrimmed
        assert offset(code) <= 0, untrimmed
        assert code == 0 or offset(code - 1) > 0, untrimmed
        assert abs(offset(code)) <= step_around(offset, code), untrimmed
        assert len(calls) == 5
        assert all(votes == 7 for _, votes in calls)


@pytest.mark.parametrize("model", (linear_offset, log_offset))
def test_search_follows_offset_sign(model):
    assert search_trim(comparator(model(12e-3))) >= 16
    assert search_trim(comparator(model(-12e-3))) <= 15


@pytest.mark.parametrize("model", (linear_offset, log_offset))
def test_search_saturates_at_end_codes(model):
    assert search_trim(comparator(model(45e-3))) == PIN_CODES - 1
    assert search_trim(comparator(model(-45e-3))) == 0


@pytest.mark.parametrize("model", (linear_offset, log_offset))
def test_search_with_noisy_comparator(model):
    sigma = 0.3e-3
    moved = 0
    for index, untrimmed in enumerate(np.linspace(-25e-3, 25e-3, 201)):
        offset = model(untrimmed)
        code = search_trim(comparator(offset, sigma_v=sigma, seed=index))
        assert abs(offset(code)) <= 2 * sigma + step_around(offset, code), untrimmed
        moved += code != noiseless_code(offset)
    assert moved > 0


def test_search_rejects_bad_votes():
    offset = linear_offset(5e-3)
    with pytest.raises(ValueError):
        search_trim(comparator(offset), votes=6)
    with pytest.raises(ValueError):
        search_trim(lambda code, votes: [1, 0] * (votes // 2))
    with pytest.raises(ValueError):
        search_trim(lambda code, votes: [1] * (votes + 1))


@pytest.mark.parametrize("bits, result", [([1] * 4, 1), ([0] * 4, 0), ([1, 0, 1, 1, 1], 1), ([0, 1, 0, 1, 0, 0], 0)])
def test_majority_of_seven_stops_once_decided(bits, result):
    assert majority(bits, 7) == result
    assert majority(reversed(bits), 7) == result


@pytest.mark.parametrize("bits", [[1] * 3, [1, 0, 1, 1], [1, 0] * 3, [1] * 8, [1, 1, 1, 2]])
def test_majority_of_seven_rejects_open_or_garbled_decisions(bits):
    with pytest.raises(ValueError):
        majority(bits, 7)


def test_majority_rejects_an_even_vote_count():
    with pytest.raises(ValueError):
        majority([1, 1, 1], 6)


@pytest.mark.parametrize("first, result", [([1, 1, 1, 1], [4]), ([0, 0, 0, 0], [4]), ([1, 0, 1, 1], [4, 7])])
def test_settled_votes_take_all_seven_only_when_the_first_four_disagree(first, result):
    counts = []

    def decisions(count):
        counts.append(count)
        return (first + [1, 1, 1])[:count]

    bits = settled_votes(decisions, 7)
    assert counts == result
    assert len(bits) == counts[-1]
    assert majority(bits, 7) == 1 - (first == [0, 0, 0, 0])
