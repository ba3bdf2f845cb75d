"""ngspice runs for the command benches."""

import os
import re
import resource
import subprocess
import threading
from pathlib import Path

import numpy as np

FATAL = re.compile(r"(?m)^.*(Timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"Unable to open input file|Too (few|many) parameters for subcircuit|unknown subckt|"
                   r"could not find a valid modelname|no such vector|Fatal).*$", re.I)


CONTROL = re.compile(r"(?ms)^\.control\n.*?^\.endc\n")


class SimulationError(RuntimeError):
    pass


def corner_text(title, body):
    """A deck of the corner: its title, the header and netlist that signoff gives, then the body."""
    return f"* {title}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n.include \"{os.environ['SIGNOFF_NETLIST']}\"\n{body}"


def circuit(deck):
    """A plain deck's circuit, without its title line and its control block."""
    body = Path(deck).read_text().split("\n", 1)[1]
    if len(CONTROL.findall(body)) != 1:
        raise SimulationError(f"{Path(deck).name} holds no single control block")
    return CONTROL.sub("", body).replace("\n.end\n", "\n")


def control(deck):
    """A plain deck's control block."""
    found = CONTROL.findall(Path(deck).read_text().split("\n", 1)[1])
    if len(found) != 1:
        raise SimulationError(f"{Path(deck).name} holds no single control block")
    return found[0]


# cpu seconds of every ngspice run of this process, by deck name
CPU_SECONDS = {}
BOOKING = threading.Lock()


def children_cpu_s():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def ngspice(deck, log, steps_limit=None):
    """Run a deck in batch mode in its own folder and return the log's text; any ngspice failure raises."""
    deck, log = Path(deck), Path(log)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                   stderr=subprocess.STDOUT, env=environment)
        # wait4 gives this child's own CPU, so decks run from several threads are booked apart
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    _book(deck, usage.ru_utime + usage.ru_stime)
    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if process.returncode or fatal:
        reason = fatal[0].strip() if fatal else f"exit code {process.returncode}"
        raise SimulationError(f"ngspice failed on {deck.name}: {reason}; see {log}")
    return text


def _book(deck, seconds):
    with BOOKING:
        CPU_SECONDS[deck.name] = CPU_SECONDS.get(deck.name, 0.0) + seconds
        with open(deck.parent / "cpu_seconds.txt", "a") as record:
            record.write(f"{deck.name} {seconds:.2f}\n")


def ngspice_together(decks):
    """Run decks in batch mode at once, one ngspice process each, and return their logs' texts; each
    process's own CPU is recorded, and any ngspice failure raises."""
    decks = [Path(deck) for deck in decks]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    running = []
    for deck in decks:
        output = open(deck.with_suffix(".log"), "w")
        running.append((deck, output, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                                       stderr=subprocess.STDOUT, env=environment)))
    codes, texts = {}, []
    for deck, output, process in running:
        # wait4 gives this child's own CPU, which the children's total cannot split between decks
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.close()
        _book(deck, usage.ru_utime + usage.ru_stime)
        codes[deck] = process.returncode
    for deck in decks:
        log = deck.with_suffix(".log")
        text = log.read_text(errors="replace")
        fatal = FATAL.search(text)
        if codes[deck] or fatal:
            reason = fatal[0].strip() if fatal else f"exit code {codes[deck]}"
            raise SimulationError(f"ngspice failed on {deck.name}: {reason}; see {log}")
        texts.append(text)
    return texts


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


def read_raw(path):
    """Vectors of a binary ngspice raw file of one real transient plot, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path} holds a complex plot")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None or len(header) < start + count:
        raise SimulationError(f"{path} lists fewer than {count} variables")
    names = [line.split()[1] for line in header[start:start + count]]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 1:
        raise SimulationError(f"{path} holds {len(body)} bytes for {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds values that are not numbers")
    return {name: table[:, index] for index, name in enumerate(names)}


REVERSAL = re.compile(r"time reversal \(\s*([-+0-9.eE]+)\s*->\s*([-+0-9.eE]+)\s*\)")


def time_reversals_s(text):
    """How far the analog time stepped back behind the co-simulated logic, for every reversal in a log."""
    reversals = []
    for ahead, behind in REVERSAL.findall(text):
        try:
            reversals.append(float(ahead) - float(behind))
        except ValueError:
            raise SimulationError(f"unreadable time reversal {ahead} -> {behind}") from None
    if text.count("time reversal") != len(reversals):
        raise SimulationError(f"{text.count('time reversal')} time reversals logged, {len(reversals)} readable")
    return np.array(reversals)
