import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import efm  # noqa: E402


# plain modulator
def test_plain_third_order_cycle_of_four():
    assert efm.cycle_length(256, 3, 512, 0) == 4
    levels, _ = efm.efm_run(256, 3, 512, 0, 12)
    assert list(levels) == [1, -1, 2, 0] * 3


def test_plain_first_order_short_cycle():
    assert efm.cycle_length(4, 1, 8, 0) == 2


# maximum sequence length
@pytest.mark.parametrize("modulus, a", [(8, 1), (16, 3)])
@pytest.mark.parametrize("order", [1, 2, 3])
def test_cycle_is_prime_step_to_the_order(modulus, a, order):
    period = (modulus - a) ** order
    rng = np.random.default_rng(7)
    for x in (1, modulus // 2, modulus - a - 1, modulus - a + 1):
        states = [None] + [tuple(int(v) for v in rng.integers(-modulus // 2 + 1, modulus // 2 + 1, order))
                           + (int(rng.integers(-1, 3)),) for _ in range(3)]
        for state in states:
            assert efm.cycle_length(x, order, modulus, a, state) == period


def test_non_prime_step_gives_shorter_cycles():
    lengths = [efm.cycle_length(x, 2, 16, 4) for x in range(1, 12)]
    assert min(lengths) < 12 ** 2


def test_hk_third_order_zero_state_is_transient():
    settled = efm.efm_run(16, 3, 32, 1, 4096)[1]
    assert efm.return_time(16, 3, 32, 1, settled) == 31 ** 3
    assert efm.return_time(16, 3, 32, 1, None, 2 * 31 ** 3) == 0


def test_survey_matches_single_measurement():
    states = np.array([[0, 0, 0], [3, -2, 1], [8, 8, 2], [-7, 5, -1]], dtype=np.int64)
    lengths = efm.cycle_survey(5, states, 2, 16, 3, 10_000)
    single = [efm.cycle_length(5, 2, 16, 3, tuple(int(v) for v in row)) for row in states]
    assert list(lengths) == single == [169] * 4


# signal path
@pytest.mark.parametrize("x, order", [(5, 1), (5, 2), (11, 3), (2, 2)])
def test_mean_over_cycle_is_input_over_prime_step(x, order):
    modulus, a = 16, 3
    period = (modulus - a) ** order
    settled = efm.efm_run(x, order, modulus, a, 4096)[1]
    levels, _ = efm.efm_run(x, order, modulus, a, period, settled)
    assert levels.sum() * (modulus - a) == x * period


def test_state_carries_between_runs():
    x = np.random.default_rng(3).integers(0, 251, 300)
    whole, end = efm.efm_run(x, 2, 256, 5, 300)
    first, middle = efm.efm_run(x[:120], 2, 256, 5, 120)
    second, end_split = efm.efm_run(x[120:], 2, 256, 5, 180, middle)
    assert np.array_equal(whole, np.concatenate([first, second]))
    assert end == end_split


# product modulator
def test_scaled_fraction_known_words():
    assert [efm.scaled_fraction(f) for f in (0, 1, 2, 128, 254, 255)] == [1, 1, 2, 126, 249, 250]
    assert list(efm.scaled_fraction(np.array([0, 255]))) == [1, 250]


def test_zero_word_keeps_the_long_cycle():
    _, state = efm.product_run(np.full(5000, 200))
    assert efm.cycle_length(efm.scaled_fraction(0), 2, 256, 5, state[:3]) == 251 ** 2
    assert efm.cycle_length(0, 2, 256, 5, state[:3]) == 251


@pytest.mark.parametrize("frac", [0, 1, 37, 128, 200, 255])
def test_product_mean_tracks_fraction(frac):
    dither = efm.product_dither(np.full(200_000, frac))
    assert abs(dither.mean() - frac / 256) < (1 if frac == 0 else 0.5) / 251 + 2e-4


def test_product_pipeline_delays_three_edges():
    frac = np.full(40, 200)
    dither = efm.product_dither(frac)
    direct, _ = efm.efm_run(efm.scaled_fraction(frac), 2, 256, 5, 40)
    assert list(dither[:3]) == [0, 0, 0]
    assert np.array_equal(dither[3:], direct[:-3])


def test_product_run_in_pieces():
    frac = np.random.default_rng(5).integers(0, 256, 500)
    whole, _ = efm.product_run(frac)
    first, state = efm.product_run(frac[:233])
    second, _ = efm.product_run(frac[233:], state)
    assert np.array_equal(whole, np.concatenate([first, second]))


def test_product_levels_within_three_bits():
    # every state reachable from reset under any word sequence
    modulus, a, half = 256, 5, 128
    scaled = np.arange(0, 251)
    seen = np.zeros((9, 256, 256), dtype=bool)
    seen[4, 127, 127] = True
    frontier = np.zeros((1, 3), dtype=np.int64)
    low, high = 0, 0
    while frontier.shape[0]:
        e1, e2, level = (np.repeat(frontier[:, i], scaled.size) for i in range(3))
        x = np.tile(scaled, frontier.shape[0])
        v = x + a * level - 2 * e1 + e2
        new_level = (v + half) // modulus
        error = new_level * modulus - v
        low, high = min(low, new_level.min()), max(high, new_level.max())
        assert -4 <= new_level.min() and new_level.max() <= 4
        keys = np.unique(np.ravel_multi_index((new_level + 4, error + 127, e1 + 127), seen.shape))
        fresh = keys[~seen.ravel()[keys]]
        seen.ravel()[fresh] = True
        level_index, e1_index, e2_index = np.unravel_index(fresh, seen.shape)
        frontier = np.stack([e1_index - 127, e2_index - 127, level_index - 4], axis=1)
    assert (low, high) == (-1, 2)


# rejected arguments
@pytest.mark.parametrize("order, modulus, a", [
    (0, 8, 1), (-1, 8, 1), (1.5, 8, 1), (2, -8, 1), (2, 0, 0), (2, 8, 8), (2, 8, 9), (2, 8, -1),
])
def test_bad_parameters_rejected(order, modulus, a):
    with pytest.raises(ValueError):
        efm.efm_run(1, order, modulus, a, 4)


@pytest.mark.parametrize("x", [1.5, "12a", [1, 2, None, 4], np.array([1.0, 2.0, 3.0, 4.0]), [1, 2, 3], True])
def test_garbled_input_rejected(x):
    with pytest.raises(ValueError):
        efm.efm_run(x, 2, 256, 5, 4)


@pytest.mark.parametrize("state", [(0, 0), (0, 0, 0, 0), (0, 0.5, 0), "000"])
def test_bad_state_rejected(state):
    with pytest.raises(ValueError):
        efm.efm_run(1, 2, 256, 5, 4, state)


@pytest.mark.parametrize("frac", [-1, 256, 3.0, "7"])
def test_bad_fraction_rejected(frac):
    with pytest.raises(ValueError):
        efm.scaled_fraction(frac)
