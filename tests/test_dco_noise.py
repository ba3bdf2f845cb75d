import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import dco_noise, noise  # noqa: E402


def counts_falling(values):
    read = []

    def count(band):
        read.append(band)
        return values[band]

    return count, read


@pytest.mark.parametrize("goal, band", [(256, 4), (262, 3), (259, 3), (253, 4), (250, 5), (400, 0), (10, 15)])
def test_nearest_band(goal, band):
    values = [280 - 6 * b for b in range(16)]
    count, read = counts_falling(values)
    assert dco_noise.nearest_band(count, goal) == band
    assert band == min(range(16), key=lambda b: (abs(values[b] - goal), b))
    assert len(set(read)) <= 7


def test_nearest_band_takes_the_lowest_of_equal_counts():
    values = [270, 264, 256, 256, 256, 250, 240, 230, 220, 210, 200, 190, 180, 170, 160, 150]
    count, _ = counts_falling(values)
    assert dco_noise.nearest_band(count, 256) == 2


def test_search_count():
    # 64 reference cycles of efm_clk at /4 of 640 MHz
    assert dco_noise.search_count(640e6) == 256
    assert dco_noise.search_count(639.9e6) == 255


def test_path_figures_known_answer():
    # white frequency noise S_y = h gives L(f) = h f0^2 / (2 f^2)
    h = 2e-16
    white = noise.Spectrum(h, (1e4, 1e6), (0.0, 0.0))
    shared = noise.Spectrum(0.0, (1e4, 1e5, 1e6), (1e-13, 1e-14, 1e-15))
    paths = {"own": white, "shared": shared, "vreg": noise.Spectrum(1e-30, (1e4, 1e6), (0.0, 0.0))}
    total = noise.Spectrum(h, (1e4, 1e5, 1e6), (1e-13, 1e-14, 1e-15))
    values = dco_noise.path_figures(paths, total)
    expected_own = 10 * math.log10(h * 640e6 ** 2 / (2 * 1e6 ** 2))
    assert values["pn_own_dbc"] == pytest.approx(expected_own, abs=1e-9)
    assert values["pn_shared_dbc"] == pytest.approx(10 * math.log10(1e-15 * 640e6 ** 2 / 2e12), abs=1e-9)
    assert values["pn_shared_100k_dbc"] == pytest.approx(10 * math.log10(1e-14 * 640e6 ** 2 / 2e10), abs=1e-9)
    assert values["pn_1mhz_dbc"] == pytest.approx(10 * math.log10((h + 1e-15) * 640e6 ** 2 / 2e12), abs=1e-9)
    # flicker-like shared noise rises 30 dB a decade down
    assert values["pn_shared_100k_dbc"] - values["pn_shared_dbc"] == pytest.approx(30, abs=1e-9)


def test_path_figures_need_every_path():
    spectrum = noise.Spectrum(1e-16, (1e4, 1e6), (0.0, 0.0))
    with pytest.raises(KeyError):
        dco_noise.path_figures({"own": spectrum, "shared": spectrum}, spectrum)


def test_bench_outside_signoff_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "dco_noise.py")], env={"PATH": "/usr/bin:/bin"},
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not run by signoff" in done.stderr
