import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import acquisition  # noqa: E402
from model import logic_mirror as mirror  # noqa: E402


def test_trim_count_known_answer():
    # 0.23 % of 640 MHz a code: 32 codes over 128 cycles at /4 is 37.7 counts
    assert mirror.trim_count(0.0023 * 640e6, 16) == 38
    assert mirror.trim_count(0.0023 * 320e6, 8) == 19
    with pytest.raises(ValueError):
        mirror.trim_count(-1.0, 16)
    with pytest.raises(ValueError):
        mirror.trim_count(1e6, 17)


@pytest.mark.parametrize("ratio, lsb", [(8, 0.0023), (16, 0.0023), (12, 0.0023 * 0.84), (16, 0.0023 * 1.08)])
def test_trimmed_steps_hold_their_times(ratio, lsb):
    # a word unit moves the detector by lsb / 256 of a reference period a period
    steps = mirror.trimmed_steps(mirror.trim_count(lsb * ratio * mirror.F_REF, ratio), ratio)
    unit_s = lsb / 256 * mirror.T_REF
    assert steps.slew * unit_s == pytest.approx(256e-12, rel=0.04)
    assert steps.gentle * unit_s == pytest.approx(64e-12, rel=0.04)
    assert steps.track * unit_s == pytest.approx(mirror.tracking_beta_s(ratio), rel=0.2)


def test_trimmed_steps_follow_the_gain_and_clamp():
    low, high = mirror.trimmed_steps(20, 16), mirror.trimmed_steps(40, 16)
    assert low.slew == pytest.approx(2 * high.slew, rel=0.01)
    assert mirror.trimmed_steps(0, 16) == mirror.trimmed_steps(mirror.TRIM_MIN, 16)
    assert mirror.trimmed_steps(255, 16) == mirror.trimmed_steps(mirror.TRIM_MAX, 16)
    with pytest.raises(ValueError):
        mirror.trimmed_steps(38, 7)


def div_edges(ratio, frequencies, start=0.0):
    """Div edges of a DCO whose frequency is given per reference period."""
    times = [start]
    for frequency in frequencies:
        times.append(times[-1] + ratio / frequency)
    return times


def test_lock_time_takes_the_first_rise_on_frequency():
    ratio, target = 16, 640e6
    on = div_edges(ratio, [target] * 200)
    assert acquisition._lock_time([], on, ratio, target, [64, 96]) == pytest.approx(64 * mirror.T_REF)

    # 0.2 % fast over the window after the first rise, on frequency after the second
    mixed = div_edges(ratio, [target * 1.002] * 96 + [target] * 104)
    assert acquisition._lock_time([], mixed, ratio, target, [64, 96]) == pytest.approx(96 * mirror.T_REF)
    assert acquisition._lock_time([], mixed, ratio, target, [96, 64]) == pytest.approx(96 * mirror.T_REF)

    # 0.2 % slow is refused as well
    slow = div_edges(ratio, [target * 0.998] * 200)
    assert acquisition._lock_time([], slow, ratio, target, [64]) is None
    assert acquisition._lock_time([], on, ratio, target, []) is None


def test_lock_time_needs_a_whole_window():
    ratio, target = 16, 640e6
    short = div_edges(ratio, [target] * 40)
    assert acquisition._lock_time([], short, ratio, target, [30]) is None


def test_loop_locks_from_a_typical_start():
    run = acquisition.run(acquisition.Start(16, 0.0023, word_error=256, phase_error_s=2e-9, seed=1))
    assert run.lock_time_s is not None and run.lock_time_s <= 4e-6
    assert run.held
    settled = np.mean(run.words[-64:])
    assert abs(settled - acquisition.SETTLED_WORD) < 64
