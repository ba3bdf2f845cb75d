"""The logic's range and band search, from the DCO's frequency at static codes, as rtl/sequencer.sv takes it.

Counts are efm_clk at /4 over 64 reference cycles, 0.4 us of the DCO, with the code held still.
"""

import math

F_REF = 40e6
SEARCH_CYCLES = 64
SEARCH_DIVIDE = 4
RATIOS = range(8, 17)

# the sequencer's order of range trials and its count limits, 97 % and 103 % of 16 N
RANGE_ORDER = (0, 1, 2, 3)
RANGE_LIMITS = {8: (124, 132), 9: (139, 149), 10: (155, 165), 11: (170, 182), 12: (186, 198), 13: (201, 215),
                14: (217, 231), 15: (232, 248), 16: (248, 264)}


class SearchError(ValueError):
    pass


def reading(frequency, range_trim, band, fine):
    try:
        return frequency(range_trim, band, fine)
    except KeyError:
        raise SearchError(f"the search reads range {range_trim}, band {band}, which was not measured") from None


def count(frequency_hz):
    if not (frequency_hz > 0 and math.isfinite(frequency_hz)):
        raise SearchError(f"no count of a frequency of {frequency_hz!r} Hz")
    return math.floor(frequency_hz * SEARCH_CYCLES / (SEARCH_DIVIDE * F_REF))


def search(frequency, ratio):
    """(range, band) that the logic stores for a ratio; frequency(range, band, fine) gives Hz.

    The range is the first of RANGE_ORDER whose band 15 at fine 0 and band 0 at fine 63 count within the
    limits, the band the nearest to 16 N at fine 32 (the lower of two equally near), and the target must
    lie within one count of that band's fine range.
    """
    if ratio not in RANGE_LIMITS:
        raise SearchError(f"ratio {ratio} outside 8..16")
    low_limit, high_limit = RANGE_LIMITS[ratio]
    target = 16 * ratio
    for range_trim in RANGE_ORDER:
        if count(reading(frequency, range_trim, 15, 0)) <= low_limit and count(reading(frequency, range_trim, 0, 63)) >= high_limit:
            break
    else:
        raise SearchError(f"N = {ratio}: no range holds {target} counts with 3 % to spare")

    # bisection for the highest band still at or above the target, then the nearer of it and the next
    found = 0
    for bit in (8, 4, 2, 1):
        if count(reading(frequency, range_trim, found | bit, 32)) >= target:
            found |= bit
    band = found
    if found != 15:
        first = count(reading(frequency, range_trim, found, 32)) - target
        second = count(reading(frequency, range_trim, found + 1, 32)) - target
        if abs(second) < abs(first):
            band = found + 1

    if count(reading(frequency, range_trim, band, 0)) > target + 1 or count(reading(frequency, range_trim, band, 63)) + 1 < target:
        raise SearchError(f"N = {ratio}: range {range_trim}, band {band} does not reach {target} counts")
    return range_trim, band


def fine_for(frequency, range_trim, band, target_hz):
    """Fine code nearest the target in one band, by linear interpolation between fine 0 and 63."""
    low, high = reading(frequency, range_trim, band, 0), reading(frequency, range_trim, band, 63)
    if not low < high:
        raise SearchError(f"range {range_trim}, band {band}: fine 63 is not above fine 0")
    return min(max(round(63 * (target_hz - low) / (high - low)), 0), 63)
