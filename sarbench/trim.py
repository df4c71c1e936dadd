"""Production trim of the comparator offset.

The tester holds VIN half a trim step above VREF/2, forces DAC code 128 in test mode so that
TOP carries the held input, and reads DEC. Raising TRIM raises the threshold, so DEC is 1 for
every code below the trip and 0 above it. A binary search for the highest code that still
gives DEC = 1 then lands on the code nearest the offset, because of the half-step bias.
"""

TRIM_BITS = 6
TRIM_CODES = 1 << TRIM_BITS
TRIM_MID = TRIM_CODES // 2


def trim_input(vref, step):
    """VIN of the search, half a step above VREF/2 so that the search rounds."""
    return vref / 2 + step / 2


def majority(decide, trim, decisions):
    """DEC by majority of an odd number of decisions at one trim code."""
    if decisions < 1 or decisions % 2 == 0:
        raise ValueError("the number of decisions per step must be odd")
    ones = sum(1 for _ in range(decisions) if decide(trim))
    return 2 * ones > decisions


class TrimOutOfRange(ValueError):
    """The search ended on an end code, so the offset may lie beyond the trim's reach."""

    def __init__(self, code):
        self.code = code
        super().__init__(f"the trim search ended at code {code}, an end of 0 to {TRIM_CODES - 1}, "
                         "so the comparator offset lies beyond the trim's reach")


def search(decide, decisions=1):
    """Highest trim code at which DEC is 1, by binary search from the MSB.

    decide(trim) returns one comparator decision at that code. An offset beyond the trim's
    reach leaves the search at 0 or 63, and a result at either end cannot be told from such an
    offset, so both ends raise TrimOutOfRange. Codes 1 to 62 are returned.
    """
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        if majority(decide, trial, decisions):
            code = trial
    if code in (0, TRIM_CODES - 1):
        raise TrimOutOfRange(code)
    return code


def trip_point(decide, low, high, resolution):
    """Input at which DEC turns from 0 to 1, by bisection between two bracketing inputs.

    decide(vin) returns one decision. The bracket must hold DEC = 0 at low and 1 at high,
    otherwise the trip lies outside it and the search fails rather than return an end.
    """
    if decide(low) or not decide(high):
        raise ValueError(f"the trip point is not between {low:.6g} V and {high:.6g} V")
    while high - low > resolution:
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2
