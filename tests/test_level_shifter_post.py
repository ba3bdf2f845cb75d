import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import level_shifter_post  # noqa: E402
from tests.bench_files import run_post, write_wrdata  # noqa: E402

T640 = 1 / 640e6
T320 = 1 / 320e6
RAMP = 20e-12


def pulses(pairs, stop):
    """clk_out with a high pulse from each rise to fall (half-swing times) and symmetric ramps."""
    times, volts = [0.0], [0.0]
    for rise, fall in pairs:
        times += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        volts += [0.0, 1.8, 1.8, 0.0]
    times.append(stop)
    volts.append(0.0)
    return np.array(times), np.array(volts)


def clock(period, duty, stop):
    rises = np.arange(0.3e-9, stop - period, period)
    return pulses([(rise, rise + duty * period) for rise in rises], stop)


def write_bench(folder, duty640=0.48, duty320=0.52, gate_widths=(0.3, 0.35), supply_ma=1.0, vreg_ma=0.5):
    folder = Path(folder)
    t, v = clock(T320, duty320, 40e-9)
    write_wrdata(folder / level_shifter_post.TABLES["320"],
                 {"time": t, "v(vdd)": np.full(t.size, 1.8), "v(clk_out)": v})

    # the gate run: duty640 pulses, a 0.2 period runt before 40 ns and the given widths after it
    pairs = [(rise, rise + duty640 * T640) for rise in 0.3e-9 + np.arange(60) * T640]
    pairs[22] = (pairs[22][0], pairs[22][0] + 0.2 * T640)
    for index, width in zip((40, 55), gate_widths):
        pairs[index] = (pairs[index][0], pairs[index][0] + width * T640)
    t, v = pulses(pairs, 128e-9)

    # the supply draws its current only from rise 10 to rise 18, ten times more outside
    rise10, rise18 = 0.3e-9 + 9 * T640, 0.3e-9 + 17 * T640
    grid = np.union1d(t, [rise10, rise18])
    t, v = grid, np.interp(grid, t, v)
    window = (t >= rise10) & (t <= rise18)
    write_wrdata(folder / level_shifter_post.TABLES["gate"], {
        "time": t, "v(vdd)": np.full(t.size, 1.8), "v(clk_out)": v,
        "i(vdd)": np.where(window, -supply_ma * 1e-3, -10 * supply_ma * 1e-3),
        "i(vreg)": np.where(window, -vreg_ma * 1e-3, -10 * vreg_ma * 1e-3),
    })


def figures(folder):
    return level_shifter_post.figures(level_shifter_post.read_tables(folder))


def test_known_answer(tmp_path):
    write_bench(tmp_path)
    values = figures(tmp_path)
    assert values["duty_pct"] == pytest.approx(48.0, abs=0.01)
    assert values["duty_320_pct"] == pytest.approx(52.0, abs=0.01)
    assert values["power_mw"] == pytest.approx(1.5 * 1.8, rel=1e-3)
    assert values["runt_pulses"] == 2
    # every pulse that rises after 40 ns
    assert values["gated_pulses"] == sum(0.3e-9 + k * T640 > 40e-9 for k in range(60))
    # at a quarter of the swing each symmetric ramp adds a quarter of its time
    assert values["shortest_pulse_pct"] == pytest.approx(100 * (0.3 + RAMP / 2 / T640), rel=1e-6)


@pytest.mark.parametrize("widths", [(0.3, 0.45), (0.45, 0.3)])
def test_shortest_pulse_in_either_order(tmp_path, widths):
    write_bench(tmp_path, gate_widths=widths)
    values = figures(tmp_path)
    assert values["runt_pulses"] == 1
    assert values["shortest_pulse_pct"] == pytest.approx(100 * (0.3 + RAMP / 2 / T640), rel=1e-6)


def test_no_runt_and_swapped_runs(tmp_path):
    write_bench(tmp_path, duty640=0.55, duty320=0.45, gate_widths=(0.5, 0.5))
    values = figures(tmp_path)
    assert values["runt_pulses"] == 0
    assert values["duty_pct"] == pytest.approx(55.0, abs=0.01)
    assert values["duty_320_pct"] == pytest.approx(45.0, abs=0.01)


def test_gate_run_without_pulses(tmp_path):
    write_bench(tmp_path)
    t, v = clock(T640, 0.5, 40e-9)
    write_wrdata(tmp_path / level_shifter_post.TABLES["gate"], {
        "time": t, "v(vdd)": np.full(t.size, 1.8), "v(clk_out)": v,
        "i(vdd)": np.zeros(t.size), "i(vreg)": np.zeros(t.size)})
    with pytest.raises(ValueError, match="not exercised"):
        figures(tmp_path)


def test_short_duty_run(tmp_path):
    write_bench(tmp_path)
    t, v = clock(T640, 0.5, 10e-9)
    write_wrdata(tmp_path / level_shifter_post.TABLES["gate"], {
        "time": t, "v(vdd)": np.full(t.size, 1.8), "v(clk_out)": v,
        "i(vdd)": np.zeros(t.size), "i(vreg)": np.zeros(t.size)})
    with pytest.raises(ValueError, match="rising edges"):
        figures(tmp_path)


def test_power_window_into_the_gating(tmp_path):
    # a clock at a third of the rate puts rise 18 well after 40 ns
    write_bench(tmp_path)
    t, v = clock(3 * T640, 0.5, 128e-9)
    write_wrdata(tmp_path / level_shifter_post.TABLES["gate"], {
        "time": t, "v(vdd)": np.full(t.size, 1.8), "v(clk_out)": v,
        "i(vdd)": np.zeros(t.size), "i(vreg)": np.zeros(t.size)})
    with pytest.raises(ValueError, match="power window"):
        figures(tmp_path)


@pytest.mark.parametrize("name", ["320", "gate"])
def test_missing_run(tmp_path, name):
    write_bench(tmp_path)
    (tmp_path / level_shifter_post.TABLES[name]).unlink()
    with pytest.raises(ValueError, match="missing"):
        figures(tmp_path)


def test_missing_current(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / level_shifter_post.TABLES["gate"]
    path.write_text(path.read_text().replace("i(vreg)", "i(vddx)", 1))
    with pytest.raises(ValueError, match="i\\(vreg\\)"):
        figures(tmp_path)


def test_script_prints_figures_and_fails_on_a_garbled_run(tmp_path):
    write_bench(tmp_path)
    run = run_post("level_shifter_post", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(printed) == ["duty_pct", "duty_320_pct", "power_mw", "runt_pulses", "gated_pulses",
                             "shortest_pulse_pct"]
    assert printed["runt_pulses"] == "2"

    path = tmp_path / level_shifter_post.TABLES["320"]
    lines = path.read_text().splitlines()
    lines[5] = lines[5] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    run = run_post("level_shifter_post", tmp_path)
    assert run.returncode != 0
    assert "expected 3 fields" in run.stderr
