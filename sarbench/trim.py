"""Production trim of the comparator offset.

The tester holds VIN half a trim step above VREF/2, forces DAC code 128 in test mode so that
TOP carries the held input, and reads DEC. Raising TRIM raises the threshold, so DEC is 1 for
every code below the trip and 0 above it. A search for the highest code that still gives
DEC = 1 then lands on the code nearest the offset, because of the half-step bias.
"""

import math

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
    """Highest trim code at which DEC is 1.

    decide(trim) returns one comparator decision at that code. The offset leaves that code
    within a step or two of mid-scale on nearly every part, so the search starts at TRIM_MID and
    steps away from it by 1, 2, 4, ... codes until DEC changes, then bisects the last step. A
    part within one code of mid-scale takes two decisions where a binary search from the MSB
    takes six, and the code is the same as that search's whenever DEC falls with the code; a
    code at an end of the range takes up to ten. An offset beyond the trim's reach leaves the
    search at 0 or 63, and a result at either end cannot be told from such an offset, so both
    ends raise TrimOutOfRange. Codes 1 to 62 are returned.
    """
    def ones(trim):
        return majority(decide, trim, decisions)

    # DEC is 1 at low and below it and 0 at high and above it; -1 and TRIM_CODES are never decided
    low, high = -1, TRIM_CODES
    stride = 1
    if ones(TRIM_MID):
        low = TRIM_MID
        while high - low > 1:
            trial = min(low + stride, high - 1)
            if not ones(trial):
                high = trial
                break
            low, stride = trial, 2 * stride
    else:
        high = TRIM_MID
        while high - low > 1:
            trial = max(high - stride, low + 1)
            if ones(trial):
                low = trial
                break
            high, stride = trial, 2 * stride
    while high - low > 1:
        middle = (low + high) // 2
        if ones(middle):
            low = middle
        else:
            high = middle

    code = max(low, 0)
    if code in (0, TRIM_CODES - 1):
        raise TrimOutOfRange(code)
    return code


class TripOutside(ValueError):
    """The bisection closed on an end of its bracket, and that end decided as the inside did."""


def trip_point(decide, low, high, resolution):
    """Input at which DEC turns from 0 to 1, by bisection between low and high.

    decide(vin) returns one decision. The ends are decided only when the bisection closes on
    one of them without a decision beside it: DEC must then be 0 at low or 1 at high, or else
    the trip lies outside the bracket and the search fails rather than return an end. A trip
    inside the bracket thus costs no end decisions, and the result is the same as that of a
    bisection that decides both ends first.
    """
    if not high > low or not resolution > 0:
        raise ValueError(f"no bracket from {low:.6g} V to {high:.6g} V at {resolution:.3g} V")
    halvings = max(0, math.ceil(math.log2((high - low) / resolution) - 1e-9))
    lower, upper = low, high
    zero_seen = one_seen = False
    for _ in range(halvings):
        middle = (lower + upper) / 2
        if decide(middle):
            upper, one_seen = middle, True
        else:
            lower, zero_seen = middle, True
    if (not zero_seen and decide(low)) or (not one_seen and not decide(high)):
        raise TripOutside(f"the trip point is not between {low:.6g} V and {high:.6g} V")
    return (lower + upper) / 2


def trip_near(decide, centre, window, resolution, wide):
    """Trip within centre +- window, searched again within centre +- wide if it lies outside."""
    try:
        return trip_point(decide, centre - window, centre + window, resolution)
    except TripOutside:
        return trip_point(decide, centre - wide, centre + wide, resolution)
