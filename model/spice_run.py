"""ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FATAL = re.compile(r"(?m)^.*(Timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"Unable to open input file|Too (few|many) parameters for subcircuit|unknown subckt|"
                   r"could not find a valid modelname|no such vector|Fatal).*$", re.I)


class SimulationError(RuntimeError):
    pass


def ngspice(deck, log, steps_limit=None):
    """Run a deck in batch mode in its own folder and return the log's text; any ngspice failure raises."""
    deck, log = Path(deck), Path(log)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT,
                              env=environment)
    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if done.returncode or fatal:
        reason = fatal[0].strip() if fatal else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck.name}: {reason}; see {log}")
    return text


def kit_cells(names, target):
    """Copy the named standard cells' transistor netlists out of the kit's library."""
    library = Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not library.is_file():
        raise SimulationError(f"kit cell library not found under $PDK_ROOT: {library}")
    text = library.read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {re.escape(name)} .*?^\.ends", text)
        if not match:
            raise SimulationError(f"kit cell {name} is not in {library.name}")
        found.append(match[0])
    Path(target).write_text("\n\n".join(found) + "\n")


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale: time first, then one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable waveform file {path}: {error}") from None
    if table.shape[1] != len(names) + 1 or table.shape[0] < 10:
        raise SimulationError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, expected {len(names) + 1} columns")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds values that are not numbers")
    return {"time": table[:, 0], **{name: table[:, index + 1] for index, name in enumerate(names)}}
