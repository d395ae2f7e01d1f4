"""DAC weights and ideal codes"""

LSB_V = 2.0 / 1024

# switched capacitors in Cu, after decisions 1 to 10
CAPACITORS_CU = (218, 134, 72, 38, 20, 14, 8, 4, 2, 1)
# the last unit is the top-plate parasitic, not a drawn plate
PARASITIC_CU = 1
TOTAL_CU = sum(CAPACITORS_CU) + PARASITIC_CU

# code weight of each of the eleven decisions
WEIGHTS = tuple(2 * size for size in CAPACITORS_CU) + (1,)

# LA for the first five decisions, HA for the last six
HA_FROM_DECISION = 6


def code_from_decisions(decisions, weights=WEIGHTS):
    """Sum the weights of the decisions that were 1."""
    decisions = list(decisions)
    if len(decisions) != len(weights):
        raise ValueError(f"expected {len(weights)} decisions, got {len(decisions)}")
    if any(bit not in (0, 1) for bit in decisions):
        raise ValueError(f"decisions must be 0 or 1: {decisions}")
    return sum(bit * weight for bit, weight in zip(decisions, weights))


def ideal_code(vid):
    """Return floor(Vid / LSB) + 512, clipped to 0..1023."""
    code = int((vid / LSB_V) // 1) + 512
    return min(max(code, 0), 1023)


def redundancy(weights=WEIGHTS):
    """Return the error q_k in LSB that decision k may make while the code stays exact."""
    return tuple((sum(weights[index + 1:]) + 1 - weight) / 2 for index, weight in enumerate(weights))


def convert(vid, offsets_v=None, weights=WEIGHTS):
    """Convert Vid with the ideal monotonic algorithm; offsets_v adds a comparator offset per decision."""
    if offsets_v is None:
        offsets_v = [0.0] * len(weights)
    if len(offsets_v) != len(weights):
        raise ValueError(f"expected {len(weights)} offsets, got {len(offsets_v)}")
    residue = vid
    decisions = []
    for index, weight in enumerate(weights):
        # decide 1 on a zero residue, so that an exact transition lands in the upper code as in ideal_code
        bit = 1 if residue + offsets_v[index] >= 0 else 0
        decisions.append(bit)
        if index < len(CAPACITORS_CU):
            step = CAPACITORS_CU[index] * LSB_V
            residue += -step if bit else step
    return code_from_decisions(decisions, weights), decisions
