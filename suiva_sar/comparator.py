"""Comparator bench helpers"""

from suiva_sar import trim
from suiva_sar.spice import SimulationError

STDCELL_SPICE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# bench timing, s
PERIOD = 1.0 / 600e3
EVALUATE = PERIOD / 2
INPUT_SETTLE = 0.5e-6
READ_BEFORE_RESET = 5e-9

# common modes of the trim search and of the first HA decision, V
TRIM_CM = 0.001
HA_FIRST_CM = 0.029

def decision_bit(volts, vdd):
    """Turn an output voltage into 0 or 1; a level between the rails means no decision."""
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise SimulationError(f"output at {volts:.3f} V is no decision at VDD {vdd} V")


def bisect_offsets(decide_many, brackets, resolution):
    """Find each offset Vos from decisions that are 1 when Vid + Vos > 0.

    brackets maps a key to (low, high) input voltages with the threshold -Vos between them, and
    resolution is one width in volts or a width for each key.
    decide_many takes a list of (key, vid) and returns {(key, vid): bit}; every call evaluates
    one input per unfinished key, so all keys share one simulator run per step.
    """
    if not isinstance(resolution, dict):
        resolution = dict.fromkeys(brackets, resolution)
    if set(resolution) != set(brackets) or any(value <= 0 for value in resolution.values()):
        raise ValueError(f"each bracket needs a positive resolution: {resolution}")
    bounds = {key: (float(low), float(high)) for key, (low, high) in brackets.items()}
    if any(low >= high for low, high in bounds.values()):
        raise ValueError(f"each bracket needs low < high: {brackets}")

    # check each bracket holds the threshold
    points = [(key, vid) for key, pair in bounds.items() for vid in pair]
    bits = decide_many(points)
    for key, (low, high) in bounds.items():
        if bits[(key, low)] != 0 or bits[(key, high)] != 1:
            raise SimulationError(f"{key}: threshold outside {low * 1e3:.3f} to {high * 1e3:.3f} mV")

    # halve every open bracket per run
    while True:
        open_keys = [key for key, (low, high) in bounds.items() if high - low > resolution[key]]
        if not open_keys:
            break
        points = [(key, sum(bounds[key]) / 2) for key in open_keys]
        bits = decide_many(points)
        for key, middle in points:
            low, high = bounds[key]
            bounds[key] = (low, middle) if bits[(key, middle)] else (middle, high)
    return {key: -(low + high) / 2 for key, (low, high) in bounds.items()}


def trim_figures(offsets, code):
    """Figures of the trim bench from the measured offsets in volts, printed in mV.

    offsets holds 'found' and 'below' (codes code and code - 1), 'middle' (code 16),
    'lowest' and 'highest' (codes 0 and 31), and may hold 'ha_first' (found code at 29 mV
    common mode), 'la' (found code in LA) and 'forced_pos' and 'forced_neg' (the offset left
    after a search with a large offset forced onto the input, forced offset included).
    """
    reach = min(offsets["lowest"] - offsets["middle"], offsets["middle"] - offsets["highest"])
    figures = {
        "offset_after_mv": abs(offsets["found"]) * 1e3,
        "reach_mv": reach * 1e3,
        "offset_untrimmed_mv": offsets["middle"] * 1e3,
        "trim_code": code,
    }

    # shifts measured on the nominal circuit only
    if "ha_first" in offsets:
        figures["ha_offset_shift_mv"] = (offsets["ha_first"] - offsets["found"]) * 1e3
    if "la" in offsets:
        figures["la_ha_offset_mv"] = (offsets["la"] - offsets["found"]) * 1e3

    # offset left by the search over the whole reach, worst of both signs
    forced = [abs(offsets[key]) for key in ("forced_pos", "forced_neg") if key in offsets]
    if forced:
        figures["forced_residual_mv"] = max(forced) * 1e3

    # no step below code 0
    if "below" in offsets:
        figures["step_zero_mv"] = (offsets["below"] - offsets["found"]) * 1e3
    return figures


def word_bits(pin_code):
    """Bits TW0..TW6 of the array word for a pin code."""
    word = trim.array_word(pin_code)
    return [(word >> bit) & 1 for bit in range(trim.ARRAY_BITS)]
