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
    white = noise.Spectrum(1e-16, (1e4,), (0.0,))
    assert noise.single_sideband_dbc(white, 640e6, [1e6])[0] == pytest.approx(expected, abs=1e-9)
    # h/f adds h/f0 on top at the offset
    flicker = noise.Spectrum.flicker(1e-16, 1e-10)
    assert noise.single_sideband_dbc(flicker, 640e6, [1e6])[0] == pytest.approx(expected + 10 * math.log10(2), abs=1e-9)


def cycle(phase_count=100):
    phase = np.arange(phase_count) / phase_count
    return {"phase": phase, "ring3": 0.7 + 0.7 * np.cos(2 * np.pi * phase)}


FREQUENCIES = (1e4, 1e5, 1e6, 1e7, 1e8)
FLAT = (np.arange(20) / 20, np.full(20, 1000.0))


def node_noise(current):
    return {level: tuple(current(f) for f in FREQUENCIES) for level in (0.0, 0.7, 1.4)}


def test_dco_noise_white_and_flicker_known_answer():
    white_current, flicker_current = 1e-22, 1e-18
    spectrum = noise.dco_frequency_noise(FLAT, cycle(), node_noise(lambda f: white_current + flicker_current * 1e4 / f),
                                         FREQUENCIES)
    assert spectrum.white == pytest.approx(3 * 1000.0 ** 2 * (white_current + flicker_current * 1e-4), rel=1e-9)
    # flicker is shared by the three stages, so it adds in amplitude, and it is h/f below 1 MHz
    h = 9 * 1000.0 ** 2 * flicker_current * 1e4
    assert spectrum.frequencies == FREQUENCIES[:-1]
    f = np.array([1e4, 3e4, 1e5, 1e6])
    assert np.allclose(spectrum.shared_density(f), h / f, rtol=0.011)
    assert spectrum.shared_density([1e4])[0] == pytest.approx(h / 1e4 * (1 - 1e-4), rel=1e-9)
    # the earlier two-point data gives the same h, continued as 1/f
    earlier = noise.dco_frequency_noise(FLAT, cycle(), {level: (values[0], values[-1]) for level, values in
                                                        node_noise(lambda f: white_current + flicker_current * 1e4 / f).items()},
                                        (1e4, 1e8))
    assert np.allclose(earlier.shared_density([1e3, 1e5, 2e7]), h * (1 - 1e-4) / np.array([1e3, 1e5, 2e7]), rtol=1e-9)


def test_filtered_shared_noise_shows_its_corner():
    corner = 1e5

    def current(f):
        return 1e-22 + 1e-18 * 1e4 / f / (1 + (f / corner) ** 2)

    spectrum = noise.dco_frequency_noise(FLAT, cycle(), node_noise(current), FREQUENCIES)
    shared = np.array(spectrum.shared)
    h = 9 * 1000.0 ** 2 * 1e-18 * 1e4
    assert shared[0] == pytest.approx(h / 1e4, rel=0.02)
    # 1/f^3 above the corner: 30 dB a decade from 1 to 10 MHz
    assert 10 * math.log10(shared[2] / shared[3]) == pytest.approx(30.0, abs=0.5)
    assert spectrum.shared_density([3e6])[0] == pytest.approx(h / 3e6 / (1 + 30 ** 2), rel=0.05)
    plain = noise.Spectrum.flicker(spectrum.white, h)
    _, _, filtered_rms = noise.jitter_by_source(LOOP, spectrum, MODULATOR, 0.0)
    _, _, plain_rms = noise.jitter_by_source(LOOP, plain, MODULATOR, 0.0)
    assert filtered_rms["dco_flicker"] < 0.2 * plain_rms["dco_flicker"]


def test_spectrum_interpolates_in_log_log_and_continues_its_ends():
    spectrum = noise.Spectrum(0.0, (1e4, 1e5, 1e6), (1e-10, 1e-11, 1e-14))
    assert spectrum.shared_density([3e4])[0] == pytest.approx(1e-10 * 3 ** -1, rel=1e-9)
    assert spectrum.shared_density([3e5])[0] == pytest.approx(1e-11 * 3 ** -3, rel=1e-9)
    assert spectrum.shared_density([1e3])[0] == pytest.approx(1e-9, rel=1e-9)
    assert spectrum.shared_density([1e7])[0] == pytest.approx(1e-17, rel=1e-9)
    assert spectrum.density([1e5])[0] == pytest.approx(1e-11, rel=1e-12)
    assert np.all(noise.Spectrum(2e-16, (1e4, 1e5), (0.0, 0.0)).density([1e3, 1e9]) == 2e-16)
    # a point without excess falls far below its neighbour
    dropped = noise.Spectrum(0.0, (1e4, 1e5), (1e-10, 0.0))
    assert dropped.shared_density([1e5])[0] < 1e-18


@pytest.mark.parametrize("frequencies, shared, white", [((1e5, 1e4), (1.0, 1.0), 0.0), ((1e4, 1e5), (1.0, -1.0), 0.0),
                                                        ((1e4, 1e5), (1.0,), 0.0), ((1e4,), (math.nan,), 0.0),
                                                        ((0.0, 1e5), (1.0, 1.0), 0.0), ((1e4,), (1.0,), -1e-16), ((), (), 0.0)])
def test_spectrum_rejects_bad_input(frequencies, shared, white):
    with pytest.raises(ValueError):
        noise.Spectrum(white, frequencies, shared)


def test_flicker_adds_coherently_and_cancels_with_odd_sensitivity():
    phases = np.arange(20) / 20
    odd = (phases, 1000.0 * np.sin(2 * np.pi * phases))
    spectrum = noise.dco_frequency_noise(odd, cycle(), node_noise(lambda f: 1e-22 + 1e-22 * 1e4 / f), FREQUENCIES)
    assert spectrum.shared[0] < 1e-6 * spectrum.white
    assert spectrum.white == pytest.approx(3 * 1000.0 ** 2 / 2 * 1e-22 * (1 + 1e-4), rel=0.02)


def test_dco_noise_rejects_bad_input():
    with pytest.raises(ValueError):
        noise.dco_frequency_noise(FLAT, cycle(), {0.0: (1e-22,) * 5, 1.4: (1e-22,) * 5}, FREQUENCIES)
    with pytest.raises(ValueError):
        noise.dco_frequency_noise(FLAT, cycle(), {0.0: (1e-22,) * 5, 0.7: (1e-22, -1.0, 1e-22, 1e-22, 1e-22),
                                                  1.4: (1e-22,) * 5}, FREQUENCIES)
    with pytest.raises(ValueError):
        noise.dco_frequency_noise(FLAT, cycle(), {level: (1e-22,) * 4 for level in (0.0, 0.7, 1.4)}, FREQUENCIES)
    with pytest.raises(ValueError):
        noise.dco_frequency_noise(FLAT, cycle(), node_noise(lambda f: 1e-22), FREQUENCIES[::-1])
    with pytest.raises(ValueError):
        noise.dco_frequency_noise((np.arange(20)[::-1] / 20, np.ones(20)), cycle(), node_noise(lambda f: 1.0), FREQUENCIES)


def test_jitter_sources_follow_their_inputs():
    _, _, base = noise.jitter_by_source(LOOP, noise.Spectrum(1e-16, (1e4,), (0.0,)), MODULATOR, 1e-12)
    _, _, doubled = noise.jitter_by_source(LOOP, noise.Spectrum(4e-16, (1e4,), (0.0,)), MODULATOR, 2e-12)
    assert doubled["dco_thermal"] == pytest.approx(2 * base["dco_thermal"], rel=1e-9)
    assert doubled["detector"] == pytest.approx(2 * base["detector"], rel=1e-9)
    assert base["dco_flicker"] == 0.0
    assert base["total"] == pytest.approx(math.sqrt(sum(base[name] ** 2 for name in noise.SOURCES)), rel=1e-12)
    _, _, flicker = noise.jitter_by_source(LOOP, noise.Spectrum.flicker(0.0, 1e-10), MODULATOR, 0.0)
    _, _, quadrupled = noise.jitter_by_source(LOOP, noise.Spectrum.flicker(0.0, 4e-10), MODULATOR, 0.0)
    assert quadrupled["dco_flicker"] == pytest.approx(2 * flicker["dco_flicker"], rel=1e-9)


def test_reference_jitter_inside_the_loop_band():
    # -150 dBc/Hz on 40 MHz over 10 kHz to about 1 MHz, passed by the loop: about 0.2 ps
    _, _, rms = noise.jitter_by_source(LOOP, noise.Spectrum(0.0, (1e4,), (0.0,)), MODULATOR, 0.0)
    white_phase = math.sqrt(2 * 1e-15 * 1e6) / (2 * math.pi * 40e6)
    assert 0.5 * white_phase < rms["reference"] < 2.5 * white_phase
