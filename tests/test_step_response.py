import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import phase_model as pm  # noqa: E402
from model.logic_mirror import LoopLogic, trimmed_steps  # noqa: E402

STEP_S = 300e-9


def curve(share, tau, before=640e6, after=651.8e6, stop=1.5e-6, spacing=12.5e-9):
    t = np.arange(spacing, stop, spacing)
    elapsed = t - STEP_S
    f = np.where(elapsed < 0, before, after - (1 - share) * (after - before) * np.exp(-np.maximum(elapsed, 0) / tau))
    return t, f


@pytest.mark.parametrize("share, tau", [(0.7, 300e-9), (0.25, 80e-9), (0.9, 1e-6)])
def test_fit_recovers_share_and_time_constant(share, tau):
    t, f = curve(share, tau, stop=STEP_S + 8 * tau + 300e-9)
    found = pm.fit_step_response(t, f, STEP_S)
    assert found.share == pytest.approx(share, abs=0.01)
    assert found.tau_s == pytest.approx(tau, rel=0.05)


def test_fit_of_a_falling_step_and_an_immediate_one():
    t, f = curve(0.6, 200e-9, before=651.8e6, after=640e6)
    found = pm.fit_step_response(t, f, STEP_S)
    assert found.share == pytest.approx(0.6, abs=0.01) and found.tau_s == pytest.approx(200e-9, rel=0.05)
    t, f = curve(1.0, 100e-9)
    found = pm.fit_step_response(t, f, STEP_S)
    assert found.share == pytest.approx(1.0, abs=1e-6) and found.tau_s == 0.0


def test_fit_rejects_a_short_flat_or_garbled_curve():
    t, f = curve(0.7, 300e-9)
    with pytest.raises(ValueError):
        pm.fit_step_response(t[:10], f[:10], STEP_S)
    with pytest.raises(ValueError):
        pm.fit_step_response(t, np.full_like(f, 640e6), STEP_S)
    with pytest.raises(ValueError):
        pm.fit_step_response(t[::-1], f, STEP_S)
    bad = f.copy()
    bad[40] = math.nan
    with pytest.raises(ValueError):
        pm.fit_step_response(t, bad, STEP_S)


def test_step_curve_from_edges():
    edges = np.cumsum(np.r_[np.full(40, 1 / 640e6), np.full(40, 1 / 650e6)])
    t, f = pm.step_curve(edges)
    assert f[0] == pytest.approx(640e6, rel=1e-9) and f[-1] == pytest.approx(650e6, rel=1e-9)
    assert np.all(np.diff(t) > 0)
    with pytest.raises(ValueError):
        pm.step_curve(edges[:10])


def periods():
    return 1 / (600e6 + 1.4e6 * np.arange(64))


def test_a_full_share_changes_nothing_and_a_lag_slows_the_loop():
    word = 29 * 256 + 77
    runs = {}
    for name, response in (("none", None), ("full", pm.StepResponse(1.0, 0.0)), ("lag", pm.StepResponse(0.5, 400e-9))):
        logic = LoopLogic(trimmed_steps(38, 16), word, 16)
        logic.start()
        runs[name] = pm.simulate(periods(), 16, logic, 1e-9, 3e-6, response=response)
    assert np.array_equal(runs["none"].errors, runs["full"].errors, equal_nan=True)
    # with half the change delayed the first correction reaches the detector later
    first = int(np.argmax(np.abs(np.nan_to_num(runs["none"].errors - runs["lag"].errors)) > 1e-13))
    assert 0 < first < 20
    assert not np.array_equal(runs["none"].words, runs["lag"].words)


def test_step_response_rejects_values_out_of_range():
    with pytest.raises(ValueError):
        pm.StepResponse(-0.1, 1e-7)
    with pytest.raises(ValueError):
        pm.StepResponse(0.5, -1e-7)
