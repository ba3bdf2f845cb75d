import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import noise  # noqa: E402

LOOP = {"beta_s": 1.5e-12, "alpha_s": 0.19e-12, "sigma_s": 15e-12, "sync_fraction": 0.56}
MODULATOR = {"lsb": 0.002, "efm_period_s": 4.69e-9, "cubic": (0.0, 1.0, 0.0, 0.0), "level": 0.0, "half_span": 0.07}


def test_integrate_known_answers():
    f = np.linspace(1e3, 2e6, 1001)
    assert noise.integrate(f, np.full_like(f, 1e-30)) == pytest.approx(math.sqrt(1e-30 * (2e6 - 1e3)), rel=1e-9)
    # 1/f^2 from 1 to 2 MHz integrates to 1/f1 - 1/f2
    f = np.logspace(6, math.log10(2e6), 4001)
    assert noise.integrate(f, 1 / f ** 2) == pytest.approx(math.sqrt(1e-6 - 0.5e-6), rel=1e-4)


@pytest.mark.parametrize("frequencies, density", [([1e3], [1.0]), ([2e3, 1e3], [1.0, 1.0]), ([1e3, 2e3], [1.0, -1.0]),
                                                  ([1e3, 2e3], [1.0, math.nan]), ([1e3, 2e3], [1.0])])
def test_integrate_rejects_bad_input(frequencies, density):
    with pytest.raises(ValueError):
        noise.integrate(frequencies, density)


def test_single_sideband_of_white_frequency_noise():
    # S_y = 1e-16 /Hz at 640 MHz: L(1 MHz) = f0^2 S_y / (2 f^2)
    expected = 10 * math.log10(640e6 ** 2 * 1e-16 / 2 / 1e12)
    assert noise.single_sideband_dbc(1e-16, 0.0, 640e6, [1e6])[0] == pytest.approx(expected, abs=1e-9)


def cycle(phase_count=100):
    phase = np.arange(phase_count) / phase_count
    return {"phase": phase, "ring3": 0.7 + 0.7 * np.cos(2 * np.pi * phase)}


def test_dco_noise_white_and_flicker_known_answer():
    sensitivity = (np.arange(20) / 20, np.full(20, 1000.0))
    flat = {level: (2e-22, 1e-22) for level in (0.0, 0.7, 1.4)}
    white, flicker = noise.dco_frequency_noise(sensitivity, cycle(), flat)
    assert white == pytest.approx(3 * 1000.0 ** 2 * 1e-22, rel=1e-9)
    # flicker is shared by the three stages, so it adds in amplitude
    assert flicker == pytest.approx(9 * 1000.0 ** 2 * 1e-22 * 1e4, rel=1e-9)


def test_flicker_adds_coherently_and_cancels_with_odd_sensitivity():
    phases = np.arange(20) / 20
    odd = (phases, 1000.0 * np.sin(2 * np.pi * phases))
    flat = {level: (2e-22, 1e-22) for level in (0.0, 0.7, 1.4)}
    white, flicker = noise.dco_frequency_noise(odd, cycle(), flat)
    assert flicker < 1e-6 * white * 1e4
    assert white == pytest.approx(3 * 1000.0 ** 2 / 2 * 1e-22, rel=0.02)


def test_dco_noise_rejects_bad_input():
    sensitivity = (np.arange(20) / 20, np.full(20, 1000.0))
    with pytest.raises(ValueError):
        noise.dco_frequency_noise(sensitivity, cycle(), {0.0: (1e-22, 1e-22), 1.4: (1e-22, 1e-22)})
    with pytest.raises(ValueError):
        noise.dco_frequency_noise(sensitivity, cycle(), {0.0: (1e-22, -1.0), 0.7: (1e-22, 1e-22), 1.4: (1e-22, 1e-22)})
    with pytest.raises(ValueError):
        noise.dco_frequency_noise((np.arange(20)[::-1] / 20, np.ones(20)), cycle(), {0.0: (1, 1), 0.7: (1, 1), 1.4: (1, 1)})


def test_jitter_sources_follow_their_inputs():
    dco = {"white": 1e-16, "flicker": 0.0}
    _, _, base = noise.jitter_by_source(LOOP, dco, MODULATOR, 1e-12)
    _, _, doubled = noise.jitter_by_source(LOOP, {"white": 4e-16, "flicker": 0.0}, MODULATOR, 2e-12)
    assert doubled["dco_thermal"] == pytest.approx(2 * base["dco_thermal"], rel=1e-9)
    assert doubled["detector"] == pytest.approx(2 * base["detector"], rel=1e-9)
    assert base["dco_flicker"] == 0.0
    assert base["total"] == pytest.approx(math.sqrt(sum(base[name] ** 2 for name in noise.SOURCES)), rel=1e-12)


def test_reference_jitter_inside_the_loop_band():
    # -150 dBc/Hz on 40 MHz over 10 kHz to about 1 MHz, passed by the loop: about 0.2 ps
    _, _, rms = noise.jitter_by_source(LOOP, {"white": 0.0, "flicker": 0.0}, MODULATOR, 0.0)
    white_phase = math.sqrt(2 * 1e-15 * 1e6) / (2 * math.pi * 40e6)
    assert 0.5 * white_phase < rms["reference"] < 2.5 * white_phase
