import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import load_step_post  # noqa: E402
from tests.bench_files import run_post, write_wrdata  # noqa: E402

UP = 0.8e-6
DOWN = 2.8e-6
STOP = 4.8e-6
PERIOD = 2e-9


def write_bench(folder, droop_mv=40.0, tau_up=20e-9, overshoot_mv=30.0, tau_down=10e-9, ripple_mv=8.0, shift_mv=3.0, ramp_mv=0.0):
    """vreg with ripple at the clock, an exponential droop after the step up and an overshoot after the step down."""
    t = np.arange(0, STOP, PERIOD / 40)
    phase = 2 * np.pi * t / PERIOD
    vreg = 1.4 + ripple_mv * 1e-3 * np.sin(phase)
    after_up = (t >= UP) & (t < DOWN)
    after_down = t >= DOWN
    vreg = vreg - np.where(after_up | after_down, shift_mv * 1e-3, 0.0)
    vreg -= np.where(after_up, droop_mv * 1e-3 * np.exp(-(t - UP) / tau_up), 0.0)
    vreg += np.where(after_down, shift_mv * 1e-3 + overshoot_mv * 1e-3 * np.exp(-(t - DOWN) / tau_down), 0.0)
    vreg += np.where(after_down, ramp_mv * 1e-3 * (t - DOWN) / (STOP - DOWN), 0.0)
    columns = {
        "time": t,
        "v(vdd)": np.full(t.size, 1.8),
        "v(vreg)": vreg,
        "v(clk)": 0.9 - 0.9 * np.cos(phase),
        "v(range1)": np.where(after_up, 1.8, 0.0),
    }
    path = Path(folder) / load_step_post.TABLE
    write_wrdata(path, columns)
    return path


def figures(path):
    return load_step_post.figures(load_step_post.read_wrdata(path, load_step_post.COLUMNS))


def test_known_answer(tmp_path):
    values = figures(write_bench(tmp_path))
    # the cycle means leave the 5 mV band after tau ln(amplitude / 5 mV), within a period
    assert values["recovery_up_ns"] == pytest.approx(20 * np.log(40 / 5), abs=PERIOD * 1e9)
    assert values["recovery_down_ns"] == pytest.approx(10 * np.log(30 / 5), abs=PERIOD * 1e9)
    assert values["recovery_ns"] == values["recovery_up_ns"]
    assert values["droop_mv"] == pytest.approx(41.0, abs=2.0)
    assert values["vreg_heavy_v"] == pytest.approx(1.397, abs=1e-4)
    assert values["vreg_light_v"] == pytest.approx(1.4, abs=1e-4)


@pytest.mark.parametrize("tau_up, tau_down", [(30e-9, 5e-9), (5e-9, 30e-9)])
def test_worse_step_either_order(tmp_path, tau_up, tau_down):
    values = figures(write_bench(tmp_path, droop_mv=40.0, overshoot_mv=40.0, tau_up=tau_up, tau_down=tau_down))
    assert values["recovery_ns"] == pytest.approx(30 * np.log(8), abs=PERIOD * 1e9)


def test_no_disturbance_recovers_at_once(tmp_path):
    values = figures(write_bench(tmp_path, droop_mv=0.0, overshoot_mv=0.0))
    assert values["recovery_ns"] == 0.0


def test_unsettled_output_fails(tmp_path):
    with pytest.raises(ValueError, match="not settled"):
        figures(write_bench(tmp_path, ramp_mv=100.0))


def test_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        figures(tmp_path / load_step_post.TABLE)
    path = write_bench(tmp_path)
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="cannot parse"):
        figures(path)


def test_missing_step(tmp_path):
    path = write_bench(tmp_path)
    text = path.read_text().splitlines()
    header = text[0].split()
    column = header.index("v(range1)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0.000000000000e+00"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ValueError):
        figures(path)


def test_script_prints_figures_and_fails_without_table(tmp_path):
    write_bench(tmp_path)
    run = run_post("load_step_post", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["recovery_ns"]) == pytest.approx(20 * np.log(8), abs=2.0)
    (tmp_path / load_step_post.TABLE).unlink()
    run = run_post("load_step_post", tmp_path)
    assert run.returncode != 0
    assert "missing" in run.stderr
