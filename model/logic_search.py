"""The logic's range and band search, from the DCO's frequency at static codes, as rtl/sequencer.sv takes it.

Counts are efm_clk at /4 over 64 reference cycles, 0.4 us of the DCO, with the code held still.
"""

import math
from dataclasses import dataclass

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


# band and range steps that the sequencer measures at N = 16, and its use of them

PAIR_CYCLES = 256
COUNT_BITS = 10
STEP_MAX = (1 << 14) - 1
WORD_LOW = 6 << 8
WORD_HIGH = (58 << 8) - 1
DRIFT_BITS = 15


@dataclass(frozen=True)
class BandSteps:
    """Word shifts at equal frequency: band[b] from band b + 1 to band b, up[r] from band 0 of range r to band 0 of
    range r + 1, and down[r] from band 15 of range r - 1 to band 15 of range r, for the boundaries counted."""
    band: tuple
    up: dict
    down: dict


def pair_count(frequency_hz):
    """efm_clk at /4 over 256 reference cycles, 1024 at 640 MHz."""
    if not (frequency_hz > 0 and math.isfinite(frequency_hz)):
        raise SearchError(f"no count of a frequency of {frequency_hz!r} Hz")
    return math.floor(frequency_hz * PAIR_CYCLES / (SEARCH_DIVIDE * F_REF))


def scaled_step(faster, slower, trim):
    """Count difference over the mean count, then over the trim count, as the sequencer's two divisions take it."""
    if trim <= 0:
        raise SearchError(f"trim count {trim} does not scale a step")
    difference = (faster - slower) % (1 << COUNT_BITS)
    quotient = min((difference << 13) // ((faster + slower) >> 1), STEP_MAX)
    return min((quotient << 9) // trim, STEP_MAX)


def measured_steps(frequency, pair_range, trim):
    """BandSteps from counts at fine 32: every band pair in the range of N = 16, and the band 0 and 15 ends of
    every range up to one above it."""
    pairs = [pair_count(reading(frequency, pair_range, band, 32)) for band in range(16)]
    band = tuple(scaled_step(pairs[b], pairs[b + 1], trim) for b in range(15))
    counted = [r for r in range(4) if r <= pair_range + 1]
    fast = {r: pair_count(reading(frequency, r, 0, 32)) for r in counted}
    slow = {r: pair_count(reading(frequency, r, 15, 32)) for r in counted}
    up = {r: scaled_step(fast[r + 1], fast[r], trim) for r in counted if r + 1 in counted}
    down = {r: scaled_step(slow[r], slow[r - 1], trim) for r in counted if r - 1 in counted}
    return BandSteps(band, up, down)


def lock_step(range_trim, band, faster, steps):
    """(range, band, word shift) of the step that the logic takes in lock, or None at the end of the counted ranges.

    Across a range boundary the step lands on band 1 or 14 of the next range, near the middle of its window.
    """
    if faster:
        if band != 0:
            return range_trim, band - 1, -steps.band[band - 1]
        if range_trim != 3 and range_trim in steps.up:
            return range_trim + 1, 1, steps.band[0] - steps.up[range_trim]
    else:
        if band != 15:
            return range_trim, band + 1, steps.band[band]
        if range_trim != 0 and range_trim in steps.down:
            return range_trim - 1, 14, steps.down[range_trim] - steps.band[14]
    return None


def drift_register(settled, stored, offset):
    """Settled word less the stored word and the band steps taken since the load, in the register's 15 bits."""
    half = 1 << (DRIFT_BITS - 1)
    return (settled - stored - offset + half) % (1 << DRIFT_BITS) - half


def load_walk(total, band, steps):
    """(band, word, offset, steps taken) of a ratio write from stored word plus drift at the stored band.

    The write steps one band a clock while the word lies outside 6..57, within the stored range, and stops at
    band 0 or 15, where the word is clamped.
    """
    offset = taken = 0
    while True:
        if total + offset > WORD_HIGH and band != 0:
            band -= 1
            offset -= steps.band[band]
        elif total + offset < WORD_LOW and band != 15:
            offset += steps.band[band]
            band += 1
        else:
            break
        taken += 1
    return band, min(max(total + offset, WORD_LOW), WORD_HIGH), offset, taken
