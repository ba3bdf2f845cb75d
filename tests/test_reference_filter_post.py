import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import reference_filter_post  # noqa: E402
from tests.bench_files import run_post, write_wrdata  # noqa: E402



def write_bench(folder, release=10e-6, reference=1.25, filtered=1.2506, opens=1):
    """bias_en at 50 ns, the bypass gate rising at `release` (and again for opens > 1), vref held apart from iref."""
    t = np.linspace(0, 20e-6, 20001)
    gate = np.zeros(t.size)
    for n in range(opens):
        rise = release + n * 2e-6
        gate = np.where((t >= rise) & (t < rise + 1e-6) | (t >= rise) & (n == opens - 1), 1.8, gate)
    columns = {
        "time": t,
        "v(vdd)": np.full(t.size, 1.8),
        "v(bias_en)": np.interp(t, [0, 50e-9, 50.1e-9, 20e-6], [0, 0, 1.8, 1.8]),
        "v(iref_reg)": np.full(t.size, reference),
        "v(xregulator.vref)": np.where(t < release, reference, filtered),
        "v(xregulator.clean_b)": gate,
    }
    path = Path(folder) / reference_filter_post.TABLE
    write_wrdata(path, columns)
    return path


def figures(path):
    return reference_filter_post.figures(reference_filter_post.read_wrdata(path, reference_filter_post.COLUMNS))


def test_known_answer(tmp_path):
    values = figures(write_bench(tmp_path))
    # both edges fall between samples 1 ns apart, so each crossing reads the middle of its step
    assert values["release_us"] == pytest.approx(9.9995 - 0.0505, abs=1e-6)
    assert values["error_pct"] == pytest.approx(0.048, rel=1e-6)
    assert values["vref_v"] == pytest.approx(1.2506, rel=1e-9)


@pytest.mark.parametrize("filtered", [1.2494, 1.2506])
def test_error_either_side(tmp_path, filtered):
    assert figures(write_bench(tmp_path, filtered=filtered))["error_pct"] == pytest.approx(0.048, rel=1e-6)


def test_later_release_reads_later(tmp_path):
    early = figures(write_bench(tmp_path, release=8e-6))["release_us"]
    late = figures(write_bench(tmp_path, release=14e-6))["release_us"]
    assert late - early == pytest.approx(6.0, abs=1e-6)


def test_bypass_that_never_opens(tmp_path):
    with pytest.raises(ValueError, match="never crosses"):
        figures(write_bench(tmp_path, release=30e-6))


def test_bypass_that_opens_twice(tmp_path):
    with pytest.raises(ValueError, match="rose 2 times"):
        figures(write_bench(tmp_path, opens=2))


def test_release_inside_the_settled_window(tmp_path):
    with pytest.raises(ValueError, match="settled window"):
        figures(write_bench(tmp_path, release=19.5e-6))


def test_missing_table(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        figures(tmp_path / reference_filter_post.TABLE)


def test_garbled_table(tmp_path):
    path = write_bench(tmp_path)
    path.write_text(path.read_text().replace("1.800000000000e+00", "1.8x", 1))
    with pytest.raises(ValueError):
        figures(path)


def test_post_script_prints_the_figures(tmp_path):
    write_bench(tmp_path)
    result = run_post("reference_filter_post", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "release_us = " in result.stdout and "error_pct = " in result.stdout


def test_post_script_fails_without_a_table(tmp_path):
    result = run_post("reference_filter_post", tmp_path)
    assert result.returncode != 0
