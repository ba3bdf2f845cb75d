"""Division counts, prescaler glitches, speed, power and release latency from the divider bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, read_wrdata, window_mean  # noqa: E402
from model import post  # noqa: E402

FREQUENCIES_MHZ = (250, 640, 1000)
COLUMNS = ["time", "v(vdd)", "v(clk)", "v(rstb)", "v(div)", "v(efm_clk)", "i(vdv)"]

# segments of the stimulus in clk periods: release of rstb, N, prescaler ratio; each
# segment checks the clk edges from the release to the first div edge and one whole period
RELEASES = (10.75, 33.75, 62.75, 99.75)
RATIOS = (8, 11, 15, 16)
PRESCALES = (2, 3, 4, 3)

# a period is counted right within a quarter clk period, and a pulse under
# 0.8 clk periods is a glitch
PERIOD_TOLERANCE = 0.25
GLITCH_SHARE = 0.8
GLITCH_START = 8

# power over one N = 16 period at 640 MHz with the prescaler at /3
POWER_MHZ = 640
POWER_WINDOW = (118, 134)


def table_name(mhz):
    return f"divider_{mhz}.txt"


def _edges(t, v, level, edge):
    try:
        return crossings(t, v, level, edge)
    except ValueError as error:
        if "never crosses" in str(error):
            return np.zeros(0)
        raise


def _after(edges, time, count):
    return edges[edges > time][:count]


def _period_errors(edges, count, tc, ratio):
    """Periods of count + 1 edges that are not ratio clk periods; a missing edge is an error."""
    periods = np.diff(edges) / tc
    wrong = np.count_nonzero(np.abs(periods - ratio) > PERIOD_TOLERANCE)
    return int(wrong + count - periods.size)


def run_figures(wave, mhz):
    """Count errors, glitches, power and release latency of one frequency."""
    t = wave["time"]
    tc = 1e-6 / mhz
    half = wave["v(vdd)"][0] / 2
    clk = _edges(t, wave["v(clk)"], half, "rise")
    release = _edges(t, wave["v(rstb)"], half, "rise")
    div = _edges(t, wave["v(div)"], half, "rise")
    efm_rise = _edges(t, wave["v(efm_clk)"], half, "rise")
    efm_fall = _edges(t, wave["v(efm_clk)"], half, "fall")

    # div periods, and clk edges from the release to the first div edge
    errors = 0
    lag = None
    for start, ratio in zip(RELEASES, RATIOS):
        released = _after(release, (start - 1) * tc, 1)
        if released.size == 0:
            raise ValueError(f"rstb does not rise after {start - 1:g} clk periods at {mhz} MHz")
        edges = _after(div, released[0], 2)
        errors += _period_errors(edges, 1, tc, ratio)
        if edges.size == 0:
            lag = None
            errors += 1
            continue
        lag = int(np.count_nonzero((clk > released[0]) & (clk < edges[0])))
        errors += int(lag - ratio != 1)

    # prescaler periods while the select is steady
    for start, ratio in zip(RELEASES, PRESCALES):
        errors += _period_errors(_after(efm_rise, (start + 6) * tc, 4), 3, tc, ratio)

    # high and low time after every efm_clk rise but the last, select changes included
    glitches = 0
    for rise in efm_rise[efm_rise > GLITCH_START * tc][:-1]:
        fall = _after(efm_fall, rise, 1)
        following = _after(efm_rise, fall[0], 1)
        glitches += int(fall[0] - rise < GLITCH_SHARE * tc) + int(following[0] - fall[0] < GLITCH_SHARE * tc)

    power = None
    if mhz == POWER_MHZ:
        current = window_mean(t, wave["i(vdv)"], POWER_WINDOW[0] * tc, POWER_WINDOW[1] * tc)
        power = -current * wave["v(vdd)"][0] * 1e3
    return {"errors": int(errors), "glitches": int(glitches), "power_mw": power, "lag": lag}


def figures(waves):
    values = {}
    errors = glitches = 0
    fmax = 0
    failing = False
    for mhz in FREQUENCIES_MHZ:
        run = run_figures(waves[mhz], mhz)
        values[f"count_errors_{mhz}"] = run["errors"]
        errors += run["errors"]
        glitches += run["glitches"]
        failing = failing or run["errors"] > 0
        if not failing:
            fmax = mhz
        if mhz == POWER_MHZ:
            power, lag = run["power_mw"], run["lag"]

    if lag is None:
        raise ValueError(f"div never rises after the N = {RATIOS[-1]} release at {POWER_MHZ} MHz")
    values.update({
        "count_errors": errors,
        "efm_glitches": glitches,
        "f_max_ok_mhz": fmax,
        "power_mw": power,
        "release_clk_edges": lag,
    })
    return values


def read_tables(folder):
    return {mhz: read_wrdata(Path(folder) / table_name(mhz), COLUMNS) for mhz in FREQUENCIES_MHZ}


def main():
    return post.run("divider_post", lambda folder: figures(read_tables(folder)))


if __name__ == "__main__":
    sys.exit(main())
