"""Release time of the regulator's reference filter and the error it holds afterwards."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, read_wrdata, window_mean  # noqa: E402
from model import post  # noqa: E402

TABLE = "reference_filter.txt"
COLUMNS = ["time", "v(vdd)", "v(bias_en)", "v(iref_reg)", "v(xregulator.vref)", "v(xregulator.clean_b)"]

# the last microsecond of the run, after the bypass has opened
SETTLED_S = 1e-6


def figures(wave):
    t = wave["time"]
    half = wave["v(vdd)"][0] / 2
    enable = crossings(t, wave["v(bias_en)"], half, "rise")[0]

    # clean_b rises once, when the bypass opens
    opened = crossings(t, wave["v(xregulator.clean_b)"], half, "rise")
    if opened.size != 1:
        raise ValueError(f"the bypass gate rose {opened.size} times")
    if not opened[0] < t[-1] - SETTLED_S:
        raise ValueError(f"the bypass opened at {opened[0] * 1e6:.2f} us, within the settled window")

    start, stop = t[-1] - SETTLED_S, t[-1]
    reference = window_mean(t, wave["v(iref_reg)"], start, stop)
    filtered = window_mean(t, wave["v(xregulator.vref)"], start, stop)
    return {
        "release_us": (opened[0] - enable) * 1e6,
        "error_pct": abs(filtered / reference - 1) * 100,
        "vref_v": filtered,
    }


def main():
    return post.run("reference_filter_post", lambda folder: figures(read_wrdata(folder / TABLE, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
