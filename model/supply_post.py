"""Period change of clk under rail ripple, from the supply bench's two runs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, period_shift, read_wrdata  # noqa: E402
from model import post  # noqa: E402

TABLES = {"clean": "supply_clean.txt", "ripple": "supply_ripple.txt"}
COLUMNS = ["time", "v(vdd)", "v(clk)"]

# the sine starts at 2 us in the rippled run
START_S = 2e-6
EDGES = 150
AVERAGE = 4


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


def main():
    return post.run("supply_post", lambda folder: figures(*(read_wrdata(folder / TABLES[name], COLUMNS) for name in ("clean", "ripple"))))


if __name__ == "__main__":
    sys.exit(main())
