"""Tuning span, band overlap and temperature drift from the DCO bench's tables."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import band_overlap, table_rows  # noqa: E402
from model import post  # noqa: E402

TABLE = "dco_table.txt"
HEADER = ["range", "band", "fine", "freq_hz", "spread_pct"]
FINE_ENDS = (0, 63)
RANGE_SETTINGS = (0, 1, 2, 3)

# a point whose first and last period differ by more than this has not settled after its band step
SPREAD_LIMIT_PCT = 0.1

DRIFT_TABLE = "dco_drift.txt"
DRIFT_HEADER = ["range", "band", "fine", "temp", "freq_hz"]
DRIFT_TEMPS = ("corner", "-40", "125")
TARGET_HZ = 640e6

# the corrected code lands within one or two fine steps of the target
TARGET_TOLERANCE = 0.01


def read_table(path):
    """Read the bench table into {(range, band): (f_fine0_hz, f_fine63_hz)}, every point settled."""
    rows = table_rows(path, HEADER)

    points = {}
    for number, fields in enumerate(rows, start=2):
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: expected 5 fields, got {len(fields)}")
        try:
            setting, band, fine = (int(field) for field in fields[:3])
            freq, spread = (float(field) for field in fields[3:])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {' '.join(fields)!r}") from None
        if fine not in FINE_ENDS:
            raise ValueError(f"{path}:{number}: fine code {fine} is not 0 or 63")
        if not freq > 0:
            raise ValueError(f"{path}:{number}: range {setting}, band {band}, fine {fine} has no frequency, "
                             "so its run stopped early")
        if not abs(spread) <= SPREAD_LIMIT_PCT:
            raise ValueError(f"{path}:{number}: range {setting}, band {band}, fine {fine} has not settled, "
                             f"its period moved by {spread:g} % over the window")
        key = (setting, band, fine)
        if key in points:
            raise ValueError(f"{path}:{number}: range {setting}, band {band}, fine {fine} appears twice")
        points[key] = freq

    settings = tuple(sorted({key[0] for key in points}))
    if settings != RANGE_SETTINGS:
        raise ValueError(f"{path}: range settings {list(settings)} found, expected 0 to 3")

    table = {}
    for setting, band in sorted({key[:2] for key in points}):
        missing = [fine for fine in FINE_ENDS if (setting, band, fine) not in points]
        if missing:
            raise ValueError(f"{path}: range {setting}, band {band} has no fine {missing[0]} entry")
        table[(setting, band)] = tuple(points[(setting, band, fine)] for fine in FINE_ENDS)
    return table


def read_drift(path):
    """Read the drift table into {temp label: freq_hz}, checking that every row holds the same codes."""
    rows = table_rows(path, DRIFT_HEADER)

    points = {}
    codes = set()
    for number, fields in enumerate(rows, start=2):
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: expected 5 fields, got {len(fields)}")
        try:
            codes.add(tuple(int(field) for field in fields[:3]))
            freq = float(fields[4])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {' '.join(fields)!r}") from None
        label = fields[3]
        if label not in DRIFT_TEMPS:
            raise ValueError(f"{path}:{number}: temperature {label!r} is not one of {', '.join(DRIFT_TEMPS)}")
        if label in points:
            raise ValueError(f"{path}:{number}: temperature {label} appears twice")
        if not freq > 0:
            raise ValueError(f"{path}:{number}: no frequency was measured at {label}")
        points[label] = freq

    missing = [label for label in DRIFT_TEMPS if label not in points]
    if missing:
        raise ValueError(f"{path}: no row at {missing[0]}, so no 640 MHz code was found or measured")
    if len(codes) != 1:
        raise ValueError(f"{path}: the rows hold different codes {sorted(codes)}")
    return points


def drift_figures(points):
    corner = points["corner"]
    if abs(corner / TARGET_HZ - 1) > TARGET_TOLERANCE:
        raise ValueError(f"the calibrated code gives {corner / 1e6:.1f} MHz, not 640 MHz")
    cold, hot = points["-40"], points["125"]
    return {
        "drift_pct": (hot - cold) / cold * 100,
        "cold_mhz": cold / 1e6,
        "hot_mhz": hot / 1e6,
    }


def figures(table):
    result = band_overlap(table)
    return {
        "f_min_mhz": result["f_min_hz"] / 1e6,
        "f_max_mhz": result["f_max_hz"] / 1e6,
        "overlap_pct": result["overlap_pct"],
    }


def all_figures(folder):
    return {**figures(read_table(folder / TABLE)), **drift_figures(read_drift(folder / DRIFT_TABLE))}


def main():
    return post.run("dco_post", all_figures)


if __name__ == "__main__":
    sys.exit(main())
