"""Common entry of the benches' post scripts."""

import os
import sys
from pathlib import Path


def run(name, compute):
    """Print the figures that compute(run folder) returns, or fail with the reason on a missing or bad input."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = compute(Path(folder))
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0
