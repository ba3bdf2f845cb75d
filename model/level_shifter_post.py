"""Duty cycle, power and gating pulses from the level shifter bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, duty_pct, pulse_widths_s, read_wrdata, window_mean  # noqa: E402
from model import post  # noqa: E402

TABLES = {"320": "level_shifter_320.txt", "gate": "level_shifter_gate.txt"}
COLUMNS = {
    "320": ["time", "v(vdd)", "v(clk_out)"],
    "gate": ["time", "v(vdd)", "v(clk_out)", "i(vdd)", "i(vreg)"],
}

# rise 10 and 18 at 640 MHz, in the gate run before out_en first falls, rise 5 and 9 at 320 MHz
SKIP_640, CYCLES_640 = 9, 8
SKIP_320, CYCLES_320 = 4, 4

# out_en starts to walk at 44 ns, and a pulse under 40 % of a 640 MHz period is a runt
GATE_START_S = 40e-9
GATE_HZ = 640e6
RUNT_SHARE = 0.4


def duty(wave, skip, cycles):
    return duty_pct(wave["time"], wave["v(clk_out)"], wave["v(vdd)"][0] / 2, skip, cycles)


def power_mw(wave, skip, cycles):
    t = wave["time"]
    vsup = wave["v(vdd)"][0]
    rises = crossings(t, wave["v(clk_out)"], vsup / 2, "rise")
    if rises.size < skip + cycles + 1:
        raise ValueError(f"need {skip + cycles + 1} clk_out edges for the power window, got {rises.size}")
    start, stop = rises[skip], rises[skip + cycles]
    if stop > GATE_START_S:
        raise ValueError(f"the power window ends at {stop * 1e9:.3g} ns, after out_en starts to walk")
    current = window_mean(t, wave["i(vdd)"], start, stop) + window_mean(t, wave["i(vreg)"], start, stop)
    return -current * vsup * 1e3


def high_pulse_widths(t, v, swing, start):
    """Widths of the high pulses that rise after start, at a quarter of the swing."""
    return pulse_widths_s(t, v, swing / 4, start=start)


def runt_count(widths, period):
    """Pulses shorter than RUNT_SHARE of the period."""
    return int(np.count_nonzero(np.asarray(widths) < RUNT_SHARE * period))


def gate_figures(wave):
    widths = high_pulse_widths(wave["time"], wave["v(clk_out)"], wave["v(vdd)"][0], GATE_START_S)
    if widths.size == 0:
        raise ValueError(f"no clk_out pulse after {GATE_START_S * 1e9:g} ns, so gating was not exercised")
    return {
        "runt_pulses": runt_count(widths, 1 / GATE_HZ),
        "gated_pulses": widths.size,
        "shortest_pulse_pct": 100 * widths.min() * GATE_HZ,
    }


def figures(waves):
    values = {
        "duty_pct": duty(waves["gate"], SKIP_640, CYCLES_640),
        "duty_320_pct": duty(waves["320"], SKIP_320, CYCLES_320),
        "power_mw": power_mw(waves["gate"], SKIP_640, CYCLES_640),
    }
    values.update(gate_figures(waves["gate"]))
    return values


def read_tables(folder):
    return {name: read_wrdata(Path(folder) / table, COLUMNS[name]) for name, table in TABLES.items()}


def main():
    return post.run("level_shifter_post", lambda folder: figures(read_tables(folder)))


if __name__ == "__main__":
    sys.exit(main())
