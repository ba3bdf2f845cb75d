import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import phase_model as pm, tones  # noqa: E402
from model.logic_mirror import LoopLogic, trimmed_steps  # noqa: E402
from model.loop_model import default_table  # noqa: E402

LOOP = {"beta_s": 1.5e-12, "alpha_s": 0.19e-12, "sigma_s": 15e-12, "sync_fraction": 0.56}


def test_phase_tone_known_answer():
    step, size, carrier = 5e-9, 4000, 640e6
    n = np.arange(size)
    amplitude = 1e-12
    deviation = amplitude * np.sin(2 * np.pi * 100 * n / size)
    offsets, levels = tones.phase_tones(deviation, step, carrier)
    peak = int(np.argmax(levels))
    assert offsets[peak] == pytest.approx(100 / (size * step))
    assert levels[peak] == pytest.approx(20 * math.log10(2 * math.pi * carrier * amplitude / 2), abs=0.01)
    # twice the deviation is 6 dB more
    _, louder = tones.phase_tones(2 * deviation, step, carrier)
    assert louder[peak] - levels[peak] == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("deviation, step", [([1e-12] * 4, 5e-9), ([1e-12] * 7 + [math.nan], 5e-9), ([1e-12] * 16, 0.0)])
def test_phase_tones_reject_bad_input(deviation, step):
    with pytest.raises(ValueError):
        tones.phase_tones(deviation, step, 640e6)


def test_largest_tone_same_in_either_order_and_grows_with_the_square_of_the_lsb():
    table = default_table()
    periods = pm.Oscillator(table, np.arange(64) / 63).periods(1, 7)
    fractions = [3, 64, 130]
    forward = tones.largest_tone(periods, 30, 16, LOOP, fractions=fractions)
    backward = tones.largest_tone(periods, 30, 16, LOOP, fractions=fractions[::-1])
    assert forward == backward
    coarse = pm.Oscillator(default_table(lsb_pct=0.46), np.arange(64) / 63).periods(1, 7)
    doubled = tones.largest_tone(coarse, 30, 16, LOOP, fractions=fractions)
    # the shaped error alone has no tone; the tones come from the period's curvature in the code, which
    # grows with the square of the step, so twice the LSB gives 12 dB
    assert doubled[0] - forward[0] == pytest.approx(12.0, abs=1.5)


def test_noiseless_tie_of_the_dither_is_a_few_lsb():
    periods = pm.Oscillator(default_table(), np.arange(64) / 63).periods(1, 7)
    ties = tones.tie_over_fractions(periods, 16, lambda word: LoopLogic(trimmed_steps(38, 16), word, 16), pm.dither_shares(),
                                    [40, 128])
    # about 2 LSB of 0.23 % times 4.69 ns plus the bang-bang limit cycle
    assert all(15e-12 < value < 45e-12 for value in ties.values())
