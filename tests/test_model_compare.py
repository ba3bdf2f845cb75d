import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import compare  # noqa: E402
from model.logic_mirror import trimmed_steps  # noqa: E402

STEPS = trimmed_steps(38, 16)
PERIODS = {code: 1 / (640e6 + (code - 21) * 1.3e6) for code in range(18, 25)}


def test_model_against_itself_gives_zero():
    _, modelled = compare.step_error_pct(np.full(10, 1e-9), 21 * 256, PERIODS, 16, STEPS)
    pct, again = compare.step_error_pct(modelled, 21 * 256, PERIODS, 16, STEPS)
    assert pct == 0.0
    assert np.allclose(modelled, again)
    assert modelled[0] == pytest.approx(1e-9, abs=30e-12)
    # a late div is pulled in
    assert modelled[5] < modelled[1] - 500e-12


def test_gap_known_answer_cycle_by_cycle_and_in_blocks():
    measured = np.zeros(10)
    modelled = np.zeros(10)
    modelled[3] = 0.2e-9
    assert compare.largest_gap(measured, modelled, 1e-9) == pytest.approx(20.0)
    assert compare.largest_gap(modelled, measured, -1e-9) == pytest.approx(20.0)
    # 16 cycles: 8-cycle means, so one 0.8 ns cycle is 10 %
    measured, modelled = np.zeros(16), np.zeros(16)
    modelled[9] = 0.8e-9
    assert compare.largest_gap(measured, modelled, 1e-9) == pytest.approx(10.0)


def test_gap_picks_the_largest_in_either_order():
    measured = np.zeros(24)
    modelled = np.zeros(24)
    modelled[:8] = 0.1e-9
    modelled[16:] = -0.3e-9
    assert compare.largest_gap(measured, modelled, 1e-9) == pytest.approx(30.0)
    modelled = modelled[::-1].copy()
    assert compare.largest_gap(measured, modelled, 1e-9) == pytest.approx(30.0)


def test_start_error_sets_the_first_model_cycle():
    errors = np.full(12, 0.5e-9)
    _, modelled = compare.step_error_pct(errors, 21 * 256, PERIODS, 16, STEPS, first_error_s=-0.8e-9)
    assert modelled[0] == pytest.approx(-0.8e-9, abs=30e-12)


@pytest.mark.parametrize("errors, periods, first", [
    ([1e-9], PERIODS, None),
    ([1e-9, np.nan, 0.0], PERIODS, None),
    ([0.0, 1e-10, 0.0], PERIODS, None),
    ([1e-9, 1e-10], {21: 1.5e-9}, None),
    ([1e-9, 1e-10], {code: 1.5e-9 + code * 1e-12 for code in range(20, 23)}, None),
    ([1e-9, 1e-10], PERIODS, float("nan")),
])
def test_rejects_missing_or_garbled_input(errors, periods, first):
    with pytest.raises(ValueError):
        compare.step_error_pct(errors, 21 * 256, periods, 16, STEPS, first_error_s=first)


def test_switch_delay_reaches_the_model():
    errors = np.full(10, 1e-9)
    _, plain = compare.step_error_pct(errors, 21 * 256 + 99, PERIODS, 16, STEPS)
    _, delayed = compare.step_error_pct(errors, 21 * 256 + 99, PERIODS, 16, STEPS, switch_s=2e-12)
    # fine 21 and 22 switch in 3 units a pair of edges, so div arrives about 30 ps later by the second cycle
    assert delayed[2] > plain[2] + 20e-12
