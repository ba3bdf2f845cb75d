"""Command bench `supply`: the code search, then a clean and a rippled run at each target's codes."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import supply_post  # noqa: E402
from model.spice_run import SimulationError, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "supply.sp"
CONTROL = re.compile(r"(?ms)^\.control\n.*?^\.endc\n")
CODES = "supply_codes.txt"

RIPPLE = "20m"
STEP = "40p"
SPARE_EDGES = 10

FINAL_CONTROL = """.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {step} {stop:.6g} 0 {step}
wrdata {clean} v(vdd) v(clk)
alterparam ripple={ripple_volts}
reset
tran {step} {stop:.6g} 0 {step}
wrdata {ripple} v(vdd) v(clk)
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
    """Clean and rippled run at the target's codes, in one process."""
    range_code, band, fine = code
    stop = supply_post.START_S + (supply_post.EDGES + SPARE_EDGES) / (target * 1e6)
    names = {"clean": f"supply_clean_{target}.txt", "ripple": f"supply_ripple_{target}.txt"}
    for name in names.values():
        (folder / name).unlink(missing_ok=True)
    coded = with_parameters(body, {"ripple": 0, "rcode": range_code, "bcode": band, "fcode": fine})
    control = FINAL_CONTROL.format(step=STEP, stop=stop, ripple_volts=RIPPLE, **names)
    deck = folder / f"supply_{target}.sp"
    deck.write_text(corner_text(f"supply at {target} MHz", coded + control) + ".end\n")
    ngspice(deck, deck.with_suffix(".log"))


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
