"""Comparator bench helpers"""

from suiva_sar import trim
from suiva_sar.spice import SimulationError

STDCELL_SPICE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# bench timing, s
PERIOD = 1.0 / 600e3
EVALUATE = PERIOD / 2
# The OP is solved in reset at the first state, so the first evaluation needs only a short lead.
INPUT_SETTLE = 0.2e-6
READ_BEFORE_RESET = 5e-9

# common modes of the trim search and of the first HA decision, V
TRIM_CM = 0.001
HA_FIRST_CM = 0.029

class Undecided(SimulationError):
    """An output left between the rails at the read."""


class OutsideBracket(SimulationError):
    """A threshold that lies outside the bracket given for it."""


def decision_bit(volts, vdd):
    """Turn an output voltage into 0 or 1; a level between the rails means no decision."""
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise Undecided(f"output at {volts:.3f} V is no decision at VDD {vdd} V")


def bisect_offsets(decide_many, brackets, resolution, wide=None):
    """Find each offset Vos from decisions that are 1 when Vid + Vos > 0.

    brackets maps a key to (low, high) input voltages with the threshold -Vos between them, and
    resolution is one width in volts or a width for each key. A key whose threshold lies outside its
    bracket is bisected once more in its bracket of wide, where wide has one.
    decide_many takes a list of (key, vid) and returns {(key, vid): bit}; every call evaluates
    one input per unfinished key, so all keys share one simulator run per step.

    The ends of a bracket are not decided first: a bisection ends between two decided inputs, one
    of 0 and one of 1, except where its last interval still touches an end of the bracket. Only
    those ends are decided afterwards, and one that does not give the expected bit means that the
    threshold lies outside the bracket.
    """
    if not isinstance(resolution, dict):
        resolution = dict.fromkeys(brackets, resolution)
    if set(resolution) != set(brackets) or any(value <= 0 for value in resolution.values()):
        raise ValueError(f"each bracket needs a positive resolution: {resolution}")
    wide = {key: (float(low), float(high)) for key, (low, high) in (wide or {}).items() if key in brackets}
    bounds = {key: (float(low), float(high)) for key, (low, high) in brackets.items()}
    if any(low >= high for low, high in list(bounds.values()) + list(wide.values())):
        raise ValueError(f"each bracket needs low < high: {brackets} {wide}")

    # the bracket each key is bisected in, and which end of its interval has been decided
    tried = dict(bounds)
    decided = {key: [False, False] for key in bounds}
    keys = list(bounds)
    while keys:
        # halve every open interval per run
        while True:
            # A bracket of exactly 2^n resolutions must not take one more halving for a rounded last bit.
            open_keys = [key for key in keys if bounds[key][1] - bounds[key][0] > resolution[key] * (1 + 1e-9)]
            if not open_keys:
                break
            points = [(key, sum(bounds[key]) / 2) for key in open_keys]
            bits = decide_many(points)
            for key, middle in points:
                low, high = bounds[key]
                if bits[(key, middle)]:
                    bounds[key], decided[key][1] = (low, middle), True
                else:
                    bounds[key], decided[key][0] = (middle, high), True

        # decide the ends that the bisection did not reach
        points = [(key, bounds[key][end]) for key in keys for end in (0, 1) if not decided[key][end]]
        bits = decide_many(points) if points else {}
        missed = sorted({key for key, vid in points if bits[(key, vid)] != (vid == bounds[key][1])})
        for key in missed:
            low, high = tried[key]
            if wide.get(key, tried[key]) == tried[key]:
                raise OutsideBracket(f"{key}: threshold outside {low * 1e3:.3f} to {high * 1e3:.3f} mV")
            print(f"{key}: threshold outside {low * 1e3:.3f} to {high * 1e3:.3f} mV, bisecting the wide bracket",
                  flush=True)
            tried[key] = bounds[key] = wide[key]
            decided[key] = [False, False]
        keys = missed
    return {key: -(low + high) / 2 for key, (low, high) in bounds.items()}


def step_pairs(table=None):
    """Neighbouring codes whose step the bench measures: both ends and across the largest carry."""
    table = trim.TABLE if table is None else table
    carry = 2 ** (trim.ARRAY_BITS - 1)
    below = max(code for code, word in enumerate(table) if word < carry)
    return [(0, 1), (below, below + 1), (trim.PIN_CODES - 2, trim.PIN_CODES - 1)]


def trim_figures(offsets, code, pairs=None):
    """Figures of the trim bench from the measured offsets in volts, printed in mV.

    offsets holds 'found' (the found code's normal word), 'code0', 'code16' and 'code31' (normal
    words of the end and middle codes), 'ha_first' (found code at 29 mV common mode) and 'la'
    (found code in LA), and may hold 'forced_pos' and 'forced_neg' (the offset left after a search
    with a large offset forced onto the input, forced offset included) and 'code<c>' for the codes
    of the step pairs.
    """
    middle = offsets[f"code{trim.MID_CODE}"]
    lowest, highest = offsets["code0"], offsets[f"code{trim.PIN_CODES - 1}"]
    figures = {
        "offset_after_mv": abs(offsets["found"]) * 1e3,
        "reach_mv": min(lowest - middle, middle - highest) * 1e3,
        "offset_untrimmed_mv": middle * 1e3,
        "trim_code": code,
        "ha_offset_shift_mv": (offsets["ha_first"] - offsets["found"]) * 1e3,
        "la_ha_offset_mv": (offsets["la"] - offsets["found"]) * 1e3,
    }

    # offset left by the search over the whole reach, worst of both signs
    forced = [abs(offsets[key]) for key in ("forced_pos", "forced_neg") if key in offsets]
    if forced:
        figures["forced_residual_mv"] = max(forced) * 1e3

    # steps between neighbouring codes, where all of a pair was measured
    pairs = step_pairs() if pairs is None else pairs
    measured = [(low, high) for low, high in pairs if f"code{low}" in offsets and f"code{high}" in offsets]
    if measured:
        if len(measured) != len(pairs):
            raise KeyError(f"step pairs measured only in part: {measured} of {pairs}")
        step_values = [offsets[f"code{low}"] - offsets[f"code{high}"] for low, high in measured]
        figures["step_max_mv"] = max(step_values) * 1e3
        figures["step_min_mv"] = min(step_values) * 1e3
    return figures


def word_bits(word):
    """Bits TW0..TW8 of an array word."""
    if not 0 <= word < 2**trim.ARRAY_BITS:
        raise ValueError(f"array word {word} outside 0..{2**trim.ARRAY_BITS - 1}")
    return [(word >> bit) & 1 for bit in range(trim.ARRAY_BITS)]
