"""Command bench `supply`: the code search, then a clean and a rippled run at each target's codes."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import supply_post  # noqa: E402
from model.measure import read_wrdata  # noqa: E402
from model.spice_run import SimulationError, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "supply.sp"
CONTROL = re.compile(r"(?ms)^\.control\n.*?^\.endc\n")
CODES = "supply_codes.txt"

RIPPLE = "20m"
STEP = "40p"
SPARE_EDGES = 10

# the clean run resumes from the rippled run's state 10 ns before the sine starts, where both runs
# are still the same. A stop on time would add a time point there, and a marker node would change
# the solver's pivots, so the run stops on the current of a source from ground to ground, which
# ramps with time and stamps nothing
SNAPSHOT_S = supply_post.START_S - 10e-9
MARKER = "isnapshot_mark 0 0 pwl(0 0 1 1)"

FINAL_CONTROL = """.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save all @isnapshot_mark[current]
stop when @isnapshot_mark[current] > {snapshot:.6g}
tran {step} {stop:.6g} 0 {step}
snsave {snapshot_file}
delete all
resume
wrdata {ripple} v(vdd) v(clk)
remcirc
snload {clean_circuit} {snapshot_file}
resume
wrdata {clean} v(vdd) v(clk)
.endc
"""


def corner_text(title, body):
    return f"* {title}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n.include \"{os.environ['SIGNOFF_NETLIST']}\"\n{body}"


def circuit(text):
    """The deck without its title line and its control block."""
    body = text.split("\n", 1)[1]
    if len(CONTROL.findall(body)) != 1:
        raise SimulationError(f"{DECK.name} holds no single control block")
    return CONTROL.sub("", body).replace("\n.end\n", "\n")


def with_parameters(body, values):
    for name, value in values.items():
        pattern = re.compile(rf"(?m)^(\.param\b.*\b{name}=)\S+")
        if len(pattern.findall(body)) != 1:
            raise SimulationError(f"{DECK.name} sets .param {name} other than once")
        body = pattern.sub(lambda match: f"{match[1]}{value}", body)
    return body


def read_codes(path):
    """{target MHz: (range, band, fine)} from the search's table; both targets must be there."""
    if not path.is_file():
        raise SimulationError(f"the search wrote no {path.name}")
    codes = {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        try:
            target, *code = (int(field) for field in fields)
        except ValueError:
            raise SimulationError(f"{path.name}: cannot read {line.strip()!r}") from None
        if len(code) != 3:
            raise SimulationError(f"{path.name}: {line.strip()!r} holds {len(fields)} fields, expected 4")
        codes[target] = tuple(code)
    missing = [target for target in supply_post.TARGETS_MHZ if target not in codes]
    if missing:
        raise SimulationError(f"{path.name} holds no codes for {missing[0]} MHz")
    return codes


def final_runs(folder, body, target, code):
    """Rippled run at the target's codes, then the clean run from its snapshot before the sine, in one process."""
    range_code, band, fine = code
    stop = supply_post.START_S + (supply_post.EDGES + SPARE_EDGES) / (target * 1e6)
    names = {"snapshot_file": f"supply_{target}.snap", "clean_circuit": f"supply_clean_{target}.cir",
             "clean": f"supply_clean_{target}.txt", "ripple": f"supply_ripple_{target}.txt"}
    for name in names.values():
        (folder / name).unlink(missing_ok=True)

    def coded(ripple):
        return with_parameters(body, {"ripple": ripple, "rcode": range_code, "bcode": band, "fcode": fine}) + MARKER + "\n"

    (folder / names["clean_circuit"]).write_text(corner_text(f"supply at {target} MHz on a clean rail", coded(0)) + ".end\n")
    control = FINAL_CONTROL.format(snapshot=SNAPSHOT_S, step=STEP, stop=stop, **names)
    deck = folder / f"supply_{target}.sp"
    deck.write_text(corner_text(f"supply at {target} MHz with rail ripple", coded(RIPPLE) + control) + ".end\n")
    ngspice(deck, deck.with_suffix(".log"))

    # the clean table must continue from the snapshot
    clean = read_wrdata(folder / names["clean"], supply_post.COLUMNS)
    if not SNAPSHOT_S <= clean["time"][0] < supply_post.START_S:
        raise SimulationError(f"the clean run at {target} MHz starts at {clean['time'][0] * 1e6:.4f} us, "
                              f"not from the snapshot at {SNAPSHOT_S * 1e6:.3f} us")


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = DECK.read_text()

    # code search
    (folder / CODES).unlink(missing_ok=True)
    deck = folder / "supply_search.sp"
    deck.write_text(corner_text(text.split("\n", 1)[0].lstrip("* "), text.split("\n", 1)[1]))
    ngspice(deck, deck.with_suffix(".log"))
    codes = read_codes(folder / CODES)

    # clean and rippled runs, a process for each target
    body = circuit(text)
    for target in supply_post.TARGETS_MHZ:
        final_runs(folder, body, target, codes[target])

    for key, value in supply_post.target_figures(supply_post.read_runs(folder)).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"supply bench failed: {error}")
