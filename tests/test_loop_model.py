import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop_model as lm  # noqa: E402


# filter mirror

def test_gear_shift_sequence():
    loop_filter = lm.Filter(lm.Gains(), preset_word=30 << 8)
    steps = []
    for _ in range(50):
        loop_filter.update(True)
        steps.append(loop_filter.kp_now)
    # kp_now after each edge, so the first 15 entries still hold the acquisition step
    expected = [1140] * 15 + [570] * 4 + [285] * 4 + [142] * 4 + [71] * 4 + [35] * 4 + [17] * 4 + [8] * 4 + [6] * 7
    assert steps == expected
    assert loop_filter.tracking


def test_integral_frozen_in_gears_then_steps_by_ki():
    preset = 30 << 8
    loop_filter = lm.Filter(lm.Gains(), preset_word=preset)
    words = [loop_filter.update(True) for _ in range(43)]
    assert loop_filter.integral == preset << 8
    assert words[0] == preset + 1140 and words[16] == preset + 570

    loop_filter.update(True)
    assert loop_filter.tracking and loop_filter.integral == preset << 8
    loop_filter.update(True)
    assert loop_filter.integral == (preset << 8) + 64
    word = loop_filter.update(False)
    assert loop_filter.integral == preset << 8
    assert word == preset - 6


def test_word_clamped_to_integer_limits():
    low = lm.Filter(lm.Gains(), preset_word=1 << 8)
    assert low.update(False) == lm.WORD_MIN
    high = lm.Filter(lm.Gains(), preset_word=61 << 8 | 200)
    assert high.update(True) == lm.WORD_MAX


def test_lock_detector_needs_frequency():
    detector = lm.LockDetector(ratio=16)
    pattern = [True, False] * 16
    events = []
    for window in range(3):
        for index, up in enumerate(pattern):
            events.append(detector.update(up, 6 if index % 3 else 5, 30 << 8))
    # about 176 efm edges a window, target 170.7 at /3
    assert "lock" not in events

    detector = lm.LockDetector(ratio=16)
    counts = [5, 5, 6] * 10 + [5, 6]
    events = [detector.update(up, counts[index], 30 << 8) for window in range(2) for index, up in enumerate(pattern)]
    assert events[-1] == "lock" and events.count("lock") == 1


def test_lock_detector_restarts_on_unbalanced_window():
    detector = lm.LockDetector(ratio=16)
    counts = [5, 5, 6] * 10 + [5, 6]
    events = [detector.update(True, counts[index], 30 << 8) for index in range(32)]
    assert events[-1] == "restart"


# closed loop

def test_locks_from_small_error():
    run = lm.simulate(lm.LoopSettings(word_error=3, start_error_s=1e-9, stop_s=4.5e-6))
    assert run.locked
    assert run.lock_time < 3.5e-6
    settling = run.settling()
    assert abs(settling[0]) > 40e-12
    assert np.all(np.abs(settling[-8:]) < 10e-12)
    assert run.tie_pp_s(window_s=1.6e-6) < 40e-12


@pytest.mark.parametrize("word_error, direction", [(-256, 1), (256, -1)])
def test_word_moves_against_frequency_error(word_error, direction):
    run = lm.simulate(lm.LoopSettings(word_error=word_error, start_error_s=0.0, stop_s=1.5e-6))
    assert direction * (run.words[:40].mean() - run.preset_word) > 100


def test_start_error_sign():
    # the first acquisition step reaches the DCO a few ns after the first div edge, so that edge keeps the start error
    late = lm.simulate(lm.LoopSettings(start_error_s=1e-9, stop_s=0.2e-6))
    early = lm.simulate(lm.LoopSettings(start_error_s=-1e-9, stop_s=0.2e-6))
    assert late.errors[1] == pytest.approx(1.0e-9, abs=30e-12)
    assert early.errors[1] == pytest.approx(-1.0e-9, abs=30e-12)
    # the release edge decides up, so an early div is pushed further early once before it turns
    assert late.errors[3] < late.errors[1] - 300e-12
    assert early.errors[5] > early.errors[3] + 150e-12
    assert late.words[3] > late.preset_word > early.words[3]


# bandwidth

def test_bandwidth_follows_dco_gain():
    runs = [lm.simulate(lm.LoopSettings(word_error=3, stop_s=4e-6, table=lm.default_table(lsb_pct=pct))) for pct in (0.23, 0.46)]
    assert all(run.locked for run in runs)
    narrow, wide = (lm.loop_bandwidth_hz(run, sigma_s=20e-12) for run in runs)
    assert 1.8 < wide / narrow < 2.3


def test_bandwidth_of_first_order_loop():
    # a weak loop without integral is first order, with -3 dB at beta*sqrt(2/pi)/sigma/(2 pi T)
    beta, sigma = 0.2e-12, 20e-12
    expected = beta * np.sqrt(2 / np.pi) / sigma / (2 * np.pi * lm.T_REF)
    assert lm.bandwidth_hz(beta, 0.0, sigma) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("beta, alpha, sigma", [(0.0, 0.0, 7e-12), (1e-12, -1e-15, 7e-12), (1e-12, 0.0, 0.0), (1e-12, 0.0, -7e-12)])
def test_bandwidth_rejects_bad_input(beta, alpha, sigma):
    with pytest.raises(ValueError):
        lm.bandwidth_hz(beta, alpha, sigma)


def test_tie_needs_lock_and_window():
    run = lm.simulate(lm.LoopSettings(word_error=3, stop_s=3e-6))
    with pytest.raises(ValueError):
        run.tie_pp_s(window_s=1.6e-6)
    unlocked = lm.simulate(lm.LoopSettings(word_error=768, stop_s=2e-6))
    with pytest.raises(ValueError):
        unlocked.tie_pp_s()
