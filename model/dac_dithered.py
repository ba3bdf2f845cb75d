"""The fine DAC as the modulator drives it: the DCO's mean frequency at every word of the 640 MHz band."""

import math
import sys

import numpy as np

from model import efm, loop_bench, phase_model
from model.loop_model import F_REF, FINE_MAX, FRACTION_BITS, WORD_MAX, WORD_MIN, efm_divide
from model.spice_run import CPU_SECONDS, children_cpu_s, kit_cells

RATIO = 16
# every constant fraction gives a cycle of (M - a)^2 edges, entered well within SETTLE
CYCLE = (efm.PRODUCT_MODULUS - efm.PRODUCT_A) ** efm.PRODUCT_ORDER
SETTLE = 512
LEVELS = np.arange(-1, 3)


def pair_shares():
    """Share of efm_clk edges at each pair (dither before the edge, dither after it) over one whole cycle of
    every constant fraction, shape (256, 4, 4), indexed by dither + 1."""
    shares = np.zeros((256, LEVELS.size, LEVELS.size))
    for frac in range(256):
        dither = efm.product_dither(np.full(SETTLE + CYCLE + 1, frac))[SETTLE:]
        if dither.min() < LEVELS[0] or dither.max() > LEVELS[-1]:
            raise ValueError(f"the modulator leaves {LEVELS[0]} to {LEVELS[-1]} at fraction {frac}")
        index = (dither[:-1] - LEVELS[0]) * LEVELS.size + dither[1:] - LEVELS[0]
        shares[frac] = np.bincount(index, minlength=LEVELS.size ** 2).reshape(LEVELS.size, LEVELS.size) / CYCLE
    return shares


def dithered_frequencies(periods, switch_s, divide, shares):
    """Mean DCO frequency at every word from WORD_MIN to WORD_MAX.

    Each efm_clk period lasts `divide` DCO periods of its fine code, clipped to the DAC's range, and every
    fine unit switched in at its edge (phase_model.switched_units) lengthens it by switch_s.
    """
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (FINE_MAX + 1,) or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError(f"need {FINE_MAX + 1} positive, finite periods")
    if not (isinstance(switch_s, (int, float)) and math.isfinite(switch_s)):
        raise ValueError(f"the switching delay must be a finite number, got {switch_s!r}")
    if not (isinstance(divide, int) and divide > 0):
        raise ValueError(f"the efm_clk divide must be a positive integer, got {divide!r}")
    shares = np.asarray(shares, dtype=float)
    if shares.shape != (256, LEVELS.size, LEVELS.size) or np.any(np.abs(shares.sum(axis=(1, 2)) - 1) > 1e-9):
        raise ValueError("the pair shares need 256 fractions of 4 by 4 shares, each summing to 1")

    words = np.arange(WORD_MIN, WORD_MAX + 1)
    whole, frac = words >> FRACTION_BITS, words & 0xFF
    old = np.clip(whole[:, None, None] + LEVELS[None, :, None], 0, FINE_MAX)
    new = np.clip(whole[:, None, None] + LEVELS[None, None, :], 0, FINE_MAX)
    units = new & ~old
    efm_periods = divide * periods[new] + switch_s * units
    return words, divide / np.sum(shares[frac] * efm_periods, axis=(1, 2))


def reversals(frequencies):
    """Indices i where the frequency at i + 1 falls below that at i.

    Words whose fractions scale to the same modulator input (256 fractions onto 251 levels) give the same
    frequency exactly, so a flat step is no reversal.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise ValueError("need at least two finite frequencies")
    return np.nonzero(np.diff(frequencies) < 0)[0]


def deepest_dip(frequencies):
    """Largest fall below the highest frequency at a lower index, and the index of its bottom."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise ValueError("need at least two finite frequencies")
    falls = np.maximum.accumulate(frequencies) - frequencies
    bottom = int(np.argmax(falls))
    return float(falls[bottom]), bottom


def alternation_code(code):
    """The code just below the carry into fine3 or a higher bit that lies nearest code, so that the pair
    alternates at least 15 units and the delay stands well above the runs' own spread."""
    return min(max(8 * round((code + 1) / 8) - 1, 7), 55)


def switch_delay(corner, range_trim, band, code):
    """Delay a fine unit switched in adds to its efm_clk period, from code and code + 1 static and alternating
    on every efm_clk edge at N = 16.

    The three runs start from the operating point rather than a settled state, which would cost more than
    the rest of the bench. They read the same cycles after the same start, so the regulator's settling
    after the operating point is common to them and drops out of the difference.
    """
    periods = loop_bench.code_periods(corner, range_trim, band, [code, code + 1], None)
    alternating = loop_bench.alternating_period(corner, range_trim, band, code, None)
    delay = loop_bench.switch_delay_s(alternating, periods[code], periods[code + 1], code, efm_divide(RATIO))
    return delay, alternating, periods


def main():
    from model import model_bench

    corner = loop_bench.Corner.from_environment()
    kit_cells(loop_bench.KIT_CELLS, corner.folder / "kit_cells.spice")
    range_trim, band, dac, bias = model_bench.dac_blocks(corner)
    periods = 1 / dac
    stored = phase_model.solved_word(periods, phase_model.dither_shares(), RATIO * F_REF) >> FRACTION_BITS
    code = alternation_code(stored)
    delay, alternating, static = switch_delay(corner, range_trim, band, code)
    words, dithered = dithered_frequencies(periods, delay, efm_divide(RATIO), pair_shares())

    np.savetxt(corner.folder / "dac_curve.txt", np.column_stack([np.arange(64), bias, dac]), fmt=["%d", "%.9e", "%.6f"],
               header="fine stage_current_a frequency_hz")
    np.savetxt(corner.folder / "dac_dithered.txt", np.column_stack([words, dithered]), fmt=["%d", "%.6f"],
               header="word frequency_hz")
    static_reversals = np.nonzero(np.diff(dac) <= 0)[0]
    dithered_reversals = reversals(dithered)
    dip, bottom = deepest_dip(dithered)
    report = [
        f"the search takes range {range_trim} and band {band} at 640 MHz; the static DAC "
        + (f"does not rise at codes {(static_reversals + 1).tolist()}" if len(static_reversals) else "rises at every code"),
        f"N = 16 at fine {stored}; fine {code} and {code + 1}: {static[code] * 1e12:.2f} and {static[code + 1] * 1e12:.2f} ps static, "
        f"{alternating * 1e12:.2f} ps alternating on every efm_clk edge, {delay * 1e12:.3f} ps a unit switched in",
        f"dithered DAC: {len(dithered_reversals)} of {len(words) - 1} word steps fall; deepest dip "
        f"{dip / 1e6:.2f} MHz at word {words[bottom]} ({words[bottom] / 256:.3f})",
        f"cpu time of the simulations: {children_cpu_s():.1f} s ("
        + ", ".join(f"{name} {seconds:.1f}" for name, seconds in CPU_SECONDS.items()) + ")",
    ]
    (corner.folder / "dac_report.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report), file=sys.stderr)
    print(f"dac_range = {range_trim}")
    print(f"dac_band = {band}")
    print(f"dac_code = {stored}")
    print(f"dac_switch_ps = {delay * 1e12:.6g}")
    print(f"dac_static_reversals = {len(static_reversals)}")
    print(f"dac_dip_mhz = {dip / 1e6:.6g}")
    print(f"dac_reversals = {len(dithered_reversals)}")
