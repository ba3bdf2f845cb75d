import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import fine_step as fs  # noqa: E402
from model.spice_run import SimulationError  # noqa: E402

BEFORE_HZ = 640e6
CHANGE_HZ = 11.84e6
EDGE_S = fs.EDGE_S


def edges_of(segments, stop=EDGE_S + 2.1e-6, resolution=1e-12, lag=None):
    """Rising times of a clock whose frequency is the last (start, hz) segment begun at each moment, or
    with lag = (share, tau) a step at EDGE_S between the first two segments that moves `share` at once."""
    t = np.arange(0.0, stop, resolution)
    frequency = np.zeros_like(t)
    for start, hz in segments:
        frequency[t >= start] = hz
    if lag:
        (_, before), (_, after) = segments[:2]
        share, tau = lag
        elapsed = np.maximum(t - EDGE_S, 0.0)
        frequency = np.where(t < EDGE_S, before, after - (1 - share) * (after - before) * np.exp(-elapsed / tau))
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1]) * resolution])
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, t)


def step_with(overshoot, start_s, stop_s, before=BEFORE_HZ, change=CHANGE_HZ):
    """A step at EDGE_S that holds `overshoot` of its change beyond the settled frequency from start_s to stop_s after it."""
    return edges_of([(0.0, before), (EDGE_S, before + change), (EDGE_S + start_s, before + (1 + overshoot) * change),
                     (EDGE_S + stop_s, before + change)])


def test_known_overshoot_and_change():
    step = fs.step_response(step_with(0.3, 100e-9, 500e-9), EDGE_S, rising=True)
    assert step.before_hz == pytest.approx(BEFORE_HZ, rel=1e-5)
    assert step.change_hz == pytest.approx(CHANGE_HZ, rel=1e-3)
    assert step.gap == pytest.approx(0.3, abs=0.005)
    assert 100e-9 < step.gap_at_s < 500e-9


def test_falling_step_with_an_undershoot():
    edges = step_with(0.2, 300e-9, 700e-9, before=BEFORE_HZ + CHANGE_HZ, change=-CHANGE_HZ)
    step = fs.step_response(edges, EDGE_S, rising=False)
    assert step.change_hz == pytest.approx(-CHANGE_HZ, rel=1e-3)
    assert step.gap == pytest.approx(0.2, abs=0.005)


def test_only_the_window_from_25_ns_to_2_us_counts():
    early = fs.step_response(step_with(1.0, 0.0, 10e-9), EDGE_S, rising=True)
    late = fs.step_response(step_with(1.0, 2.01e-6, 2.05e-6), EDGE_S, rising=True)
    inside = fs.step_response(step_with(1.0, 40e-9, 80e-9), EDGE_S, rising=True)
    assert early.gap < 0.01 and late.gap < 0.01
    assert inside.gap == pytest.approx(1.0, abs=0.01)


def test_a_slow_step_shows_its_shortfall():
    # half the change at once and the rest 200 ns later: the first means miss half of it
    edges = edges_of([(0.0, BEFORE_HZ), (EDGE_S, BEFORE_HZ + 0.5 * CHANGE_HZ), (EDGE_S + 200e-9, BEFORE_HZ + CHANGE_HZ)])
    assert fs.step_response(edges, EDGE_S, rising=True).gap == pytest.approx(0.5, abs=0.005)


def test_sign_and_edge_must_match_the_code():
    edges = step_with(0.0, 100e-9, 200e-9)
    with pytest.raises(ValueError):
        fs.step_response(edges, EDGE_S, rising=False)
    # an edge read 150 ns early leaves the first means without the change
    early = fs.step_response(edges, EDGE_S - 150e-9, rising=True)
    assert early.gap == pytest.approx(1.0, abs=0.01)


def test_worst_in_both_orders():
    small = fs.step_response(step_with(0.1, 100e-9, 500e-9), EDGE_S, rising=True)
    large = fs.step_response(step_with(0.4, 100e-9, 500e-9), EDGE_S, rising=True)
    assert fs.worst({"up": small, "back": large})[0] == "back"
    assert fs.worst({"up": large, "back": small})[0] == "up"
    assert fs.worst({"back": small, "up": large})[1].gap == pytest.approx(0.4, abs=0.005)


def test_missing_or_garbled_records_fail():
    edges = step_with(0.3, 100e-9, 500e-9)
    with pytest.raises(ValueError):
        fs.step_response(edges[edges < EDGE_S + 1.5e-6], EDGE_S, rising=True)
    with pytest.raises(ValueError):
        fs.step_response(edges[edges > EDGE_S - 50e-9], EDGE_S, rising=True)
    with pytest.raises(ValueError):
        fs.step_response(edges_of([(0.0, BEFORE_HZ)]), EDGE_S, rising=True)
    bad = edges.copy()
    bad[500] = math.nan
    with pytest.raises(ValueError):
        fs.step_response(bad, EDGE_S, rising=True)
    with pytest.raises(ValueError):
        fs.step_response(edges[::-1], EDGE_S, rising=True)
    with pytest.raises(ValueError):
        fs.responses({"up": edges}, EDGE_S)
    with pytest.raises(ValueError):
        fs.worst({})


def test_deck_takes_the_code_and_fails_without_its_lines():
    template = fs.DECK.read_text()
    text = fs.deck_text(template, ".include \"corner.spice\"\n", (1, 3, 47), -8, 640e6)
    assert ".param range_code=1 band_code=3 fine_code=47 step_codes=-8" in text
    assert f".param tstep={1 / (640e6 * fs.STEPS_A_CYCLE):.4g}" in text
    assert text.splitlines()[1] == ".include \"corner.spice\""
    with pytest.raises(ValueError):
        fs.deck_text(template, "", (1, 3, 60), 8, 640e6)
    with pytest.raises(SimulationError):
        fs.deck_text(template.replace(".param range_code", ".param range"), "", (1, 3, 39), 8, 640e6)


def test_fit_takes_the_step_farther_from_a_whole_one_in_both_orders():
    rising = [(0.0, BEFORE_HZ), (EDGE_S, BEFORE_HZ + CHANGE_HZ)]
    falling = [(0.0, BEFORE_HZ + CHANGE_HZ), (EDGE_S, BEFORE_HZ)]
    lagged = {"up": edges_of(rising, lag=(0.6, 200e-9)), "back": edges_of(falling)}
    swapped = {"up": edges_of(rising), "back": edges_of(falling, lag=(0.6, 200e-9))}
    for steps in (lagged, swapped):
        response = fs.fitted_response(steps, EDGE_S)
        assert response.share == pytest.approx(0.6, abs=0.03)
        assert response.tau_s == pytest.approx(200e-9, rel=0.15)
    with pytest.raises(ValueError):
        fs.fitted_response({"up": lagged["up"]}, EDGE_S)


def test_start_code_from_the_dac_curve():
    rising = np.linspace(600e6, 700e6, 64)
    assert fs.start_code(rising, 640e6) == (25, 25)
    # within 8 of the top the step starts 8 below the code
    assert fs.start_code(np.linspace(500e6, 650e6, 64), 640e6) == (58, 55)


@pytest.mark.parametrize("curve", [np.linspace(700e6, 600e6, 64), np.linspace(600e6, 700e6, 63),
                                   np.where(np.arange(64) == 30, np.nan, np.linspace(600e6, 700e6, 64))])
def test_start_code_fails_on_a_falling_short_or_garbled_curve(curve):
    with pytest.raises(ValueError):
        fs.start_code(curve, 640e6)


def test_start_code_fails_out_of_reach():
    with pytest.raises(ValueError):
        fs.start_code(np.linspace(600e6, 700e6, 64), 720e6)
