"""Offset-trim table and the tester's trim search"""

PIN_CODES = 32
ARRAY_BITS = 7
MID_CODE = PIN_CODES // 2

# array word for pin offsets 0..15 above the middle, mirrored below it
_STEPS_UP = (0, 1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 15, 19, 25, 38, 63)


def array_word(pin_code):
    """Map the offset-binary pin code onto the 7-bit array word (P side gets the word, N side its complement)."""
    if not 0 <= pin_code < PIN_CODES:
        raise ValueError(f"pin code {pin_code} outside 0..{PIN_CODES - 1}")
    above = pin_code - MID_CODE
    if above >= 0:
        return 64 + _STEPS_UP[above]
    return 63 - _STEPS_UP[-above - 1]


TABLE = tuple(array_word(code) for code in range(PIN_CODES))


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
    higher code lowers Vos, so a majority of 1 means the code is too low.
    """
    low, high = 0, codes - 1
    while low < high:
        middle = (low + high) // 2
        if majority(decide(middle, votes), votes):
            low = middle + 1
        else:
            high = middle
    return low
