import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import supply_post  # noqa: E402
from tests.bench_files import run_post, write_wrdata  # noqa: E402

RAMP = 20e-12


def modulated_edges(target_mhz, amplitude, stop, noise_s=0.0, drift=0.0, harmonic=1, phase=0.3, seed=1):
    """Rising edges of a clock whose period follows 1 + amplitude sin(2 pi h 10 MHz t + phase) + drift t/1 us,
    found by integrating its frequency, with white noise on every edge."""
    frequency = target_mhz * 1e6
    omega = 2 * math.pi * harmonic * supply_post.RIPPLE_HZ
    fine = np.arange(0.0, stop, 1 / (frequency * 200))
    period = (1 + amplitude * np.sin(omega * fine + phase) + drift * fine / 1e-6) / frequency
    cycles = np.concatenate([[0.0], np.cumsum(np.diff(fine) / period[:-1])])
    edges = np.interp(np.arange(1, int(cycles[-1])), cycles, fine)
    return edges + np.random.default_rng(seed).normal(0.0, noise_s, edges.size)


def write_run(path, edges, target_mhz):
    half = 0.5e-6 / target_mhz
    times, volts = [0.0], [0.0]
    for rise in edges:
        times += [rise - RAMP / 2, rise + RAMP / 2, rise + half - RAMP / 2, rise + half + RAMP / 2]
        volts += [0.0, 1.8, 1.8, 0.0]
    write_wrdata(path, {"time": np.array(times), "v(vdd)": np.full(len(times), 1.8), "v(clk)": np.array(volts)})


def write_target(folder, target, amplitude=0.0, **options):
    stop = supply_post.FIT_START_S + (supply_post.EDGES[target] + 8) * 1.05 / (target * 1e6)
    Path(folder).mkdir(exist_ok=True)
    write_run(Path(folder) / supply_post.tables(target)["ripple"], modulated_edges(target, amplitude, stop, **options), target)


def figures(folder, shifts=None, **options):
    shifts = shifts or {}
    for target in supply_post.TARGETS_MHZ:
        write_target(folder, target, shifts.get(target, 0.0), **options)
    return supply_post.target_figures(supply_post.read_runs(folder))


@pytest.mark.parametrize("target", [640, 320])
def test_known_sine(tmp_path, target):
    values = figures(tmp_path, {target: 2e-3})
    assert values[f"peak_{target}_pct"] == pytest.approx(0.2, rel=3e-3)
    assert values[f"period_{target}_ns"] == pytest.approx(1e3 / target, rel=1e-3)
    assert values[f"se_{target}_pct"] < 1e-3


def test_known_sine_with_noise_and_drift(tmp_path):
    values = figures(tmp_path, {640: 2e-3, 320: 1e-3}, noise_s=0.5e-12, drift=4e-3)
    assert values["peak_640_pct"] == pytest.approx(0.2, rel=0.05)
    assert values["peak_320_pct"] == pytest.approx(0.1, rel=0.05)
    assert 0.0005 < values["se_640_pct"] < supply_post.SE_LIMIT_PCT
    assert values["shift_640_pct"] == pytest.approx(values["peak_640_pct"] + 2 * values["se_640_pct"], rel=1e-9)
    assert values["period_shift_pct"] == values["shift_640_pct"]


def test_doubled_amplitude_reads_double(tmp_path):
    single = figures(tmp_path / "single", {640: 1.5e-3, 320: 1.5e-3}, noise_s=0.5e-12)
    double = figures(tmp_path / "double", {640: 3e-3, 320: 3e-3}, noise_s=0.5e-12)
    for target in supply_post.TARGETS_MHZ:
        assert double[f"peak_{target}_pct"] / single[f"peak_{target}_pct"] == pytest.approx(2, rel=0.03)


def test_second_harmonic_is_seen(tmp_path):
    values = figures(tmp_path, {640: 1e-3}, harmonic=2)
    assert values["peak_640_pct"] == pytest.approx(0.1, rel=0.01)


def test_drift_alone_reads_no_ripple(tmp_path):
    values = figures(tmp_path, drift=2e-2)
    assert values["peak_640_pct"] < 0.005
    assert values["peak_320_pct"] < 0.005


@pytest.mark.parametrize("worse", [640, 320])
def test_worse_target_either_order(tmp_path, worse):
    values = figures(tmp_path, {640: 3e-3 if worse == 640 else 1e-3, 320: 3e-3 if worse == 320 else 1e-3})
    assert values["period_shift_pct"] == values[f"shift_{worse}_pct"]
    assert values["period_shift_pct"] == pytest.approx(0.3, rel=0.01)


def test_too_noisy_fails(tmp_path):
    with pytest.raises(ValueError, match="standard error"):
        figures(tmp_path, {640: 2e-3}, noise_s=30e-12)


def test_average_gain():
    assert supply_post.average_gain(1, 12.5e-9) == pytest.approx(math.sin(math.pi / 8) / (math.pi / 8))
    assert supply_post.average_gain(2, 6.25e-9) == pytest.approx(supply_post.average_gain(1, 12.5e-9))


def test_codes_off_target_fail(tmp_path):
    write_target(tmp_path, 640)
    path = tmp_path / supply_post.tables(320)["ripple"]
    write_run(path, modulated_edges(300, 0.0, 2e-6), 300)
    with pytest.raises(ValueError, match="320 MHz codes run at 300"):
        supply_post.target_figures(supply_post.read_runs(tmp_path))


def test_too_few_edges(tmp_path):
    path = tmp_path / supply_post.tables(640)["ripple"]
    write_run(path, modulated_edges(640, 0.0, 300e-9), 640)
    wave = supply_post.read_wrdata(path, supply_post.COLUMNS)
    with pytest.raises(ValueError, match="clk edges after"):
        supply_post.figures(wave, 640)


def test_script_prints_figures_and_fails_without_a_run(tmp_path):
    figures(tmp_path, {640: 1e-3})
    run = run_post("supply_post", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(printed)[-1] == "period_shift_pct"
    assert float(printed["peak_640_pct"]) == pytest.approx(0.1, rel=0.01)

    (tmp_path / supply_post.tables(320)["ripple"]).unlink()
    run = run_post("supply_post", tmp_path)
    assert run.returncode != 0
    assert "missing" in run.stderr


def test_garbled_run(tmp_path):
    figures(tmp_path)
    path = tmp_path / supply_post.tables(640)["ripple"]
    path.write_text(path.read_text().replace("v(clk)", "v(clock)", 1))
    with pytest.raises(ValueError, match="no column"):
        supply_post.read_runs(tmp_path)
