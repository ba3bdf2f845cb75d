import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import supply_post  # noqa: E402
from tests.bench_files import run_post, write_wrdata  # noqa: E402

PERIOD = 2.2e-9
STOP = 2.5e-6


def clock(rises, ramp=20e-12):
    """Clock with the given rising edges at half swing and a fall half a period later."""
    times, volts = [0.0], [0.0]
    for rise in rises:
        fall = rise + PERIOD / 2
        times += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        volts += [0.0, 1.8, 1.8, 0.0]
    times.append(STOP)
    volts.append(0.0)
    return np.array(times), np.array(volts)


def write_run(path, rises):
    t, clk = clock(rises)
    write_wrdata(path, {"time": t, "v(vdd)": np.full(t.size, 1.8), "v(clk)": clk})


def rising_edges(shifts=()):
    """Edges from 0.3 ns on, each edge from index onwards moved by delay."""
    edges = 0.3e-9 + np.arange(int((STOP - 2e-9) / PERIOD)) * PERIOD
    for start, delay in shifts:
        edges[edges > start] += delay
    return edges


def figures(folder, clean=(), ripple=()):
    folder = Path(folder)
    write_run(folder / supply_post.TABLES["clean"], rising_edges(clean))
    write_run(folder / supply_post.TABLES["ripple"], rising_edges(ripple))
    waves = {name: supply_post.read_wrdata(folder / table, supply_post.COLUMNS)
             for name, table in supply_post.TABLES.items()}
    return supply_post.figures(waves["clean"], waves["ripple"])


def test_known_answer(tmp_path):
    values = figures(tmp_path, ripple=[(2.1e-6, 8.8e-12)])
    assert values["period_ns"] == pytest.approx(2.2, rel=1e-9)
    # 8.8 ps over four 2.2 ns cycles
    assert values["period_shift_pct"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("ripple", [
    [(2.1e-6, -4.4e-12), (2.2e-6, 8.8e-12)],
    [(2.1e-6, 8.8e-12), (2.2e-6, -4.4e-12)],
])
def test_worst_shift_in_either_order(tmp_path, ripple):
    assert figures(tmp_path, ripple=ripple)["period_shift_pct"] == pytest.approx(0.1, rel=1e-6)


def test_edges_before_the_sine_are_ignored(tmp_path):
    values = figures(tmp_path, ripple=[(1.0e-6, 50e-12), (1.1e-6, -50e-12)])
    assert values["period_shift_pct"] == pytest.approx(0.0, abs=1e-6)


def test_too_few_edges(tmp_path):
    path = tmp_path / supply_post.TABLES["clean"]
    write_run(path, rising_edges()[:-100])
    wave = supply_post.read_wrdata(path, supply_post.COLUMNS)
    with pytest.raises(ValueError, match="150 clk edges"):
        supply_post.figures(wave, wave)


def test_script_prints_figures_and_fails_without_a_run(tmp_path):
    figures(tmp_path, ripple=[(2.1e-6, 4.4e-12)])
    run = run_post("supply_post", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(printed) == ["period_ns", "period_shift_pct"]
    assert float(printed["period_shift_pct"]) == pytest.approx(0.05, rel=1e-5)

    (tmp_path / supply_post.TABLES["ripple"]).unlink()
    run = run_post("supply_post", tmp_path)
    assert run.returncode != 0
    assert "missing" in run.stderr


def test_garbled_run(tmp_path):
    figures(tmp_path)
    path = tmp_path / supply_post.TABLES["ripple"]
    path.write_text(path.read_text().replace("v(clk)", "v(clock)", 1))
    with pytest.raises(ValueError, match="no column"):
        supply_post.read_wrdata(path, supply_post.COLUMNS)
