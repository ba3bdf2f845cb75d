import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import dac_dithered, efm, phase_model  # noqa: E402

DIVIDE = 3


@pytest.fixture(scope="module")
def shares():
    return dac_dithered.pair_shares()


def linear_periods(low_hz=620e6, step_hz=1.5e6):
    return 1 / (low_hz + step_hz * np.arange(64))


def direct_frequency(periods, switch_s, word):
    """The same mean by walking one whole cycle of the modulator edge by edge."""
    dither = efm.product_dither(np.full(dac_dithered.SETTLE + dac_dithered.CYCLE + 1, word & 0xFF))[dac_dithered.SETTLE:]
    codes = np.clip((word >> 8) + dither, 0, 63)
    total = 0.0
    for old, new in zip(codes[:-1], codes[1:]):
        total += DIVIDE * periods[new] + switch_s * phase_model.switched_units(old, new)
    return DIVIDE * dac_dithered.CYCLE / total


def test_pair_shares_hold_the_modulator_mean(shares):
    assert shares.sum(axis=(1, 2)) == pytest.approx(np.ones(256), abs=1e-12)
    mean = np.einsum("fab,b->f", shares, dac_dithered.LEVELS)
    assert mean == pytest.approx([efm.scaled_fraction(frac) / 251 for frac in range(256)], abs=1e-9)
    assert shares.sum(axis=1) == pytest.approx(shares.sum(axis=2), abs=1e-4)


@pytest.mark.parametrize("word", [31 * 256 + 77, 39 * 256 + 99, 12 * 256])
def test_known_answer_against_a_walk_of_the_cycle(shares, word):
    periods = linear_periods()
    words, frequencies = dac_dithered.dithered_frequencies(periods, 4.4e-12, DIVIDE, shares)
    found = frequencies[np.searchsorted(words, word)]
    assert found == pytest.approx(direct_frequency(periods, 4.4e-12, word), rel=1e-9)


def test_constant_periods_without_switching_read_the_period(shares):
    _, frequencies = dac_dithered.dithered_frequencies(np.full(64, 1 / 640e6), 0.0, DIVIDE, shares)
    assert frequencies == pytest.approx(np.full(frequencies.size, 640e6), rel=1e-12)


def test_linear_dac_without_switching_rises_at_every_word(shares):
    words, frequencies = dac_dithered.dithered_frequencies(linear_periods(), 0.0, DIVIDE, shares)
    assert words[0] == 256 and words[-1] == 61 * 256 + 255
    assert len(dac_dithered.reversals(frequencies)) == 0
    # fractions that scale to one modulator input read alike
    assert np.sum(np.diff(frequencies) == 0) > 61 * 4
    # a quarter code up from code 20 lies about a quarter step up
    at = np.searchsorted(words, 20 * 256 + 64)
    assert frequencies[at] == pytest.approx(620e6 + 1.5e6 * (20 + efm.scaled_fraction(64) / 251), rel=2e-5)


def test_switching_charge_slows_the_ring_and_breaks_the_carry(shares):
    periods = linear_periods()
    words, slow = dac_dithered.dithered_frequencies(periods, 4.4e-12, DIVIDE, shares)
    _, fast = dac_dithered.dithered_frequencies(periods, -4.4e-12, DIVIDE, shares)
    _, still = dac_dithered.dithered_frequencies(periods, 0.0, DIVIDE, shares)
    assert np.all(slow < still) and np.all(fast > still)
    found = dac_dithered.reversals(slow)
    assert len(found) > 0
    # the carry into fine5 switches in 32 units at once
    dip, bottom = dac_dithered.deepest_dip(slow)
    assert 31 <= words[bottom] / 256 <= 32.2
    assert dip > 5e6
    _, doubled = dac_dithered.dithered_frequencies(periods, 8.8e-12, DIVIDE, shares)
    assert dac_dithered.deepest_dip(doubled)[0] > 1.8 * dip


def test_reversals_count_falling_steps_only():
    assert dac_dithered.reversals([1, 2, 2, 3, 1, 4, 3.5]).tolist() == [3, 5]
    assert len(dac_dithered.reversals([1, 2, 3])) == 0


@pytest.mark.parametrize("values, dip, bottom", [([0, 5, 2, 6, 5.5, 7], 3, 2), ([0, 6, 5.5, 5, 2, 7], 4, 4)])
def test_deepest_dip_either_order(values, dip, bottom):
    assert dac_dithered.deepest_dip(values) == (pytest.approx(dip), bottom)


@pytest.mark.parametrize("periods, switch_s", [
    (np.full(63, 1e-9), 0.0),
    (np.full(64, -1e-9), 0.0),
    (np.r_[np.full(63, 1e-9), np.nan], 0.0),
    (np.full(64, 1e-9), float("nan")),
    (np.full(64, 1e-9), "4.4p"),
])
def test_bad_input_fails(shares, periods, switch_s):
    with pytest.raises(ValueError):
        dac_dithered.dithered_frequencies(periods, switch_s, DIVIDE, shares)


def test_bad_shares_fail(shares):
    with pytest.raises(ValueError):
        dac_dithered.dithered_frequencies(np.full(64, 1e-9), 0.0, DIVIDE, shares[:128])
    with pytest.raises(ValueError):
        dac_dithered.dithered_frequencies(np.full(64, 1e-9), 0.0, DIVIDE, shares * 2)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan"), 2.0], [[1.0, 2.0]]])
def test_bad_curve_fails(values):
    with pytest.raises(ValueError):
        dac_dithered.reversals(values)
    with pytest.raises(ValueError):
        dac_dithered.deepest_dip(values)


@pytest.mark.parametrize("code, alternated", [(39, 39), (33, 31), (36, 39), (35, 31), (2, 7), (61, 55), (12, 15)])
def test_alternation_code(code, alternated):
    assert dac_dithered.alternation_code(code) == alternated
    units = phase_model.switched_units(alternated, alternated + 1) + phase_model.switched_units(alternated + 1, alternated)
    assert units >= 15
