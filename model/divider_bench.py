"""Command bench `divider`: the divider deck at each test frequency in an ngspice process of its own."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import divider_post  # noqa: E402
from model.spice_run import SimulationError, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "divider.sp"
SWEEP = re.compile(r"(?m)^foreach fmhz( \d+)+ *$")


def frequency_deck(text, mhz, header, netlist):
    """The bench deck with the models and cells of the corner, its sweep cut down to one frequency."""
    body = text.split("\n", 1)[1]
    sweeps = SWEEP.findall(body)
    if len(sweeps) != 1:
        raise SimulationError(f"{DECK.name} holds {len(sweeps)} frequency sweeps, expected one")
    body = SWEEP.sub(f"foreach fmhz {mhz}", body)
    return f"* divider at {mhz} MHz\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = DECK.read_text()

    # one process a frequency keeps each within the CPU limit of a bench process
    for mhz in divider_post.FREQUENCIES_MHZ:
        deck = folder / f"divider_{mhz}.sp"
        deck.write_text(frequency_deck(text, mhz, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        (folder / divider_post.table_name(mhz)).unlink(missing_ok=True)
        ngspice(deck, deck.with_suffix(".log"))

    for key, value in divider_post.figures(divider_post.read_tables(folder)).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"divider bench failed: {error}")
