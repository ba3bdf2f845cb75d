import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import band_change_post  # noqa: E402
from tests.bench_files import run_post, write_wrdata  # noqa: E402

PERIOD = 2.3e-9
FIRST_RISE = 0.5e-9
RAMP = 20e-12
STOP = 200e-9
SUPPLY = 1.8


def waveform(pairs, stop, high=SUPPLY):
    """Low level with a high pulse from each rise to fall (half-swing times) and symmetric ramps."""
    times, volts = [0.0], [0.0]
    for rise, fall in pairs:
        times += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        volts += [0.0, high, high, 0.0]
    times.append(stop)
    volts.append(0.0)
    return np.array(times), np.array(volts)


def clock_pairs(high_runt=None, low_runt=None):
    """Half-period pulses; a high runt replaces one pulse, and a low runt splits two merged pulses into
    whole ones."""
    rises = FIRST_RISE + PERIOD * np.arange(int((STOP - 2 * PERIOD) / PERIOD))
    pairs = [(rise, rise + PERIOD / 2) for rise in rises]
    if high_runt is not None:
        index, width = high_runt
        pairs[index] = (pairs[index][0], pairs[index][0] + width * PERIOD)
    if low_runt is not None:
        index, width = low_runt
        rise = pairs[index][0]
        pairs[index:index + 2] = [(rise, rise + 0.45 * PERIOD), (rise + (0.45 + width) * PERIOD, rise + 1.5 * PERIOD)]
    return pairs


def change_pairs(up_phases, down_phases):
    """band3 high from each step up to the next step down; steps are four periods apart."""
    pairs = []
    for number, (up, down) in enumerate(zip(up_phases, down_phases)):
        up_rise = FIRST_RISE + PERIOD * (6 + 8 * number)
        down_rise = up_rise + 4 * PERIOD
        pairs.append((up_rise + up * PERIOD, down_rise + down * PERIOD))
    return pairs


EIGHTHS = [(k + 0.5) / 8 for k in range(8)]


def write_bench(folder, clk=None, clk_out=None, ups=EIGHTHS, downs=EIGHTHS, stop=STOP, setting=1):
    folder = Path(folder)
    grid = np.linspace(0, stop, 40001)
    columns = {"time": grid, "v(vdd)": np.full(grid.size, SUPPLY)}
    for name, pairs in (("v(band3)", change_pairs(ups, downs)), ("v(clk)", clk or clock_pairs()),
                        ("v(clk_out)", clk_out or clock_pairs())):
        t, v = waveform(pairs, stop)
        columns[name] = np.interp(grid, t, v)
    write_wrdata(folder / band_change_post.TABLE, columns)
    (folder / band_change_post.SETUP).write_text(f"range end\n{setting} {STOP - 1e-9:.6e}\n")


def figures(folder):
    return band_change_post.compute(folder)


def test_known_answer(tmp_path):
    # a high runt of 0.3 on clk, a low one of 0.35 on clk_out and a whole 0.45 pulse on clk
    clk = clock_pairs(high_runt=(30, 0.3))
    clk[50] = (clk[50][0], clk[50][0] + 0.45 * PERIOD)
    write_bench(tmp_path, clk=clk, clk_out=clock_pairs(low_runt=(60, 0.35)))
    values = figures(tmp_path)
    assert values["runt_pulses"] == 2
    assert values["runt_pulses_clk"] == 1
    assert values["runt_pulses_clk_out"] == 1
    # at a quarter of the swing each symmetric ramp adds a quarter of its time
    assert values["shortest_pulse_pct"] == pytest.approx(100 * (0.3 + RAMP / 2 / PERIOD), rel=1e-3)
    assert values["phase_gap_pct"] == pytest.approx(12.5, abs=0.1)
    assert values["range_setting"] == 1


@pytest.mark.parametrize("order", [("v(clk)", "v(clk_out)"), ("v(clk_out)", "v(clk)")])
def test_runts_and_shortest_pulse_in_either_order(tmp_path, order):
    runt, other = order
    waves = {runt: clock_pairs(high_runt=(40, 0.32)), other: clock_pairs(low_runt=(70, 0.38))}
    write_bench(tmp_path, clk=waves["v(clk)"], clk_out=waves["v(clk_out)"])
    values = figures(tmp_path)
    assert values["runt_pulses"] == 2
    assert values["shortest_pulse_pct"] == pytest.approx(100 * (0.32 + RAMP / 2 / PERIOD), rel=1e-3)


def test_no_runt_and_period_extremes(tmp_path):
    clk = clock_pairs()
    write_bench(tmp_path, clk=clk)
    values = figures(tmp_path)
    assert values["runt_pulses"] == 0
    assert values["shortest_pulse_pct"] == pytest.approx(50 + 100 * RAMP / 2 / PERIOD, rel=1e-3)
    assert values["period_min_pct"] == pytest.approx(100, abs=0.1)

    # one period 10 % short and the next 10 % long
    shifted = [(rise - 0.1 * PERIOD, fall - 0.1 * PERIOD) if index == 48 else (rise, fall)
               for index, (rise, fall) in enumerate(clk)]
    write_bench(tmp_path, clk=shifted)
    values = figures(tmp_path)
    assert values["period_min_pct"] == pytest.approx(90, abs=0.1)
    assert values["period_max_pct"] == pytest.approx(110, abs=0.1)


def test_phases_are_read_against_the_clk_rise_before(tmp_path):
    write_bench(tmp_path, ups=[0.1] * 8, downs=EIGHTHS)
    with pytest.raises(ValueError, match="not covered"):
        figures(tmp_path)

    # an even spread of the steps down alone does not cover the steps up
    assert band_change_post.largest_gap([0.05, 0.9]) == pytest.approx(0.85)
    assert band_change_post.largest_gap([0.9, 0.05]) == pytest.approx(0.85)
    rises = np.array([0.0, 1.0, 2.0, 4.0])
    assert band_change_post.change_phases(rises, np.array([2.5, 3.0])) == pytest.approx([0.5, 1.0])


def test_missing_or_short_runs(tmp_path):
    write_bench(tmp_path, ups=EIGHTHS[:7], downs=EIGHTHS[:7])
    with pytest.raises(ValueError, match="8 band changes"):
        figures(tmp_path)

    write_bench(tmp_path, stop=150e-9)
    (tmp_path / band_change_post.SETUP).write_text(f"range end\n1 {STOP:.6e}\n")
    with pytest.raises(ValueError, match="stops at"):
        figures(tmp_path)

    write_bench(tmp_path)
    (tmp_path / band_change_post.SETUP).unlink()
    with pytest.raises(ValueError, match="missing"):
        figures(tmp_path)

    write_bench(tmp_path)
    (tmp_path / band_change_post.SETUP).write_text("range end\n1\n")
    with pytest.raises(ValueError, match="one row"):
        figures(tmp_path)

    write_bench(tmp_path)
    (tmp_path / band_change_post.TABLE).unlink()
    with pytest.raises(ValueError, match="missing"):
        figures(tmp_path)


def test_script_prints_figures_and_fails_on_a_garbled_run(tmp_path):
    write_bench(tmp_path, clk=clock_pairs(high_runt=(30, 0.3)))
    run = run_post("band_change_post", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert printed["runt_pulses"] == "1"
    assert list(printed)[0] == "runt_pulses"

    path = tmp_path / band_change_post.TABLE
    lines = path.read_text().splitlines()
    lines[7] = lines[7] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    run = run_post("band_change_post", tmp_path)
    assert run.returncode != 0
    assert "expected 5 fields" in run.stderr
