"""DAC weight and ideal code tests"""

import numpy as np
import pytest

from suiva_sar.weights import (
    CAPACITORS_CU,
    LSB_V,
    TOTAL_CU,
    WEIGHTS,
    code_from_decisions,
    convert,
    ideal_code,
    redundancy,
)

DC_INPUTS_MV = (-899.4, -450.2, -251.0, 0.5, 100.6, 164.6, 450.2, 899.4)
DC_CODES = (51, 281, 383, 512, 563, 596, 742, 972)

# one input per LSB, kept off the transitions
SWEEP_V = (np.arange(-512, 512) + 0.37) * LSB_V


def test_weights_sum_to_full_scale():
    assert sum(WEIGHTS) == 1023
    assert len(WEIGHTS) == 11
    assert TOTAL_CU == 512


def test_redundancy():
    assert redundancy() == (76, 26, 16, 12, 10, 2, 0, 0, 0, 0, 0)


@pytest.mark.parametrize("vid_mv, code", list(zip(DC_INPUTS_MV, DC_CODES)))
def test_dc_input_codes(vid_mv, code):
    assert ideal_code(vid_mv * 1e-3) == code
    assert convert(vid_mv * 1e-3)[0] == code


def test_ideal_code_clips():
    assert ideal_code(-1.5) == 0
    assert ideal_code(1.5) == 1023
    assert ideal_code(-LSB_V * 0.01) == 511
    assert ideal_code(LSB_V * 0.01) == 512


def test_convert_matches_ideal_code_on_and_off_transitions():
    for vid in np.concatenate((SWEEP_V, np.arange(-512, 512) * LSB_V)):
        assert convert(vid)[0] == ideal_code(vid), vid


def test_code_from_decisions():
    assert code_from_decisions([1] * 11) == 1023
    assert code_from_decisions([0] * 11) == 0
    assert code_from_decisions([1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 437
    with pytest.raises(ValueError):
        code_from_decisions([1] * 10)
    with pytest.raises(ValueError):
        code_from_decisions([1] * 10 + [2])


def test_convert_rejects_wrong_offset_count():
    with pytest.raises(ValueError):
        convert(0.1, [0.0] * 10)
    assert convert(0.1, np.zeros(11))[0] == ideal_code(0.1)


def _errors_with_offset(step, offset_lsb):
    offsets = [0.0] * len(WEIGHTS)
    offsets[step] = offset_lsb * LSB_V
    return [vid for vid in SWEEP_V if convert(vid, offsets)[0] != ideal_code(vid)]


@pytest.mark.parametrize("step", range(len(WEIGHTS)))
def test_offset_within_redundancy_keeps_code(step):
    margin = redundancy()[step]
    for offset in (margin - 0.5, -(margin - 0.5)) if margin else (0.7, -0.7):
        errors = _errors_with_offset(step, offset)
        if margin:
            assert not errors, f"decision {step + 1}, {offset} LSB: {len(errors)} wrong codes"
        else:
            # check that the last steps, without redundancy, show 0.7 LSB
            assert errors, f"decision {step + 1}, {offset} LSB: no wrong code"


@pytest.mark.parametrize("step", range(len(WEIGHTS)))
def test_offset_beyond_redundancy_breaks_code(step):
    margin = redundancy()[step]
    for offset in (margin + 1, -(margin + 1)):
        assert _errors_with_offset(step, offset), f"decision {step + 1}, {offset} LSB: no wrong code"


def test_boundary_inputs_sit_on_redundant_thresholds():
    # +0.5 mV and +164.6 mV sit a quarter LSB above the decision-1 and decision-3 thresholds
    for vid_mv, step, code in ((0.5, 0, 512), (164.6, 2, 596)):
        for offset_mv in (-1.0, -0.6, 0.6, 1.0):
            offsets = [0.0] * len(WEIGHTS)
            offsets[step] = offset_mv * 1e-3
            flipped = convert(vid_mv * 1e-3, offsets)[1][step] != convert(vid_mv * 1e-3)[1][step]
            assert flipped == (offset_mv < -0.5)
            assert convert(vid_mv * 1e-3, offsets)[0] == code


def test_capacitor_steps_follow_weights():
    assert all(weight == 2 * size for weight, size in zip(WEIGHTS, CAPACITORS_CU))
