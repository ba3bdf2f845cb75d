import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import logic_mirror as mirror  # noqa: E402
from model.loop_model import bandwidth_hz  # noqa: E402


@pytest.mark.parametrize("ratio", mirror.RATIOS)
def test_tracking_share_gives_the_target_bandwidth_with_integral_and_latency(ratio):
    share = mirror.beta_over_sigma(ratio)
    sync = mirror.SYNC_EDGES * mirror.efm_period_s(ratio) / mirror.T_REF
    sigma = 7e-12
    integral = (1 << mirror.TRACK_INTEGRAL_SHIFT) / 256
    assert integral <= 1 / 16
    assert bandwidth_hz(share * sigma, integral * share * sigma, sigma, sync) == pytest.approx(1e6, rel=0.005)
    # the crossover estimate of 5.1 MHz x beta/sigma would put the step nearly twice as high
    assert 0.08 < share < 0.12
    assert bandwidth_hz(2 * share * sigma, 2 * integral * share * sigma, sigma, sync) > 1.6e6


def test_tracking_step_includes_its_own_limit_cycle():
    ratio = 16
    share = mirror.beta_over_sigma(ratio)
    modulator = mirror.MODULATOR_SIGMA_S * mirror.efm_period_s(ratio) / mirror.MODULATOR_SIGMA_PERIOD_S
    # sigma^2 = m^2 + d^2 + (3 x sigma)^2 / 3, so sigma = sqrt((m^2 + d^2) / (1 - 3 x^2))
    sigma = math.sqrt((modulator ** 2 + mirror.DCO_SIGMA_S ** 2) / (1 - 3 * share ** 2))
    assert mirror.tracking_beta_s(ratio) == pytest.approx(share * sigma, rel=1e-6)
    assert mirror.tracking_beta_s(ratio) > share * math.hypot(modulator, mirror.DCO_SIGMA_S) * 1.01


def test_track_fraction_follows_the_step():
    for ratio in mirror.RATIOS:
        assert mirror.TRACK_FRACTION[ratio] == round(mirror.tracking_beta_s(ratio) / 256e-12 * 65536)
