import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import supply_post  # noqa: E402
from tests.bench_files import run_post, write_wrdata  # noqa: E402

PERIOD = 2.2e-9
AVERAGE_CYCLES = 4
STOP = 1.6e-6


def clock(rises, ramp=20e-12, period=PERIOD):
    """Clock with the given rising edges at half swing and a fall half a period later."""
    times, volts = [0.0], [0.0]
    for rise in rises:
        fall = rise + period / 2
        times += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        volts += [0.0, 1.8, 1.8, 0.0]
    times.append(STOP)
    volts.append(0.0)
    return np.array(times), np.array(volts)


def write_run(path, rises, period=PERIOD):
    t, clk = clock(rises, period=period)
    write_wrdata(path, {"time": t, "v(vdd)": np.full(t.size, 1.8), "v(clk)": clk})


def rising_edges(shifts=(), period=PERIOD):
    """Edges from 0.3 ns on, each edge from index onwards moved by delay."""
    edges = 0.3e-9 + np.arange(int((STOP - 2e-9) / period)) * period
    for start, delay in shifts:
        edges[edges > start] += delay
    return edges


def write_target(folder, target, clean=(), ripple=()):
    period = 1e-6 / target
    names = supply_post.tables(target)
    write_run(Path(folder) / names["clean"], rising_edges(clean, period), period)
    write_run(Path(folder) / names["ripple"], rising_edges(ripple, period), period)


def figures(folder, clean=(), ripple=()):
    """Both targets written, the 640 MHz runs with the given shifts scaled to its period."""
    scale = (1 / 640e6) / PERIOD
    write_target(folder, 640, [(start, delay * scale) for start, delay in clean], [(start, delay * scale) for start, delay in ripple])
    write_target(folder, 320)
    return supply_post.target_figures(supply_post.read_runs(folder))


def test_known_answer(tmp_path):
    values = figures(tmp_path, ripple=[(1.1e-6, 8.8e-12)])
    assert values["period_640_ns"] == pytest.approx(1e3 / 640, rel=1e-9)
    assert values["period_320_ns"] == pytest.approx(1e3 / 320, rel=1e-9)
    assert values["shift_320_pct"] == pytest.approx(0.0, abs=1e-9)
    # 8.8 ps over four 2.2 ns cycles
    assert values["period_shift_pct"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("ripple", [
    [(1.1e-6, -4.4e-12), (1.2e-6, 8.8e-12)],
    [(1.1e-6, 8.8e-12), (1.2e-6, -4.4e-12)],
])
def test_worst_shift_in_either_order(tmp_path, ripple):
    assert figures(tmp_path, ripple=ripple)["period_shift_pct"] == pytest.approx(0.1, rel=1e-6)


def test_edges_before_the_sine_are_ignored(tmp_path):
    values = figures(tmp_path, ripple=[(0.5e-6, 50e-12), (0.6e-6, -50e-12)])
    assert values["period_shift_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("worse", [640, 320])
def test_worse_target_either_order(tmp_path, worse):
    for target in (640, 320):
        period = 1e-6 / target
        delay = (0.3 if target == worse else 0.1) / 100 * AVERAGE_CYCLES * period
        write_target(tmp_path, target, ripple=[(1.1e-6, delay)])
    values = supply_post.target_figures(supply_post.read_runs(tmp_path))
    assert values["period_shift_pct"] == pytest.approx(0.3, rel=1e-6)
    assert values[f"shift_{worse}_pct"] == pytest.approx(0.3, rel=1e-6)


def test_codes_off_target_fail(tmp_path):
    write_target(tmp_path, 640)
    write_target(tmp_path, 320)
    names = supply_post.tables(320)
    period = 1e-6 / 300
    write_run(tmp_path / names["clean"], rising_edges(period=period), period)
    write_run(tmp_path / names["ripple"], rising_edges(period=period), period)
    with pytest.raises(ValueError, match="320 MHz codes run at 300"):
        supply_post.target_figures(supply_post.read_runs(tmp_path))


def test_too_few_edges(tmp_path):
    path = tmp_path / supply_post.tables(640)["clean"]
    write_run(path, rising_edges()[:-150])
    wave = supply_post.read_wrdata(path, supply_post.COLUMNS)
    with pytest.raises(ValueError, match="150 clk edges"):
        supply_post.figures(wave, wave)


def test_script_prints_figures_and_fails_without_a_run(tmp_path):
    figures(tmp_path, ripple=[(1.1e-6, 4.4e-12)])
    run = run_post("supply_post", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(printed) == ["period_640_ns", "shift_640_pct", "period_320_ns", "shift_320_pct", "period_shift_pct"]
    assert float(printed["period_shift_pct"]) == pytest.approx(0.05, rel=1e-5)

    (tmp_path / supply_post.tables(320)["ripple"]).unlink()
    run = run_post("supply_post", tmp_path)
    assert run.returncode != 0
    assert "missing" in run.stderr


def test_garbled_run(tmp_path):
    figures(tmp_path)
    path = tmp_path / supply_post.tables(640)["ripple"]
    path.write_text(path.read_text().replace("v(clk)", "v(clock)", 1))
    with pytest.raises(ValueError, match="no column"):
        supply_post.read_wrdata(path, supply_post.COLUMNS)
