"""Tuning span and band overlap from the DCO bench's table."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import band_overlap, table_rows  # noqa: E402
from model import post  # noqa: E402

TABLE = "dco_table.txt"
HEADER = ["range", "band", "fine", "freq_hz"]
FINE_ENDS = (0, 63)
RANGE_SETTINGS = (0, 1, 2, 3)


def read_table(path):
    """Read the bench table into {(range, band): (f_fine0_hz, f_fine63_hz)}."""
    rows = table_rows(path, HEADER)

    points = {}
    for number, fields in enumerate(rows, start=2):
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected 4 fields, got {len(fields)}")
        try:
            setting, band, fine = (int(field) for field in fields[:3])
            freq = float(fields[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {' '.join(fields)!r}") from None
        if fine not in FINE_ENDS:
            raise ValueError(f"{path}:{number}: fine code {fine} is not 0 or 63")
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


def figures(table):
    result = band_overlap(table)
    return {
        "f_min_mhz": result["f_min_hz"] / 1e6,
        "f_max_mhz": result["f_max_hz"] / 1e6,
        "overlap_pct": result["overlap_pct"],
    }


def main():
    return post.run("dco_post", lambda folder: figures(read_table(folder / TABLE)))


if __name__ == "__main__":
    sys.exit(main())
