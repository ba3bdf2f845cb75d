"""Recovery of vreg after the largest DCO code step, from the load step bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, read_wrdata  # noqa: E402
from model import post  # noqa: E402

TABLE = "load_step.txt"
COLUMNS = ["time", "v(vdd)", "v(vreg)", "v(clk)", "v(range1)"]

BAND_V = 5e-3
DRIFT_V = 1e-3
SETTLED_S = 100e-9
MINIMUM_CYCLES = 10


def cycle_means(t, v, edges):
    """Mean of v over each period between consecutive edges, with the period's end time."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    at_edges = np.interp(edges, t, integral)
    return edges[1:], np.diff(at_edges) / np.diff(edges)


def recovery(ends, means, start, stop):
    """Time from start until the cycle means stay within BAND_V of their value over the last SETTLED_S before stop."""
    after = (ends > start) & (ends <= stop)
    ends, means = ends[after], means[after]
    tail = ends > stop - SETTLED_S
    if np.count_nonzero(tail) < MINIMUM_CYCLES or ends.size <= np.count_nonzero(tail):
        raise ValueError(f"too few clk cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    settled = means[tail].mean()
    halves = np.array_split(means[tail], 2)
    if abs(halves[1].mean() - halves[0].mean()) > DRIFT_V:
        raise ValueError(f"vreg has not settled by {stop * 1e9:.1f} ns, it still moves by more than {DRIFT_V * 1e3:g} mV")
    outside = np.nonzero(np.abs(means - settled) > BAND_V)[0]
    if outside.size and outside[-1] >= ends.size - np.count_nonzero(tail):
        raise ValueError(f"vreg has not settled within {BAND_V * 1e3:g} mV by {stop * 1e9:.1f} ns")
    last = ends[outside[-1]] if outside.size else start
    return last - start, settled, means


def figures(wave):
    t = wave["time"]
    half = wave["v(vdd)"][0] / 2
    rises = crossings(t, wave["v(range1)"], half, "rise")
    falls = crossings(t, wave["v(range1)"], half, "fall")
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise ValueError(f"expected one step up and then one step down, got {rises.size} and {falls.size}")
    up, down = rises[0], falls[0]

    ends, means = cycle_means(t, wave["v(vreg)"], crossings(t, wave["v(clk)"], half, "rise"))
    before = (ends > up - SETTLED_S) & (ends <= up)
    if np.count_nonzero(before) < MINIMUM_CYCLES:
        raise ValueError("too few clk cycles before the step up")
    start = means[before].mean()

    rise_time, high_load, after_up = recovery(ends, means, up, down)
    fall_time, low_load, after_down = recovery(ends, means, down, t[-1])
    return {
        "recovery_ns": max(rise_time, fall_time) * 1e9,
        "recovery_up_ns": rise_time * 1e9,
        "recovery_down_ns": fall_time * 1e9,
        "droop_mv": (start - after_up.min()) * 1e3,
        "overshoot_mv": (after_down.max() - high_load) * 1e3,
        "vreg_light_v": low_load,
        "vreg_heavy_v": high_load,
    }


def main():
    return post.run("load_step_post", lambda folder: figures(read_wrdata(folder / TABLE, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
