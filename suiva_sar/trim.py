"""Offset-trim tables and the tester's trim search"""

import math
import re

import numpy as np

PIN_CODES = 32
ARRAY_BITS = 9
MID_CODE = PIN_CODES // 2
TOP_WORD = 2**ARRAY_BITS - 1

# array bits TW0..TW8 in units of a quarter of the 0.3/1.15 um trim cell
# Bits 0 to 3 are shorter fingers of the cell's width, sized to their nominal weights from the bit
# weights that the nominal trim bench fits on the extracted core.
BIT_UNITS = (0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0)

# fixed Di capacitance A in units and slope K in V at each corner
# Fitted with fit_model to the offsets of the nominal trim bench (tools/gen_trim_table.py --fit).
ARRAY_MODEL = {
    "ss_cold": {"fixed": 62.69, "slope": 34.467e-3},
    "tt": {"fixed": 60.29, "slope": 39.580e-3},
    "ff_hot": {"fixed": 58.59, "slope": 44.852e-3},
}

# plan budgets, and the specification's limit on the trimmed offset
STEP_MAX_V = 2.8e-3
REACH_MIN_V = 30e-3
RESIDUAL_MAX_V = 1.4e-3
RESIDUAL_LIMIT_V = 1.5e-3
# untrimmed offsets over which the residual budget holds
OFFSET_SPAN_V = 30e-3


def word_units(word, bits=BIT_UNITS):
    """Units that a word moves from DP to DN."""
    if not 0 <= word < 2 ** len(bits):
        raise ValueError(f"array word {word} outside 0..{2 ** len(bits) - 1}")
    return sum(weight for bit, weight in enumerate(bits) if word >> bit & 1)


def log_ratio(word, fixed, bits=BIT_UNITS):
    """ln(C_DP / C_DN) for a word; the trim offset is K times this, and falls as the word grows."""
    units = word_units(word, bits)
    return math.log((fixed + sum(bits) - units) / (fixed + units))


def trim_offset(word, model, bits=BIT_UNITS):
    """Offset that a word adds at a corner, V."""
    return model["slope"] * log_ratio(word, model["fixed"], bits)


# table construction
# Grid points are the words in the order of their units, so the offset falls with the index at
# every corner. Each constraint is checked at every corner of the model.

def _grid(models, bits):
    words = sorted(range(2 ** len(bits)), key=lambda word: word_units(word, bits))
    return {"words": words, "offsets": {corner: [trim_offset(word, model, bits) for word in words]
                                        for corner, model in models.items()}}


def _gap_fits(grid, high, low, scale):
    """Whether two neighbouring points of the search leave the residual budget wherever it applies."""
    for values in grid["offsets"].values():
        # a corner bounds a gap when an untrimmed offset within the span can end in it
        if values[low] <= OFFSET_SPAN_V and values[high] >= -OFFSET_SPAN_V:
            if values[high] - values[low] > scale * RESIDUAL_MAX_V:
                return False
    return True


def _step_fits(grid, high, low, scale):
    # The step budget is a sign-off row of its own, so only the residual budget is ever widened.
    return all(values[high] - values[low] <= min(scale, 1.0) * STEP_MAX_V for values in grid["offsets"].values())


def _between(grid, high, low, scale):
    """Grid index between high and low (high first) nearest their middle with both gaps in budget."""
    values = grid["offsets"][max(grid["offsets"], key=lambda corner: grid["offsets"][corner][0])]
    middle = (values[high] + values[low]) / 2
    best = None
    for index in range(high + 1, low):
        if _gap_fits(grid, high, index, scale) and _gap_fits(grid, index, low, scale):
            if best is None or abs(values[index] - middle) < abs(values[best] - middle):
                best = index
    return best


def _walk(grid, start, codes, direction, scale):
    """Place codes one after another from start, each as far as the budgets allow.

    direction +1 places higher codes (lower offset), -1 lower codes. Returns the word indices and
    the shifted indices between each pair, or None when the array runs out.
    """
    size = len(grid["words"])
    placed, between = [start], []
    for _ in range(codes):
        here = placed[-1]
        # the farthest point within one step, then inward
        there = here + direction
        while 0 <= there + direction < size and _step_fits(grid, *sorted((here, there + direction)), scale):
            there += direction
        found = None
        while found is None and abs(there - here) > 1:
            high, low = sorted((here, there))
            middle = _between(grid, high, low, scale)
            if middle is not None:
                found = (there, middle)
            there -= direction
        if found is None:
            return None
        placed.append(found[0])
        between.append(found[1])
    return placed, between


def _tables(grid, start, scale):
    upper = _walk(grid, start, PIN_CODES - 1 - MID_CODE, +1, scale)
    lower = _walk(grid, start, MID_CODE, -1, scale)
    if upper is None or lower is None:
        return None
    placed = lower[0][::-1] + upper[0][1:]
    between = lower[1][::-1] + upper[1]

    # the last code has no higher neighbour: half its lower step beyond it, as far as the array goes
    # The search never applies this word, because it never tests the last code.
    values = next(iter(grid["offsets"].values()))
    target = values[placed[-1]] - (values[placed[-2]] - values[placed[-1]]) / 2
    last = min(range(placed[-1] + 1, len(values)), key=lambda index: abs(values[index] - target),
               default=placed[-1])
    between.append(last)
    return (tuple(grid["words"][index] for index in placed), tuple(grid["words"][index] for index in between))


def build_tables(models=None, bits=BIT_UNITS):
    """Normal and shifted tables with equal offset steps, from the quantized words.

    Each code is placed as far from its neighbour as the step and residual budgets allow at every
    corner, with both budgets scaled together, and the tables with the best worst relative margin
    are taken, over the scale and over the word of the middle code. The reach is a
    limit of the specification, so where the plan's budgets cannot give it the residual budget is
    widened, never the step budget, and the reach is then balanced against the specification's
    residual limit instead.
    """
    models = dict(models or ARRAY_MODEL)
    grid = _grid(models, bits)
    values = next(iter(grid["offsets"].values()))
    middle = min(range(len(values)), key=lambda index: abs(values[index]))
    widest = RESIDUAL_LIMIT_V / RESIDUAL_MAX_V
    ranked = {}

    def rank(scale, start):
        if (scale, start) not in ranked:
            tables = _tables(grid, start, scale) if 0 <= start < len(values) else None
            if tables is None:
                ranked[(scale, start)] = ((-1, -math.inf), None)
            else:
                margin = margins(*tables, models=models, bits=bits)
                if min(margin.values()) >= 0:
                    key = (1, min(margin.values()))
                else:
                    limit = 1 - (1 - margin["residual"]) * RESIDUAL_MAX_V / RESIDUAL_LIMIT_V
                    key = (0, min(margin["reach"], limit))
                ranked[(scale, start)] = (key, tables)
        return ranked[(scale, start)]

    def search(starts, shifts):
        coarse = [min(0.9 + 0.02 * index, widest) for index in range(int((widest - 0.9) / 0.02) + 2)]
        best = max(((scale, start) for scale in coarse for start in starts), key=lambda point: rank(*point)[0])
        fine = [(min(max(best[0] + 0.005 * step, 0.9), widest), best[1] + shift)
                for step in range(-4, 5) for shift in shifts]
        return rank(*max(fine + [best], key=lambda point: rank(*point)[0]))[1]

    # scan the budget scale and the middle code's word, coarsely and then finely around the best
    # The middle code's word is the one nearest zero offset, so that a part with little offset ends
    # there with little left; with zero between two codes it would keep half a step. Only where
    # that misses the reach is the middle code moved off zero: the residual budget is tight only
    # where an untrimmed offset within the span can end, so a table centred off zero reaches farther.
    best = search(range(middle - 1, middle + 2), (0,))
    if best is not None and margins(*best, models=models, bits=bits)["reach"] < 0:
        wide = search(range(middle - 64, middle + 65, 4), range(-4, 5))
        if wide is not None and margins(*wide, models=models, bits=bits)["reach"] >= 0:
            best = wide
    if best is None or margins(*best, models=models, bits=bits)["reach"] < 0:
        spread = _spread(grid)
        if best is None or margins(*spread, models=models, bits=bits)["reach"] > margins(*best, models=models, bits=bits)["reach"]:
            best = spread
    return best


def _spread(grid):
    """Tables whose codes divide the array into equal offset steps, for an array too small for the reach.

    The middle code takes the word nearest zero offset, so that a part with little offset ends there with
    little left, and the step is the largest that keeps both end codes on the array, the last one a word
    short of its end, where its shifted word goes. Every other code takes the word nearest its share and
    each shifted word the one nearest halfway to the next code, at the first corner of the model.
    """
    values = next(iter(grid["offsets"].values()))

    def nearest(target):
        return min(range(len(values)), key=lambda index: abs(values[index] - target))

    # codes from the highest offset (code 0) down to the lowest (the last code)
    zero = values[nearest(0.0)]
    step = min((values[0] - zero) / MID_CODE, (zero - values[-2]) / (PIN_CODES - 1 - MID_CODE))
    targets = [zero + (MID_CODE - code) * step for code in range(PIN_CODES)]
    placed = [nearest(target) for target in targets]
    between = [nearest((targets[code] + targets[code + 1]) / 2) for code in range(PIN_CODES - 1)]
    between.append(len(values) - 1)
    if len(set(placed)) != PIN_CODES or any(not low < middle < high for low, middle, high in zip(placed, between, placed[1:])):
        raise ValueError("the array is too coarse for equal steps over its range")
    return (tuple(grid["words"][index] for index in placed), tuple(grid["words"][index] for index in between))


# table checks

def offsets(table, model, bits=BIT_UNITS):
    """Trim offset of each word of a table at one corner, V."""
    return [trim_offset(word, model, bits) for word in table]


def steps(normal, model, bits=BIT_UNITS):
    """Offset step from each code to the next, V."""
    values = offsets(normal, model, bits)
    return [high - low for high, low in zip(values, values[1:])]


def shifts(normal, shifted, model, bits=BIT_UNITS):
    """Offset by which each code's shifted word sits below its normal word, V."""
    return [high - low for high, low in zip(offsets(normal, model, bits), offsets(shifted, model, bits))]


def reach(normal, model, bits=BIT_UNITS):
    """Offset that the end codes cancel from the middle code, the smaller side, V."""
    values = offsets(normal, model, bits)
    return min(values[0] - values[MID_CODE], values[MID_CODE] - values[-1])


def found_code(shifted_offsets, untrimmed):
    """Code that the search ends on for an untrimmed offset, without noise."""
    for code, value in enumerate(shifted_offsets[:-1]):
        if untrimmed + value <= 0:
            return code
    return len(shifted_offsets) - 1


def worst_residual(normal, shifted, model, bits=BIT_UNITS, span=OFFSET_SPAN_V):
    """Largest offset left after the search for any untrimmed offset within +-span, V.

    The search ends on code c when the cancelling offset x = -Vos lies between the shifted offsets
    of c and c - 1, and leaves T(normal c) - x, so the worst lies at an end of one of these intervals.
    """
    normal_offsets = offsets(normal, model, bits)
    shifted_offsets = offsets(shifted, model, bits)
    edges = [math.inf] + shifted_offsets[:-1] + [-math.inf]
    worst = 0.0
    for code in range(PIN_CODES):
        high, low = min(edges[code], span), max(edges[code + 1], -span)
        if high < low:
            continue
        worst = max(worst, abs(normal_offsets[code] - high), abs(normal_offsets[code] - low))
    return worst


def margins(normal, shifted, models=None, bits=BIT_UNITS):
    """Relative margin of the step, residual and reach budgets, the worst corner of each."""
    models = models or ARRAY_MODEL
    step = max(max(steps(normal, model, bits)) for model in models.values())
    residual = max(worst_residual(normal, shifted, model, bits) for model in models.values())
    least = min(reach(normal, model, bits) for model in models.values())
    return {"step": 1 - step / STEP_MAX_V, "residual": 1 - residual / RESIDUAL_MAX_V,
            "reach": least / REACH_MIN_V - 1}


def report(normal, shifted, models=None, bits=BIT_UNITS):
    """Step, shift, reach and residual of both tables at each corner, mV."""
    rows = {}
    for corner, model in (models or ARRAY_MODEL).items():
        corner_steps = steps(normal, model, bits)
        corner_shifts = shifts(normal, shifted, model, bits)[:-1]
        rows[corner] = {
            "step_max_mv": max(corner_steps) * 1e3,
            "step_min_mv": min(corner_steps) * 1e3,
            "shift_min_mv": min(corner_shifts) * 1e3,
            "shift_max_mv": max(corner_shifts) * 1e3,
            "reach_mv": reach(normal, model, bits) * 1e3,
            "residual_mv": worst_residual(normal, shifted, model, bits) * 1e3,
        }
    return rows


TABLE, SHIFTED_TABLE = build_tables()


def array_word(pin_code, shifted=False):
    """Array word of a pin code, from the shifted table in the tester state (DN gets the word, DP its complement)."""
    if not 0 <= pin_code < PIN_CODES:
        raise ValueError(f"pin code {pin_code} outside 0..{PIN_CODES - 1}")
    return (SHIFTED_TABLE if shifted else TABLE)[pin_code]


def shift_v(pin_code, corner):
    """Offset by which the shifted word of a code sits below its normal word, from the model at a corner, V."""
    if corner not in ARRAY_MODEL:
        raise ValueError(f"no array model for corner {corner!r}: fit one from a nominal trim bench run")
    return shifts(TABLE, SHIFTED_TABLE, ARRAY_MODEL[corner])[pin_code]


# fit of the array model to measured offsets

def _golden(function, low, high, rounds=60):
    """Minimum of a function of one variable on [low, high]."""
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(rounds):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if function(left) < function(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def fit_model(points, bits=BIT_UNITS, free_bits=(), fixed_range=(5.0, 500.0)):
    """Fit Vos(word) = V0 + K ln((A + W - w)/(A + w)) to (word, offset in V) pairs.

    Returns {"fixed": A, "slope": K, "offset": V0, "rms": fit error in V, "bits": the weights}.
    For each A the fit is linear in V0 and K, and A is found by a golden-section search. The
    weights of free_bits are fitted too, together with A, K and V0 by damped Gauss-Newton steps
    from that fit, within half and twice their given value; they need words that set and clear
    each of them.
    """
    points = [(int(word), float(value)) for word, value in points]
    if len({word_units(word, bits) for word, _ in points}) < 3 + len(free_bits):
        raise ValueError(f"need offsets at {3 + len(free_bits)} or more distinct words, got {points}")
    for bit in free_bits:
        if len({word >> bit & 1 for word, _ in points}) < 2:
            raise ValueError(f"bit {bit} is the same in every word, so its weight cannot be fitted")

    def linear(fixed, weights):
        xs = [log_ratio(word, fixed, weights) for word, _ in points]
        ys = [value for _, value in points]
        mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
        slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
        offset = mean_y - slope * mean_x
        return sum((offset + slope * x - y) ** 2 for x, y in zip(xs, ys)), slope, offset

    # fit A with the given weights, then the free weights with A, K and V0
    weights = list(bits)
    fixed = math.exp(_golden(lambda log_fixed: linear(math.exp(log_fixed), weights)[0], *map(math.log, fixed_range)))
    if free_bits:
        _, slope, offset = linear(fixed, weights)
        fixed, weights = _refine(points, weights, free_bits, offset, slope, fixed, fixed_range)
    error, slope, offset = linear(fixed, weights)
    if slope <= 0:
        raise ValueError(f"offsets do not fall with the word: K = {slope * 1e3:.3f} mV")
    return {"fixed": fixed, "slope": slope, "offset": offset, "rms": math.sqrt(error / len(points)),
            "bits": tuple(weights)}


def _refine(points, weights, free_bits, offset, slope, fixed, fixed_range, rounds=100):
    """Levenberg-Marquardt steps on V0, K, A and the free weights; returns A and the weights."""
    words = np.array([word for word, _ in points])
    values = np.array([value for _, value in points])
    set_bits = np.array([[word >> bit & 1 for bit in range(len(weights))] for word in words], dtype=float)
    free = list(free_bits)
    limits = np.array([(weights[bit] / 2, weights[bit] * 2) for bit in free])

    def unpack(theta):
        full = np.array(weights, dtype=float)
        full[free] = theta[3:]
        return theta[0], theta[1], theta[2], full

    def residuals(theta):
        offset, slope, fixed, full = unpack(theta)
        units = set_bits @ full
        return offset + slope * np.log((fixed + full.sum() - units) / (fixed + units)) - values

    def jacobian(theta):
        _, slope, fixed, full = unpack(theta)
        units = set_bits @ full
        upper, lower = fixed + full.sum() - units, fixed + units
        columns = [np.ones_like(units), np.log(upper / lower), slope * (1 / upper - 1 / lower)]
        columns += [slope * ((1 - set_bits[:, bit]) / upper - set_bits[:, bit] / lower) for bit in free]
        return np.column_stack(columns)

    theta = np.array([offset, slope, fixed] + [weights[bit] for bit in free], dtype=float)
    damping = 1e-3
    cost = float(residuals(theta) @ residuals(theta))
    for _ in range(rounds):
        matrix, error = jacobian(theta), residuals(theta)
        normal = matrix.T @ matrix
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -matrix.T @ error)
        trial = theta + step
        trial[2] = min(max(trial[2], fixed_range[0]), fixed_range[1])
        trial[3:] = np.clip(trial[3:], limits[:, 0], limits[:, 1])
        trial_cost = float(residuals(trial) @ residuals(trial))
        if trial_cost < cost:
            converged = cost - trial_cost <= 1e-12 * max(cost, 1e-30)
            theta, cost, damping = trial, trial_cost, damping / 3
            if converged:
                break
        else:
            damping *= 4
            if damping > 1e8:
                break
    _, _, fixed, full = unpack(theta)
    return float(fixed), [float(weight) for weight in full]


# the bit held while the others are fitted, and the largest miss of a weight that the table may ignore, units
HELD_BIT = 2
BIT_BUDGET_UNITS = 0.125


def toggled_words(word, bits=ARRAY_BITS):
    """The word with each bit in turn set or cleared, {bit: word}."""
    return {bit: word ^ (1 << bit) for bit in range(bits)}


def fit_bit_weights(points, bits=BIT_UNITS):
    """Fit the array model with every bit's weight free, the weights in units of the nominal array.

    A and the weights scale together in the log ratio, so one weight is held in the fit, and the
    weights and A are then scaled so that the weights add up to the nominal total. A weight is then
    read against the whole array rather than against the small held bit, whose own 0.4 mV step
    would set the scale of bit 8 to within about 2%.
    """
    free = tuple(bit for bit in range(len(bits)) if bit != HELD_BIT)
    fit = fit_model(points, bits=bits, free_bits=free)
    scale = sum(bits) / sum(fit["bits"])
    return fit | {"fixed": fit["fixed"] * scale, "bits": tuple(weight * scale for weight in fit["bits"])}


def bit_errors(weights, bits=BIT_UNITS):
    """Measured minus nominal weight of each bit, units."""
    if len(weights) != len(bits):
        raise ValueError(f"expected {len(bits)} weights, got {len(weights)}")
    return [float(measured) - nominal for measured, nominal in zip(weights, bits)]


def bit_error(weights, bits=BIT_UNITS):
    """Largest |measured - nominal| weight over the bits, units."""
    return max(abs(error) for error in bit_errors(weights, bits))


_BENCH_OFFSET = {
    "ha": re.compile(r"^offset at code (\d+) \(word (\d+)\): ([-+]?\d+\.\d+) mV$"),
    "la": re.compile(r"^offset in LA at code (\d+) \(word (\d+)\): ([-+]?\d+\.\d+) mV$"),
    "bits": re.compile(r"^offset at bit (\d+) toggled \(word (\d+)\): ([-+]?\d+\.\d+) mV$"),
}
_BENCH_PREFIX = {"ha": "offset at code", "la": "offset in LA at code", "bits": "offset at bit"}


def read_offsets(text, kind="ha"):
    """(word, offset in V) pairs from the lines that the nominal trim bench prints for the fit.

    kind "ha" reads the codes in HA, "la" the codes in LA and "bits" the words with one bit toggled
    from the found code's word, all at the trim common mode.
    """
    pattern, prefix = _BENCH_OFFSET[kind], _BENCH_PREFIX[kind]
    points = []
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        match = pattern.match(line.strip())
        if not match:
            raise ValueError(f"unreadable offset line: {line!r}")
        points.append((int(match[2]), float(match[3]) * 1e-3))
    if not points:
        raise ValueError(f"no lines '{prefix} ...' in the bench log")
    return points


# tester's search

def majority(bits, votes=None):
    """Return the majority of an odd number `votes` of 0/1 decisions (all of bits by default).

    bits may stop short of votes once one value holds more than half of votes: the decisions
    not taken can no longer change the majority.
    """
    bits = list(bits)
    votes = len(bits) if votes is None else votes
    if votes < 1 or votes % 2 == 0 or not bits or len(bits) > votes or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"need up to {votes} 0/1 decisions of an odd count, got {bits}")
    ones = sum(bits)
    if ones * 2 > votes:
        return 1
    if (len(bits) - ones) * 2 > votes:
        return 0
    raise ValueError(f"{len(bits)} decisions leave the majority of {votes} open: {bits}")


def settled_votes(decisions, votes):
    """Raw decisions enough for the majority of an odd number `votes` of them.

    decisions(count) returns count consecutive decisions. One more than half of votes settle the
    majority when they agree; all of votes are taken only when they do not.
    """
    bits = decisions(votes // 2 + 1)
    if len(set(bits)) > 1:
        bits = decisions(votes)
    return bits


def search_trim(decide, votes=7, codes=PIN_CODES):
    """Binary-search the pin code from majorities of raw decisions at zero input.

    decide(code, votes) returns up to `votes` comparator decisions (1 means INP above INN)
    with that code applied, enough to settle their majority. The comparator decides 1 when Vid + Vos > 0, and a
    higher code lowers Vos, so a majority of 1 means the code is too low. The search ends on the lowest
    code whose majority is 0; with the shifted words applied, that code's normal word leaves at most
    about half a step.
    """
    low, high = 0, codes - 1
    while low < high:
        middle = (low + high) // 2
        if majority(decide(middle, votes), votes):
            low = middle + 1
        else:
            high = middle
    return low


def search_trim_many(decisions, keys, votes=7, codes=PIN_CODES):
    """Run one search_trim for each key side by side, every step of every search in one call.

    decisions(requests) takes {key: (code, count)} and returns {key: count decisions}. Each step
    asks one more than half of votes first, and all of votes again only for the keys whose
    decisions disagree, as settled_votes does.
    """
    bounds = {key: (0, codes - 1) for key in keys}
    while True:
        open_keys = [key for key, (low, high) in bounds.items() if low < high]
        if not open_keys:
            return {key: low for key, (low, _) in bounds.items()}
        middles = {key: sum(bounds[key]) // 2 for key in open_keys}
        bits = decisions({key: (middles[key], votes // 2 + 1) for key in open_keys})
        split = [key for key in open_keys if len(set(bits[key])) > 1]
        if split:
            bits.update(decisions({key: (middles[key], votes) for key in split}))
        for key in open_keys:
            low, high = bounds[key]
            if majority(bits[key], votes):
                bounds[key] = (middles[key] + 1, high)
            else:
                bounds[key] = (low, middles[key])
