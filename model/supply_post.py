"""Period change of clk under rail ripple, from the supply bench's runs at the 640 and 320 MHz codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, period_shift, read_wrdata  # noqa: E402
from model import post  # noqa: E402

TARGETS_MHZ = (640, 320)
COLUMNS = ["time", "v(vdd)", "v(clk)"]

# the sine starts at 1 us in the rippled run
START_S = 1e-6
EDGES = 150
AVERAGE = 4

# the searched code lands within a few fine steps of its target
TARGET_TOLERANCE = 0.02


def tables(target):
    return {"clean": f"supply_clean_{target}.txt", "ripple": f"supply_ripple_{target}.txt"}


def clk_edges(wave):
    edges = crossings(wave["time"], wave["v(clk)"], wave["v(vdd)"][0] / 2, "rise")
    edges = edges[edges > START_S]
    if edges.size < EDGES:
        raise ValueError(f"{EDGES} clk edges after {START_S * 1e6:g} us are needed, got {edges.size}")
    return edges[:EDGES]


def figures(clean, ripple):
    reference = clk_edges(clean)
    edges = clk_edges(ripple)
    return {
        "period_ns": (reference[-1] - reference[0]) / (EDGES - 1) * 1e9,
        "period_shift_pct": period_shift(reference, edges, AVERAGE) * 100,
    }


def target_figures(waves):
    """Figures at each target from {target MHz: (clean, ripple)}, with the worse shift as period_shift_pct."""
    values = {}
    for target in TARGETS_MHZ:
        if target not in waves:
            raise ValueError(f"no runs at the {target} MHz codes")
        result = figures(*waves[target])
        frequency = 1e3 / result["period_ns"]
        if abs(frequency / target - 1) > TARGET_TOLERANCE:
            raise ValueError(f"the {target} MHz codes run at {frequency:.1f} MHz")
        values[f"period_{target}_ns"] = result["period_ns"]
        values[f"shift_{target}_pct"] = result["period_shift_pct"]
    values["period_shift_pct"] = max(values[f"shift_{target}_pct"] for target in TARGETS_MHZ)
    return values


def read_runs(folder):
    return {target: tuple(read_wrdata(Path(folder) / tables(target)[name], COLUMNS) for name in ("clean", "ripple"))
            for target in TARGETS_MHZ}


def main():
    return post.run("supply_post", lambda folder: target_figures(read_runs(folder)))


if __name__ == "__main__":
    sys.exit(main())
