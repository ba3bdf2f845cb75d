import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import divider_post  # noqa: E402
from tests.bench_files import run_post, write_wrdata  # noqa: E402

RAMP = 0.02
SUPPLY_MA = 0.5

# rstb rises and falls in clk periods, as the deck drives it
STOP = 156.0
RSTB = [(10.8, 30.35), (33.8, 59.35), (62.8, 96.35), (99.8, STOP)]

# prescaler ratio from each time on, in clk periods
PRESCALER = [(0, 2), (31, 3), (60, 4), (97, 3)]


def pulses(pairs, tc):
    """Breakpoints of a signal high from each rise to fall, given in clk periods."""
    times, volts = [0.0], [0.0]
    for rise, fall in pairs:
        times += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        volts += [0.0, 1.8, 1.8, 0.0]
    times.append(STOP)
    volts.append(volts[-1])
    return np.array(times) * tc, np.array(volts)


def div_rises(late=None, extra_lag=0, stuck=False):
    """div every N clk periods from the (N + 1)th clk edge after each release, extra_lag on the last."""
    rises = []
    if stuck:
        return rises
    for (release, hold), ratio in zip(RSTB, divider_post.RATIOS):
        first = np.ceil(release - 0.25) + 0.25 + ratio + (extra_lag if ratio == 16 else 0)
        segment = [first + k * ratio + 0.1 for k in range(3) if first + k * ratio + 2.1 < hold]
        rises += segment
    if late is not None:
        rises[late] += 1
    return rises


def efm_rises(glitch_at=None):
    rises = []
    time = 0.25
    while time < STOP - 1:
        ratio = [r for start, r in PRESCALER if time >= start][-1]
        rises.append((time + 0.1, time + 0.1 + ratio // 2))
        time += ratio
    if glitch_at is not None:
        rises.append((glitch_at, glitch_at + 0.3))
        rises.sort()
    return rises


def write_run(folder, mhz, late=None, extra_lag=0, stuck=False, glitch_at=None):
    tc = 1e-6 / mhz
    signals = {
        "v(clk)": pulses([(k + 0.25, k + 0.75) for k in range(int(STOP) - 1)], tc),
        "v(rstb)": pulses(RSTB, tc),
        "v(div)": pulses([(rise, rise + 2) for rise in div_rises(late, extra_lag, stuck)], tc),
        "v(efm_clk)": pulses(efm_rises(glitch_at), tc),
    }
    window = np.array(divider_post.POWER_WINDOW) * tc
    grid = np.unique(np.concatenate([times for times, _ in signals.values()] + [window]))
    columns = {"time": grid, "v(vdd)": np.full(grid.size, 1.8)}
    for name, (times, volts) in signals.items():
        columns[name] = np.interp(grid, times, volts)

    # the divider draws the set current only in the power window, ten times more outside
    inside = (grid >= window[0]) & (grid <= window[1])
    columns["i(vdv)"] = np.where(inside, -SUPPLY_MA * 1e-3, -10 * SUPPLY_MA * 1e-3)
    write_wrdata(Path(folder) / divider_post.table_name(mhz), columns)


def write_bench(folder, faults=None):
    for mhz in divider_post.FREQUENCIES_MHZ:
        write_run(folder, mhz, **(faults or {}).get(mhz, {}))


def figures(folder):
    return divider_post.figures(divider_post.read_tables(folder))


def test_clean_divider(tmp_path):
    write_bench(tmp_path)
    values = figures(tmp_path)
    assert values == pytest.approx({
        "count_errors_250": 0, "count_errors_640": 0, "count_errors_1000": 0,
        "count_errors": 0, "efm_glitches": 0, "f_max_ok_mhz": 1000,
        "power_mw": SUPPLY_MA * 1.8, "release_clk_edges": 17,
    }, rel=1e-9)


def test_late_first_div_edge_costs_the_count_and_the_period(tmp_path):
    # the first edge after the N = 15 release, one clk period late
    write_bench(tmp_path, {640: {"late": 4}})
    values = figures(tmp_path)
    assert values["count_errors_640"] == 2
    assert values["count_errors"] == 2
    assert values["f_max_ok_mhz"] == 250


def test_late_second_div_edge_costs_the_period(tmp_path):
    # the second edge after the N = 15 release, one clk period late
    write_bench(tmp_path, {640: {"late": 5}})
    values = figures(tmp_path)
    assert values["count_errors_640"] == 1
    assert values["count_errors"] == 1


@pytest.mark.parametrize("failing, fmax", [(640, 250), (1000, 640), (250, 0)])
def test_fastest_passing_frequency(tmp_path, failing, fmax):
    write_bench(tmp_path, {failing: {"late": 1}})
    values = figures(tmp_path)
    assert values["f_max_ok_mhz"] == fmax
    assert values[f"count_errors_{failing}"] == 1


def test_release_latency_one_edge_long(tmp_path):
    write_bench(tmp_path, {640: {"extra_lag": 1}})
    values = figures(tmp_path)
    assert values["release_clk_edges"] == 18
    assert values["count_errors_640"] == 1


@pytest.mark.parametrize("start, glitches", [(139.2, 1), (139.6, 2)])
def test_prescaler_glitch(tmp_path, start, glitches):
    # a 0.3 period pulse in the 2 period low phase at /3, in its middle or
    # 0.45 periods before the next rise
    write_bench(tmp_path, {250: {"glitch_at": start}})
    values = figures(tmp_path)
    assert values["efm_glitches"] == glitches
    assert values["count_errors"] == 0


def test_prescaler_period_error(tmp_path):
    # a pulse inside the steady /4 window adds a period error as well as glitches
    write_bench(tmp_path, {1000: {"glitch_at": 72.5}})
    values = figures(tmp_path)
    assert values["count_errors_1000"] >= 1
    assert values["efm_glitches"] >= 1


def test_stuck_div_counts_errors(tmp_path):
    write_bench(tmp_path, {250: {"stuck": True}})
    values = figures(tmp_path)
    # four segments with one period and a release count each
    assert values["count_errors_250"] == 8


def test_stuck_div_at_the_latency_frequency_fails(tmp_path):
    write_bench(tmp_path, {640: {"stuck": True}})
    with pytest.raises(ValueError, match="never rises"):
        figures(tmp_path)


@pytest.mark.parametrize("mhz", divider_post.FREQUENCIES_MHZ)
def test_missing_run(tmp_path, mhz):
    write_bench(tmp_path)
    (tmp_path / divider_post.table_name(mhz)).unlink()
    with pytest.raises(ValueError, match="missing"):
        figures(tmp_path)


def test_missing_reset(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / divider_post.table_name(250)
    wave = divider_post.read_wrdata(path, divider_post.COLUMNS)
    wave["v(rstb)"] = np.zeros(wave["time"].size)
    write_wrdata(path, wave)
    with pytest.raises(ValueError, match="rstb"):
        figures(tmp_path)


def test_script_prints_figures_and_fails_on_a_garbled_run(tmp_path):
    write_bench(tmp_path)
    run = run_post("divider_post", tmp_path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(printed) == ["count_errors_250", "count_errors_640", "count_errors_1000", "count_errors",
                             "efm_glitches", "f_max_ok_mhz", "power_mw", "release_clk_edges"]
    assert printed["f_max_ok_mhz"] == "1000"

    path = tmp_path / divider_post.table_name(1000)
    path.write_text(path.read_text().replace("e-", "e_", 3))
    run = run_post("divider_post", tmp_path)
    assert run.returncode != 0
    assert "cannot parse" in run.stderr
