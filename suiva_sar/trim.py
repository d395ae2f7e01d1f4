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


def majority(bits):
    """Return the majority of an odd number of 0/1 decisions."""
    bits = list(bits)
    if not bits or len(bits) % 2 == 0 or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"need an odd number of 0/1 decisions, got {bits}")
    return int(sum(bits) * 2 > len(bits))


def search_trim(decide, votes=7, codes=PIN_CODES):
    """Binary-search the pin code from majorities of raw decisions at zero input.

    decide(code, votes) returns `votes` comparator decisions (1 means INP above INN)
    with that code applied. The comparator decides 1 when Vid + Vos > 0, and a
    higher code lowers Vos, so a majority of 1 means the code is too low.
    """
    low, high = 0, codes - 1
    while low < high:
        middle = (low + high) // 2
        if majority(decide(middle, votes)):
            low = middle + 1
        else:
            high = middle
    return low
