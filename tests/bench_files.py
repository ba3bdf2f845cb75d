import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(name, folder):
    """Run model/NAME.py as signoff does, on a run folder."""
    return subprocess.run([sys.executable, str(ROOT / "model" / f"{name}.py")], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, cwd=ROOT)
