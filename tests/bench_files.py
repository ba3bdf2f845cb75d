import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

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


def bench_rows(text, tag, width):
    """Integer fields of every line that starts with tag; the run must end with done."""
    rows = []
    done = False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 1:
                raise ValueError(f"garbled testbench line: {line!r}")
            try:
                rows.append([int(field) for field in fields[1:]])
            except ValueError:
                raise ValueError(f"garbled testbench line: {line!r}") from None
        elif line.strip() == "done":
            done = True
        elif "$finish called" not in line and line.strip():
            raise ValueError(f"unexpected testbench line: {line!r}")
    if not done:
        raise ValueError("testbench output is incomplete")
    return rows


def icarus_image(tmp_path_factory, name, sources):
    """Sources, relative to the project, compiled by Icarus into a folder of their own."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    folder = tmp_path_factory.mktemp(name)
    image = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in sources)],
                   check=True, capture_output=True, text=True)
    return folder, image
