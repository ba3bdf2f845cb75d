"""Period response of clk to rail ripple, fitted to the supply bench's rippled runs at the 640 and 320 MHz codes."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, read_wrdata  # noqa: E402
from model import post  # noqa: E402

TARGETS_MHZ = (640, 320)
COLUMNS = ["time", "v(vdd)", "v(clk)"]
RIPPLE_HZ = 10e6
HARMONICS = 3
DRIFT_ORDER = 2
AVERAGE = 4
PEAK_POINTS = 720

# the ripple runs from the operating point on, and the fit starts once the ring runs steadily
FIT_START_S = 150e-9
EDGES = {640: 161, 320: 129}

# a tenth of the row's 0.4 %
SE_LIMIT_PCT = 0.04

# the searched code lands within a few fine steps of its target
TARGET_TOLERANCE = 0.02


def tables(target):
    return {"ripple": f"supply_ripple_{target}.txt"}


def clk_edges(wave, count, start_s=FIT_START_S):
    edges = crossings(wave["time"], wave["v(clk)"], wave["v(vdd)"][0] / 2, "rise")
    edges = edges[edges > start_s]
    if edges.size < count:
        raise ValueError(f"{count} clk edges after {start_s * 1e9:g} ns are needed, got {edges.size}")
    return edges[:count]


def average_gain(harmonic, window_s, ripple_hz=RIPPLE_HZ):
    """Gain of a mean over window_s on a sine at the harmonic of the ripple."""
    x = math.pi * harmonic * ripple_hz * window_s
    return math.sin(x) / x


def ripple_fit(edges, ripple_hz=RIPPLE_HZ, harmonics=HARMONICS, drift_order=DRIFT_ORDER, average=AVERAGE):
    """Peak of the periodic response of the period to the ripple, in % of the mean period, and its standard error.

    The periods of consecutive groups of `average` cycles are fitted by least squares with a polynomial
    drift in time and the ripple's harmonics. Each harmonic is divided by the group mean's own gain at
    its frequency. The standard error of the peak is taken at the peak's phase from the fit's covariance.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and rising")
    groups = (edges.size - 1) // average
    columns = drift_order + 1 + 2 * harmonics
    if groups < columns + 4:
        raise ValueError(f"{edges.size} edges give {groups} groups of {average} cycles, too few for {columns} terms")
    starts, ends = edges[:groups * average:average], edges[average:groups * average + 1:average]
    periods = (ends - starts) / average
    middles = 0.5 * (starts + ends)
    mean_period = float(np.mean(periods))

    centre, half = 0.5 * (middles[0] + middles[-1]), 0.5 * (middles[-1] - middles[0])
    drift = [((middles - centre) / half) ** order for order in range(drift_order + 1)]
    phase = 2 * math.pi * ripple_hz * middles
    waves = []
    for harmonic in range(1, harmonics + 1):
        waves += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    design = np.column_stack(drift + waves)
    coefficients, _, rank, _ = np.linalg.lstsq(design, periods, rcond=None)
    if rank < columns:
        raise ValueError("the groups do not separate the drift from the ripple's harmonics")
    residue = periods - design @ coefficients
    variance = float(residue @ residue) / (groups - columns)
    covariance = variance * np.linalg.inv(design.T @ design)

    gains = np.repeat([average_gain(harmonic, average * mean_period, ripple_hz) for harmonic in range(1, harmonics + 1)], 2)
    scale = 100 / (gains * mean_period)
    ripple = coefficients[drift_order + 1:] * scale
    ripple_covariance = covariance[drift_order + 1:, drift_order + 1:] * np.outer(scale, scale)

    grid = 2 * math.pi * np.arange(PEAK_POINTS) / PEAK_POINTS
    basis = np.column_stack([function(harmonic * grid) for harmonic in range(1, harmonics + 1)
                             for function in (np.cos, np.sin)])
    response = basis @ ripple
    at = int(np.argmax(np.abs(response)))
    gradient = np.sign(response[at]) * basis[at]
    return {"peak_pct": float(abs(response[at])), "se_pct": float(math.sqrt(gradient @ ripple_covariance @ gradient)),
            "residue_pct": float(math.sqrt(variance)) / mean_period * 100, "period_s": mean_period}


def figures(wave, target):
    result = ripple_fit(clk_edges(wave, EDGES[target]))
    return {"period_ns": result["period_s"] * 1e9, "peak_pct": result["peak_pct"], "se_pct": result["se_pct"],
            "residue_pct": result["residue_pct"], "shift_pct": result["peak_pct"] + 2 * result["se_pct"]}


def target_figures(waves):
    """Figures at each target from {target MHz: rippled run}, with the worse shift as period_shift_pct.

    A fit whose standard error reaches SE_LIMIT_PCT cannot judge the row, so it fails the bench.
    """
    values = {}
    for target in TARGETS_MHZ:
        if target not in waves:
            raise ValueError(f"no run at the {target} MHz codes")
        result = figures(waves[target], target)
        frequency = 1e3 / result["period_ns"]
        if abs(frequency / target - 1) > TARGET_TOLERANCE:
            raise ValueError(f"the {target} MHz codes run at {frequency:.1f} MHz")
        if not result["se_pct"] < SE_LIMIT_PCT:
            raise ValueError(f"the fit at {target} MHz has a standard error of {result['se_pct']:.4f} %, "
                             f"not below {SE_LIMIT_PCT} %")
        values[f"period_{target}_ns"] = result["period_ns"]
        values[f"peak_{target}_pct"] = result["peak_pct"]
        values[f"se_{target}_pct"] = result["se_pct"]
        values[f"residue_{target}_pct"] = result["residue_pct"]
        values[f"shift_{target}_pct"] = result["shift_pct"]
    values["period_shift_pct"] = max(values[f"shift_{target}_pct"] for target in TARGETS_MHZ)
    return values


def read_runs(folder):
    return {target: read_wrdata(Path(folder) / tables(target)["ripple"], COLUMNS) for target in TARGETS_MHZ}


def main():
    return post.run("supply_post", lambda folder: target_figures(read_runs(folder)))


if __name__ == "__main__":
    sys.exit(main())
