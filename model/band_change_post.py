"""Runt pulses on clk_out and clk while the band changes at phases spread over the ring's cycle."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.level_shifter_post import high_pulse_widths, runt_count  # noqa: E402
from model.measure import crossings, read_wrdata  # noqa: E402
from model import post  # noqa: E402

TABLE = "band_change.txt"
SETUP = "band_change_setup.txt"
COLUMNS = ["time", "v(vdd)", "v(band3)", "v(clk)", "v(clk_out)"]
CLOCKS = ["v(clk)", "v(clk_out)"]
CHANGES_EACH_WAY = 8

# the deck places the changes each way an eighth of a period apart, so a quarter of a period with no
# change means that the placement failed
LARGEST_GAP = 1 / 4


def read_setup(folder):
    path = Path(folder) / SETUP
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or lines[0] != ["range", "end"] or len(lines[1]) != 2:
        raise ValueError(f"{path} is not a header and one row of range and end")
    try:
        setting, end = (float(field) for field in lines[1])
    except ValueError:
        raise ValueError(f"{path}: cannot parse {' '.join(lines[1])!r}") from None
    if setting not in (0, 1, 2, 3) or not end > 0:
        raise ValueError(f"{path}: range {setting:g}, end {end:g} s")
    return {"range": int(setting), "end": end}


def change_phases(clock_rises, changes):
    """Phase of each change within the clk period before it, 0 at a rising edge."""
    index = np.searchsorted(clock_rises, changes)
    if np.any(index < 2):
        raise ValueError("a band change comes before two clk periods have passed")
    last, previous = clock_rises[index - 1], clock_rises[index - 2]
    return (changes - last) / (last - previous)


def largest_gap(phases):
    """Largest gap between neighbouring phases around the cycle, in periods."""
    ordered = np.sort(np.asarray(phases) % 1.0)
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 1.0))))


def complete_pulses(t, v, swing, start):
    """High pulse widths after start, the run cut at its last rising edge so every pulse is whole."""
    end = crossings(t, v, swing / 4, "rise")[-1]
    keep = t < end
    return high_pulse_widths(t[keep], v[keep], swing, start)


def figures(wave, setup):
    t = wave["time"]
    swing = wave["v(vdd)"][0]
    if t[-1] < setup["end"]:
        raise ValueError(f"the run stops at {t[-1] * 1e9:.4g} ns, before the pause after its last change at {setup['end'] * 1e9:.4g} ns")

    ups = crossings(t, wave["v(band3)"], swing / 2, "rise")
    downs = crossings(t, wave["v(band3)"], swing / 2, "fall")
    if ups.size != CHANGES_EACH_WAY or downs.size != CHANGES_EACH_WAY:
        raise ValueError(f"expected {CHANGES_EACH_WAY} band changes each way, got {ups.size} up and {downs.size} down")

    rises = crossings(t, wave["v(clk)"], swing / 2, "rise")
    start = min(ups[0], downs[0])
    period = float(np.median(np.diff(rises[rises > start])))
    gap = max(largest_gap(change_phases(rises, ups)), largest_gap(change_phases(rises, downs)))
    if gap > LARGEST_GAP:
        raise ValueError(f"the band changes leave {100 * gap:.0f} % of a period untouched, so the phases were not covered")

    # pulses from two periods before the first change, high pulses and low ones (the inverted run)
    values = {}
    shortest = np.inf
    for name in CLOCKS:
        count = 0
        for level in (wave[name], swing - wave[name]):
            widths = complete_pulses(t, level, swing, start - 2 * period)
            if widths.size == 0:
                raise ValueError(f"{name} has no pulse after the first band change")
            count += runt_count(widths, period)
            shortest = min(shortest, widths.min())
        values[f"runt_pulses_{name[2:-1]}"] = count
    periods = np.diff(rises[rises > start - 2 * period])
    return {
        "runt_pulses": values["runt_pulses_clk"] + values["runt_pulses_clk_out"],
        "runt_pulses_clk": values["runt_pulses_clk"],
        "runt_pulses_clk_out": values["runt_pulses_clk_out"],
        "shortest_pulse_pct": 100 * shortest / period,
        "period_min_pct": 100 * periods.min() / period,
        "period_max_pct": 100 * periods.max() / period,
        "phase_gap_pct": 100 * gap,
        "range_setting": setup["range"],
    }


def compute(folder):
    return figures(read_wrdata(Path(folder) / TABLE, COLUMNS), read_setup(folder))


def main():
    return post.run("band_change_post", compute)


if __name__ == "__main__":
    sys.exit(main())
