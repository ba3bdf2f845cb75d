"""Command bench `supply`: the stored codes of 640 and 320 MHz, then a rippled run at each target's codes."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import block_measure, supply_post  # noqa: E402
from model.spice_run import SimulationError, circuit, corner_text, ngspice, ngspice_together  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "supply.sp"
CODES = "supply_codes.txt"

RIPPLE = "20m"
# clk's edge is shorter than a time step, so its crossings carry the step's interpolation error: 40 ps left
# about 0.1 % rms in a four-cycle period at 640 MHz at tt and at 320 MHz at ff, 20 ps about 0.005 %
STEP_S = 20e-12
SPARE_EDGES = 6

# the calibration's search: ranges in this order, 3 % to spare at both ends
RANGE_ORDER = (1, 2, 0, 3)
RANGE_MARGIN = 1.03
SKIP_RISES = 2
CYCLES = 4

RIPPLE_CONTROL = """.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {table} v(vdd) v(clk)
.endc
"""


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


# code search

class Search:
    """Frequencies of clk at static codes, each point from its own operating point without ripple, in one
    ngspice process for every list of points."""

    def __init__(self, folder, body):
        self.folder = folder
        self.body = with_parameters(body, {"ripple": 0})
        self.runs = 0
        self.log = []

    def frequencies(self, points, estimates, slowest):
        """{(range, band, fine): Hz}; a point slower than `slowest` of its estimate shows too few rises
        and reads 0 Hz, which every decision of the search takes as too slow."""
        name = f"supply_search{self.runs}"
        self.runs += 1
        lines = []
        for index, ((range_trim, band, fine), estimate) in enumerate(zip(points, estimates)):
            step = 1 / (estimate * 50)
            stop = 1e-9 + (SKIP_RISES + CYCLES + 1) / (slowest * estimate)
            lines.append(f"alterparam rcode={range_trim}\nalterparam bcode={band}\nalterparam fcode={fine}\nreset\n"
                         f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
                         f"let half = v(vdd)[0]/2\nlet period_{index} = 0\n"
                         f"meas tran period_{index} trig v(clk) val=$&half rise={SKIP_RISES} "
                         f"targ v(clk) val=$&half rise={SKIP_RISES + CYCLES}\n"
                         f"if period_{index} > 0\n  echo \"period_{index} = $&period_{index}\" >> {name}.txt\nend\n"
                         f"destroy all")
        control = "\n".join([".control", "set num_threads=1", "option numdgt=12", f"echo \"search\" > {name}.txt",
                             *lines, ".endc", ""])
        deck = self.folder / f"{name}.sp"
        (self.folder / f"{name}.txt").unlink(missing_ok=True)
        deck.write_text(corner_text(f"supply code search {self.runs}", self.body + control) + ".end\n")
        ngspice(deck, deck.with_suffix(".log"))
        table = self.folder / f"{name}.txt"
        if not table.is_file():
            raise SimulationError(f"{deck.name} wrote no {table.name}")
        found = {int(index): float(value) for index, value in
                 re.findall(r"(?m)^period_(\d+) = (\S+)$", table.read_text())}
        result = {point: (CYCLES / found[index] if index in found else 0.0) for index, point in enumerate(points)}
        self.log += [f"{point} {value / 1e6:.3f} MHz" for point, value in result.items()]
        return result


def end_estimates(range_trim):
    guesses = block_measure.end_guesses()
    return {end: guesses[end] for end in ((range_trim, 0, 63), (range_trim, 15, 0))}


def stored_codes(search, targets_hz):
    """Range, band and fine code of each target as the calibration stores them: the first range of
    RANGE_ORDER whose ends hold the target with the margin, the band whose fine 32 lies nearest the
    target, the lower on a tie, and the fine code from fine 16 and 48 of that band."""
    ranges = {}
    ends = {}
    for range_trim in RANGE_ORDER:
        waiting = [target for target in targets_hz if target not in ranges]
        if not waiting:
            break
        estimates = end_estimates(range_trim)
        ends.update(search.frequencies(list(estimates), list(estimates.values()), 0.5))
        top, bottom = ends[(range_trim, 0, 63)], ends[(range_trim, 15, 0)]
        for target in waiting:
            if top >= RANGE_MARGIN * target and bottom <= target / RANGE_MARGIN:
                ranges[target] = range_trim
    missing = [target for target in targets_hz if target not in ranges]
    if missing:
        raise SimulationError(f"no range setting reaches {missing[0] / 1e6:.0f} MHz with 3 % margin")

    # slowest band still at or above the target at fine 32, all targets in each run
    bounds = {target: [0, 15] for target in targets_hz}
    middles = {}
    while any(low < high for low, high in bounds.values()):
        trials = {target: (low + high + 1) // 2 for target, (low, high) in bounds.items() if low < high}
        points = [(ranges[target], band, 32) for target, band in trials.items()]
        middles.update(search.frequencies(points, list(trials), 0.7))
        for target, band in trials.items():
            if middles[(ranges[target], band, 32)] >= target:
                bounds[target][0] = band
            else:
                bounds[target][1] = band - 1
    candidates = {target: [band for band in (low, low + 1) if band <= 15] for target, (low, _) in bounds.items()}
    wanted = {(ranges[target], band, 32): target for target, bands in candidates.items() for band in bands}
    wanted = {point: target for point, target in wanted.items() if point not in middles}
    if wanted:
        middles.update(search.frequencies(list(wanted), list(wanted.values()), 0.7))
    bands = {target: min(candidates[target], key=lambda band: (abs(middles[(ranges[target], band, 32)] - target), band))
             for target in targets_hz}

    points = [(ranges[target], bands[target], fine) for target in targets_hz for fine in (16, 48)]
    slopes = search.frequencies(points, [target for target in targets_hz for _ in (16, 48)], 0.7)
    codes = {}
    for target in targets_hz:
        low, high = slopes[(ranges[target], bands[target], 16)], slopes[(ranges[target], bands[target], 48)]
        if not high > low > 0:
            raise SimulationError(f"fine 48 of range {ranges[target]}, band {bands[target]} is not above fine 16")
        fine = int(min(max(round(16 + 32 * (target - low) / (high - low)), 0), 63))
        codes[target] = (ranges[target], bands[target], fine)
    return codes


# rippled runs

def ripple_deck(folder, body, target, code):
    range_trim, band, fine = code
    edges = supply_post.EDGES[target] + SPARE_EDGES
    stop = supply_post.FIT_START_S + edges / (target * 1e6 * (1 - supply_post.TARGET_TOLERANCE))
    table = supply_post.tables(target)["ripple"]
    (folder / table).unlink(missing_ok=True)
    coded = with_parameters(body, {"ripple": RIPPLE, "tripple": 0, "rcode": range_trim, "bcode": band, "fcode": fine})
    control = RIPPLE_CONTROL.format(step=STEP_S, stop=stop, table=table)
    deck = folder / f"supply_{target}.sp"
    deck.write_text(corner_text(f"supply at {target} MHz", coded + control) + ".end\n")
    return deck


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    body = circuit(DECK)

    search = Search(folder, body)
    found = stored_codes(search, [target * 1e6 for target in supply_post.TARGETS_MHZ])
    codes = {target: found[target * 1e6] for target in supply_post.TARGETS_MHZ}
    (folder / CODES).write_text("target_mhz range band fine\n"
                                + "".join(f"{target} {' '.join(map(str, code))}\n" for target, code in codes.items()))
    codes = read_codes(folder / CODES)

    # the two targets' runs share nothing, so they run at once
    ngspice_together([ripple_deck(folder, body, target, codes[target]) for target in supply_post.TARGETS_MHZ])

    values = supply_post.target_figures(supply_post.read_runs(folder))
    print("search points: " + "; ".join(search.log), file=sys.stderr)
    print("codes: " + "; ".join(f"{target} MHz range {code[0]} band {code[1]} fine {code[2]}" for target, code in codes.items()),
          file=sys.stderr)
    for key, value in values.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"supply bench failed: {error}")
