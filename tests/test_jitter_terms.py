import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import noise  # noqa: E402
from model.loop_model import F_REF  # noqa: E402

T_REF = 1 / F_REF
LOW, HIGH = noise.BAND_S
SIGMA = 10e-12
CORNER_HZ = 100e3
# without an integral and far below the reference the loop is first order, |H|^2 = 1 / (1 + (f / fc)^2)
LOOP = {"beta_s": 2 * math.pi * T_REF * CORNER_HZ * SIGMA / math.sqrt(2 / math.pi), "alpha_s": 0.0,
        "sigma_s": SIGMA, "sync_fraction": 0.5}
LINEAR = {"lsb": 0.0023, "efm_period_s": 3 / 640e6, "cubic": (0.0, 1.0, 0.0, 0.0), "level": 0.0, "half_span": 0.07}
QUIET = noise.Spectrum(0.0, (1e4,), (0.0,))


def low_pass_area():
    """Integral of |H|^2 over the band."""
    return CORNER_HZ * (math.atan(HIGH / CORNER_HZ) - math.atan(LOW / CORNER_HZ))


def high_pass_over_f2_area():
    """Integral of |1 - H|^2 / (2 pi f)^2 over the band."""
    return (math.atan(HIGH / CORNER_HZ) - math.atan(LOW / CORNER_HZ)) / (4 * math.pi ** 2 * CORNER_HZ)


def terms(dco=QUIET, modulator=LINEAR, detector_s=0.0, loop=LOOP):
    return noise.jitter_by_source(loop, dco, modulator, detector_s, points=20000)[2]


def test_white_frequency_noise_through_the_high_pass():
    density = 1e-15
    expected = math.sqrt(density * high_pass_over_f2_area())
    assert terms(dco=noise.Spectrum(density, (1e4,), (0.0,)))["dco_thermal"] == pytest.approx(expected, rel=0.02)


def test_flicker_frequency_noise_through_the_high_pass():
    h = 1e-9
    # h / f / (4 pi^2) / (f^2 + fc^2) integrates to h / (4 pi^2 fc^2) [ln f - ln(f^2 + fc^2) / 2]
    def primitive(f):
        return math.log(f) - 0.5 * math.log(f ** 2 + CORNER_HZ ** 2)
    expected = math.sqrt(h / (4 * math.pi ** 2 * CORNER_HZ ** 2) * (primitive(HIGH) - primitive(LOW)))
    spectrum = noise.Spectrum.flicker(0.0, h)
    assert terms(dco=spectrum)["dco_flicker"] == pytest.approx(expected, rel=0.02)


def test_bang_bang_quantization_through_the_low_pass():
    expected = math.sqrt(2 * SIGMA ** 2 * (math.pi / 2 - 1) * T_REF * low_pass_area())
    assert terms()["bang_bang"] == pytest.approx(expected, rel=0.02)


def test_reference_and_detector_through_the_low_pass():
    reference = 2 * 10 ** (noise.REFERENCE_DBC / 10) / (2 * math.pi * F_REF) ** 2
    found = terms(detector_s=0.5e-12)
    assert found["reference"] == pytest.approx(math.sqrt(reference * low_pass_area()), rel=0.02)
    assert found["detector"] == pytest.approx(math.sqrt(2 * 0.5e-12 ** 2 * T_REF * low_pass_area()), rel=0.02)


def test_shaped_modulator_error_through_the_high_pass():
    t = LINEAR["efm_period_s"]
    # (lsb T)^2 / 12 * 8 T sin^2(pi f T), with sin^2 integrating to f / 2 - sin(2 pi f T) / (4 pi T); the loop
    # takes nearly nothing, because the shaped error is small below its corner
    def primitive(f):
        return f / 2 - math.sin(2 * math.pi * f * t) / (4 * math.pi * t)
    expected = math.sqrt((LINEAR["lsb"] * t) ** 2 / 12 * 8 * t * (primitive(HIGH) - primitive(LOW)))
    assert terms()["modulator"] == pytest.approx(expected, rel=0.02)


def test_raised_floor_as_white_frequency_noise(monkeypatch):
    floor = 1e-6
    monkeypatch.setattr(noise.price, "raised_floor", lambda *arguments, **options: floor)
    t = LINEAR["efm_period_s"]
    shaped = terms()["modulator"]
    monkeypatch.undo()
    monkeypatch.setattr(noise.price, "raised_floor", lambda *arguments, **options: 0.0)
    alone = terms()["modulator"]
    density = 2 * floor * LINEAR["half_span"] ** 2 * t
    expected = math.sqrt(density * high_pass_over_f2_area())
    assert math.sqrt(shaped ** 2 - alone ** 2) == pytest.approx(expected, rel=0.02)


def test_total_is_the_root_sum_of_squares():
    found = terms(dco=noise.Spectrum(1e-15, (1e4,), (1e-13,)), detector_s=1e-12)
    assert found["total"] == pytest.approx(math.sqrt(sum(found[name] ** 2 for name in noise.SOURCES)), rel=1e-12)
