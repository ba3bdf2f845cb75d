"""Command bench `dsm` of signoff/pll.toml."""

import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import efm  # noqa: E402
from model.price import raised_floor_db  # noqa: E402

SEED = 2008
SEEDED_STATES = 10
SETTLE_STEPS = 1 << 16
HK_M9_STARTS = 4

PRICE_CASE = dict(a0=0.005, a1=1.01, a2=0.011, a3=0.0011, level=1 / 128, qnob=4, order=3)


def largest_prime_below(modulus):
    for candidate in range(modulus - 1, 1, -1):
        if all(candidate % divisor for divisor in range(2, int(candidate ** 0.5) + 1)):
            return candidate
    raise ValueError(f"no prime below {modulus}")


def register_levels(order):
    low, high = efm.output_levels(order)
    return range(low, high + 2)


def all_states(order, modulus):
    errors = range(-(modulus // 2) + 1, modulus // 2 + 1)
    return np.array([list(error) + [level]
                     for error in itertools.product(errors, repeat=order)
                     for level in register_levels(order)], dtype=np.int64)


def seeded_states(order, modulus, count, rng):
    levels = register_levels(order)
    errors = rng.integers(-(modulus // 2) + 1, modulus // 2 + 1, size=(count, order))
    outputs = rng.integers(levels.start, levels.stop, size=(count, 1))
    return np.hstack([errors, outputs]).astype(np.int64)


def survey(inputs, order, modulus, a, states_for):
    """Cases checked and cases whose cycle is not (M - a)^L."""
    period = (modulus - a) ** order
    cases = 0
    misses = 0
    for x in inputs:
        states = states_for(x)
        lengths = efm.cycle_survey(int(x), states, order, modulus, a, 4 * period + 4096)
        cases += lengths.shape[0]
        misses += int(np.count_nonzero(lengths != period))
    return cases, misses


def cycle_figures():
    rng = np.random.default_rng(SEED)
    cases = 0
    misses = 0

    # multiples of M - a hold the output at a constant level and are left out
    for n0 in (3, 4, 5):
        modulus = 2 ** n0
        a = modulus - largest_prime_below(modulus)
        inputs = [x for x in range(modulus) if x % (modulus - a)]
        for order in (1, 2, 3):
            if n0 < 5:
                states = all_states(order, modulus)
                found = survey(inputs, order, modulus, a, lambda x: states)
            else:
                found = survey(inputs, order, modulus, a,
                               lambda x: seeded_states(order, modulus, SEEDED_STATES, rng))
            cases += found[0]
            misses += found[1]

    # product modulator from reset and from seeded states, every word
    inputs = sorted(set(int(x) for x in efm.scaled_fraction(np.arange(256))))
    reset = np.zeros((1, efm.PRODUCT_ORDER + 1), dtype=np.int64)
    found = survey(inputs, efm.PRODUCT_ORDER, efm.PRODUCT_MODULUS, efm.PRODUCT_A,
                   lambda x: np.vstack([reset, seeded_states(
                       efm.PRODUCT_ORDER, efm.PRODUCT_MODULUS, SEEDED_STATES, rng)]))
    cases += found[0]
    misses += found[1]
    return cases, misses


def shortest_return(x, order, modulus, a, starts, rng):
    """Shortest exact return time over the zero state and seeded states, once settled."""
    period = (modulus - a) ** order
    states = [None] + [tuple(int(value) for value in row)
                       for row in seeded_states(order, modulus, starts - 1, rng)]
    shortest = None
    for state in states:
        settled = efm.efm_run(x, order, modulus, a, SETTLE_STEPS, state)[1]
        length = efm.return_time(x, order, modulus, a, settled, period + 1)
        shortest = length if shortest is None else min(shortest, length)
    return shortest


def main():
    cases, misses = cycle_figures()
    print(f"cycle_cases = {cases}")
    print(f"cycle_misses = {misses}")
    print(f"plain_m9_cycle = {efm.cycle_length(256, 3, 512, 0)}")
    print(f"hk_m9_cycle = {shortest_return(256, 3, 512, 3, HK_M9_STARTS, np.random.default_rng(SEED))}")
    print(f"price_floor_db = {raised_floor_db(**PRICE_CASE):.3f}")


if __name__ == "__main__":
    main()
