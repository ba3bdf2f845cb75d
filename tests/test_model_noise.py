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


FREQUENCIES = (1e4, 1e5, 1e6, 1e7, 1e8)
FLAT = (np.arange(20) / 20, np.full(20, 1000.0))
PHASES = np.arange(12) / 12


def samples(own=lambda f: 0.0, shared=lambda f: 0.0, vreg=lambda f: 0.0, phases=PHASES):
    return {"phases": list(phases), "frequencies": list(FREQUENCIES),
            **{name: [[current(f) for f in FREQUENCIES] for _ in phases]
               for name, current in (("own", own), ("shared", shared), ("vreg", vreg))}}


def test_dco_noise_by_path_known_answer():
    white, flicker, line, supply = 1e-22, 1e-18, 4e-23, 9e-23
    paths, total = noise.dco_noise_by_path(FLAT, samples(lambda f: white + flicker * 1e4 / f, lambda f: line, lambda f: supply))
    # own white folds in power over the cycle and the three stages
    top = white + flicker * 1e-4
    assert paths["own"].white == pytest.approx(3 * 1000.0 ** 2 * top, rel=1e-9)
    # own flicker is slow, in amplitude over the cycle and in power over the stages
    assert paths["own"].shared[0] == pytest.approx(3 * 1000.0 ** 2 * (flicker - flicker * 1e-4), rel=1e-9)
    assert paths["own"].shared[2] == pytest.approx(3 * 1000.0 ** 2 * (flicker * 1e-2 - flicker * 1e-4), rel=1e-9)
    # shared lines and vreg move the stages together: nine times a stage's square
    assert paths["shared"].shared == pytest.approx((9 * 1000.0 ** 2 * line,) * 5, rel=1e-9)
    assert paths["vreg"].shared == pytest.approx((9 * 1000.0 ** 2 * supply,) * 5, rel=1e-9)
    assert paths["shared"].white == 0.0 and paths["vreg"].white == 0.0
    assert total.white == paths["own"].white
    assert total.shared == pytest.approx([sum(paths[name].shared[k] for name in noise.PATHS) for k in range(5)], rel=1e-12)


def test_shared_path_is_three_times_an_independent_one():
    density = lambda f: 1e-20 * 1e4 / f
    paths, _ = noise.dco_noise_by_path(FLAT, samples(own=lambda f: density(f) + 1e-30, shared=density))
    ratio = np.array(paths["shared"].shared[:2]) / np.array(paths["own"].shared[:2])
    assert np.allclose(ratio, 3.0, rtol=2e-3)
    assert 10 * math.log10(ratio[0]) == pytest.approx(4.77, abs=0.01)


def test_sensitivity_of_both_signs_adds_on_both_edges():
    phases = np.arange(40) / 40
    odd = (phases, 1000.0 * np.sin(2 * np.pi * phases))
    paths, _ = noise.dco_noise_by_path(odd, samples(shared=lambda f: 1e-22), grid_points=4000)
    # |g| of a sine averages 2/pi of its peak, so the edges of both signs add
    assert paths["shared"].shared[0] == pytest.approx((3 * 1000.0 * 2 / math.pi) ** 2 * 1e-22, rel=0.01)
    own, _ = noise.dco_noise_by_path(odd, samples(own=lambda f: 1e-22), grid_points=4000)
    assert own["own"].white == pytest.approx(3 * 1000.0 ** 2 / 2 * 1e-22, rel=0.01)


def test_noise_is_taken_where_the_sensitivity_is():
    grid = np.arange(20) / 20
    # sensitivity on the first half of the cycle only, noise on the second half only
    sensitivity = (grid, np.where(grid < 0.45, 1000.0, 0.0))
    phases = np.arange(24) / 24
    apart = samples(shared=lambda f: 1e-22, phases=phases)
    apart["shared"] = [[1e-22 if 0.55 <= phase < 0.95 else 0.0] * 5 for phase in phases]
    paths, _ = noise.dco_noise_by_path(sensitivity, apart)
    together = samples(shared=lambda f: 1e-22, phases=phases)
    together["shared"] = [[1e-22 if 0.05 <= phase < 0.4 else 0.0] * 5 for phase in phases]
    overlap, _ = noise.dco_noise_by_path(sensitivity, together)
    assert paths["shared"].shared[0] < 0.05 * overlap["shared"].shared[0]


@pytest.mark.parametrize("change", ["short", "negative", "nan", "phases", "few", "frequencies", "missing"])
def test_dco_noise_by_path_rejects_bad_input(change):
    bad = samples(lambda f: 1e-22, lambda f: 1e-22, lambda f: 1e-22)
    if change == "short":
        bad["own"] = [row[:4] for row in bad["own"]]
    elif change == "negative":
        bad["vreg"][3][2] = -1e-22
    elif change == "nan":
        bad["shared"][0][0] = math.nan
    elif change == "phases":
        bad["phases"] = bad["phases"][::-1]
    elif change == "few":
        bad = samples(phases=PHASES[:3])
    elif change == "frequencies":
        bad["frequencies"] = bad["frequencies"][::-1]
    else:
        del bad["vreg"]
    with pytest.raises((ValueError, KeyError)):
        noise.dco_noise_by_path(FLAT, bad)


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
