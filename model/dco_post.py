"""Tuning span, band overlap and the temperature drift of the stored codes from the DCO bench's tables."""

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
DRIFT_HEADER = ["ratio", "range", "band", "fine", "temp", "freq_hz", "spread_pct"]
DRIFT_HEADER_LINE = " ".join(DRIFT_HEADER)
DRIFT_TEMPS = ("-40", "125")
RATIOS = range(8, 17)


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
    """Read the drift table into {ratio: (code, {temp label: freq_hz})}: every ratio at both ends, at one code,
    every point settled."""
    rows = table_rows(path, DRIFT_HEADER)

    points = {}
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(DRIFT_HEADER):
            raise ValueError(f"{path}:{number}: expected {len(DRIFT_HEADER)} fields, got {len(fields)}")
        try:
            ratio, *code = (int(field) for field in fields[:4])
            freq, spread = float(fields[5]), float(fields[6])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {' '.join(fields)!r}") from None
        label = fields[4]
        if ratio not in RATIOS:
            raise ValueError(f"{path}:{number}: ratio {ratio} outside 8..16")
        if label not in DRIFT_TEMPS:
            raise ValueError(f"{path}:{number}: temperature {label!r} is not one of {', '.join(DRIFT_TEMPS)}")
        if not freq > 0:
            raise ValueError(f"{path}:{number}: no frequency was measured for N = {ratio} at {label} C")
        if not abs(spread) <= SPREAD_LIMIT_PCT:
            raise ValueError(f"{path}:{number}: N = {ratio} at {label} C has not settled, its period moved by {spread:g} %")
        stored, readings = points.setdefault(ratio, (tuple(code), {}))
        if tuple(code) != stored:
            raise ValueError(f"{path}:{number}: N = {ratio} is read at different codes {stored} and {tuple(code)}")
        if label in readings:
            raise ValueError(f"{path}:{number}: N = {ratio} at {label} C appears twice")
        readings[label] = freq

    for ratio in RATIOS:
        if ratio not in points:
            raise ValueError(f"{path}: no row for N = {ratio}, so its stored code was not measured")
        missing = [label for label in DRIFT_TEMPS if label not in points[ratio][1]]
        if missing:
            raise ValueError(f"{path}: N = {ratio} has no row at {missing[0]} C")
    return points


def drift_figures(points):
    """The drift from -40 to 125 C of the stored code farthest from zero, as a share of its frequency at -40 C."""
    drifts = {ratio: (readings["125"] - readings["-40"]) / readings["-40"] * 100 for ratio, (_, readings) in points.items()}
    worst = max(drifts, key=lambda ratio: (abs(drifts[ratio]), ratio))
    _, readings = points[worst]
    return {
        "drift_pct": drifts[worst],
        "drift_ratio": worst,
        "drift_spread_pct": max(drifts.values()) - min(drifts.values()),
        "cold_mhz": readings["-40"] / 1e6,
        "hot_mhz": readings["125"] / 1e6,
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
