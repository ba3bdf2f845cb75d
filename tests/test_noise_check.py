import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import noise_check as nc  # noqa: E402

RECORD = Path(__file__).resolve().parent / "cases" / "noise_check_tt.json"


def test_injected_samples_have_the_density_asked():
    times, values = nc.injection_samples(4e-20, seed=3, step_s=1e-9, stop_s=200e-6)
    assert times[1] - times[0] == pytest.approx(1e-9)
    assert np.var(values) == pytest.approx(4e-20 / 2e-9, rel=0.02)
    f, density = nc.one_sided_density(values, 1e-9, segments=64)
    level, _ = nc.band_mean(f, density, (1e6, 100e6))
    assert level == pytest.approx(4e-20, rel=0.05)
    again = nc.injection_samples(4e-20, seed=3, step_s=1e-9, stop_s=200e-6)[1]
    assert np.array_equal(values, again)
    with pytest.raises(ValueError):
        nc.injection_samples(-1.0, seed=3)


def test_one_sided_density_of_white_noise_and_a_tone():
    rng = np.random.default_rng(7)
    step = 1.5625e-9
    values = rng.normal(0, 1e-3, 20000)
    f, density = nc.one_sided_density(values, step, segments=32)
    level, bins = nc.band_mean(f, density, (1e6, 100e6))
    assert level == pytest.approx(2 * 1e-6 * step, rel=0.05)
    assert bins.min() >= 1e6 and bins.max() <= 100e6
    # a tone's power lands near its frequency
    tone = np.sin(2 * np.pi * 20e6 * step * np.arange(4096))
    f, density = nc.one_sided_density(tone, step, segments=1)
    assert f[np.argmax(density)] == pytest.approx(20e6, rel=0.02)
    with pytest.raises(ValueError):
        nc.one_sided_density(values[:20], step, segments=4)


def test_fractional_frequency_of_known_edges():
    periods = np.tile([1.5e-9, 1.6e-9], 20)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    y, mean = nc.fractional_frequency(edges)
    assert mean == pytest.approx(1.55e-9)
    assert y[0] == pytest.approx(1.55 / 1.5 - 1) and y[1] == pytest.approx(1.55 / 1.6 - 1)
    with pytest.raises(ValueError):
        nc.fractional_frequency(edges[::-1])
    with pytest.raises(ValueError):
        nc.fractional_frequency(edges[:10])


def test_agreement_in_both_directions_and_against_the_floor():
    assert nc.agreement_db(2e-14 + 1e-16, 1e-16, 1e-14) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert nc.agreement_db(1e-14 + 1e-16, 1e-16, 2e-14) == pytest.approx(-10 * math.log10(2), abs=1e-9)
    with pytest.raises(ValueError):
        nc.agreement_db(1e-14, 2e-15, 1e-14)
    with pytest.raises(ValueError):
        nc.agreement_db(1e-14, 0.0, 0.0)


def test_band_mean_needs_points_in_the_band():
    f = np.linspace(0, 50e6, 11)
    assert nc.band_mean(f, f / 1e6, (10e6, 30e6))[0] == pytest.approx(20.0)
    with pytest.raises(ValueError):
        nc.band_mean(f, f, (11e6, 12e6))


def test_recorded_check():
    record = json.loads(RECORD.read_text())
    for name in nc.INJECTIONS:
        entry = record[name]
        assert entry["difference_db"] == pytest.approx(
            nc.agreement_db(entry["measured_sy"], record["floor_sy"], entry["estimated_sy"]), abs=1e-9)
        assert entry["met"] == (abs(entry["difference_db"]) <= nc.TOLERANCE_DB)
        assert entry["measured_sy"] > 10 * record["floor_sy"]
    # vreg agrees; the nmos gate line reads 6 dB above the estimate on the present DCO
    assert record["vreg"]["met"] and abs(record["vreg"]["difference_db"]) < 1.0
    assert not record["nline"]["met"] and record["nline"]["difference_db"] == pytest.approx(6.05, abs=0.01)


def test_injected_fluctuation_takes_out_the_quiet_glide():
    period = 1.5625e-9
    count = 1200

    def edges(extra):
        y = 0.02 * np.exp(-np.arange(count) / 300) + extra
        return np.concatenate([[0.0], np.cumsum(period / (1 + y))])

    quiet = edges(0.0)
    modulation = 1e-3 * np.sin(2 * np.pi * np.arange(count) / 100)
    difference, mean = nc.injected_fluctuation(edges(modulation), quiet)
    assert np.sqrt(np.mean(difference[50:-50] ** 2)) == pytest.approx(1e-3 / math.sqrt(2), rel=0.05)
    alone, _ = nc.fractional_frequency(edges(modulation))
    assert np.sqrt(np.mean(alone ** 2)) > 5e-3
    with pytest.raises(ValueError):
        nc.injected_fluctuation(edges(modulation), quiet[:300])
